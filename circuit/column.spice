* one array column: 16 cells with their VGND switch, bit-line driver and sense latch
.subckt column bl blb rbl vgnd rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbias bsel wsel wpulse din rwin rst sout vddm vddp vss

* cells
xcell0 bl blb rbl wwl0 rwl0 vgnd vddm vss bitcell
xcell1 bl blb rbl wwl1 rwl1 vgnd vddm vss bitcell
xcell2 bl blb rbl wwl2 rwl2 vgnd vddm vss bitcell
xcell3 bl blb rbl wwl3 rwl3 vgnd vddm vss bitcell
xcell4 bl blb rbl wwl4 rwl4 vgnd vddm vss bitcell
xcell5 bl blb rbl wwl5 rwl5 vgnd vddm vss bitcell
xcell6 bl blb rbl wwl6 rwl6 vgnd vddm vss bitcell
xcell7 bl blb rbl wwl7 rwl7 vgnd vddm vss bitcell
xcell8 bl blb rbl wwl8 rwl8 vgnd vddm vss bitcell
xcell9 bl blb rbl wwl9 rwl9 vgnd vddm vss bitcell
xcell10 bl blb rbl wwl10 rwl10 vgnd vddm vss bitcell
xcell11 bl blb rbl wwl11 rwl11 vgnd vddm vss bitcell
xcell12 bl blb rbl wwl12 rwl12 vgnd vddm vss bitcell
xcell13 bl blb rbl wwl13 rwl13 vgnd vddm vss bitcell
xcell14 bl blb rbl wwl14 rwl14 vgnd vddm vss bitcell
xcell15 bl blb rbl wwl15 rwl15 vgnd vddm vss bitcell

* periphery
xswitch vgnd vbias bsel vddm vss vgnd_switch
xdriver bl blb rbl wsel wpulse din rwin vddm vss precharge_write
xsense rbl rwin rst sout vddp vss sense_latch

* wire loads: at least the capacitance-only extraction of the drawn column (layout/column.py,
* signoff/column.toml pex, 16 cells, 92 um tall): VGND 89.8 fF, BL 21.8, RBL 18.4, BLB 14.4, sout 2.2
xwirebl bl vss cparasitic c=22f $ extracted 21.8 fF
xwireblb blb vss cparasitic c=15f $ extracted 14.4 fF
xwirerbl rbl vss cparasitic c=19f $ extracted 18.4 fF
xwirevgnd vgnd vss cparasitic c=90f $ extracted 89.8 fF: the wide source line beside every cell
xwiresout sout vss cparasitic c=3f $ extracted 2.2 fF, to the readout
.ends column
