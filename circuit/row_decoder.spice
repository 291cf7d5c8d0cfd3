* BHARM row decoder

* gates; widths set per instance, junctions from each width
.subckt rowdec_inv a y vddp vss wn=0.3u wp=0.6u len=0.13u
XMn y a vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMp y a vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
.ends rowdec_inv

.subckt rowdec_nand2 a b y vddp vss wn=0.6u wp=0.6u len=0.13u
XMn1 y a x vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn2 x b vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMp1 y a vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp2 y b vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
.ends rowdec_nand2

.subckt rowdec_nor2 a b y vddp vss wn=0.4u wp=1.2u len=0.13u
XMn1 y a vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn2 y b vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMp1 y a x vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp2 x b vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
.ends rowdec_nor2

* a: latest input, next to the output; c: static (ret)
.subckt rowdec_nor3 a b c y vddp vss wn=0.5u wp=2.4u len=0.13u
XMn1 y a vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn2 y b vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn3 y c vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMp1 y a x1 vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp2 x1 b x2 vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp3 x2 c vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
.ends rowdec_nor3

* d: latest input, next to the output
.subckt rowdec_nand4 a b c d y vddp vss wn=1.2u wp=0.6u len=0.13u
XMn1 y d x1 vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn2 x1 c x2 vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn3 x2 b x3 vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMn4 x3 a vss vss sg13_lv_nmos w={wn} l={len} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ width per instance
XMp1 y a vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp2 y b vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp3 y c vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
XMp4 y d vddp vddp sg13_lv_pmos w={wp} l={len} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ width per instance
.ends rowdec_nand4

.subckt row_decoder clk a1 a2 a3 a4 rd wr ret rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwin wpulse retd vddp vss

* clock buffer
Xck1 clk ckb vddp vss rowdec_inv wn=0.5u wp=1u $ pin load, 2 fF
Xck2 ckb ck vddp vss rowdec_inv wn=1u wp=2u $ fans out to chain and 3 nand4, about 12 fF

* enable delay chain; long channels give delay at little area
Xd1 ck n1 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.9u $ t_dec, 0.35 ns a stage
Xd2 n1 n2 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.9u $ t_dec, 0.35 ns a stage
Xt1 n2 n2b vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
Xt2 n2b ckd vddp vss rowdec_inv wn=0.5u wp=1u $ tap ckd, 2 nand4 and the chain
Xd3 ckd n3 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.7u $ t_vg less t_dec, 0.25 ns a stage
Xd4 n3 n4 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.7u $ t_vg less t_dec, 0.25 ns a stage
Xt3 n4 n4b vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
Xt4 n4b ckw vddp vss rowdec_inv wn=0.5u wp=1u $ tap ckw, 2 nand4 and the chain
Xd5 ckw n5 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2.6u $ t_rp less t_vg, 1.5 ns a stage
Xd6 n5 n6 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2.6u $ t_rp less t_vg, 1.5 ns a stage
Xt5 n6 n6b vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
Xt6 n6b cker vddp vss rowdec_inv wn=0.3u wp=0.6u $ tap cker, read window end
Xt7r cker ckerb vddp vss rowdec_inv wn=0.5u wp=1u $ read window end, 1 nand4
* The write pulse runs on past the read window end, from its own tap, so that the read window's
* nodes carry one small gate more (the NOR2's 0.6 um PMOS on n6b, 5 ps at ss_hot_low): the written
* cell crosses about 8.8 ns after WWL rise at ss_cold (write_time bench, WWL held on). Two long
* stages only, because they slow when hot. The extension runs in write cycles only: in reads and in
* retention wtap stays low, so its long stages and the RC stage's cap are not charged (0.15 pC less
* a read cycle at tt, the timing part alone). wr settles a flop delay after CLK rise, long before
* n6b falls, and holds until the next CLK rise.
Xwri wr wrb vddp vss rowdec_inv wn=0.15u wp=0.3u $ minimum, one NOR2 input
Xtw n6b wrb wtap vddp vss rowdec_nor2 wn=0.15u wp=0.6u $ tap of the write extension, minimum NMOS on n6b, PMOS 2x for the series pair
Xd9 wtap n9 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2.6u $ t_wp, about 2 ns into the next long gate
Xd10 n9 n10 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2.6u $ t_wp, 1.5 ns into the restore
Xt9 n10 n10b vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
* rhigh RC on the rising edge only: rhigh's resistance rises at cold and at its slow corner, where
* the written cell is slowest, so the pulse grows most there. The NMOS resets the node at once when
* the chain resets at CLK fall.
XMwrp wrc n10b vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, small against 40 kOhm
XRwr wrc wrd vss rhigh w=0.5u l=14.7u $ 40 kOhm, 29 squares at 1360 ohm/sq
XMwrn wrd n10b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ reset, 0.2 ns
XCwr wrd vss cap_cmim w=6u l=6u $ 54 fF: WWL 2.6 ns longer at tt, 4.8 ns at ss_cold (write_time)
Xt11 wrd wrdb vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
Xt10 wrdb cke vddp vss rowdec_inv wn=0.3u wp=0.6u $ tap cke, chain only
Xt7 cke ckeb vddp vss rowdec_inv wn=0.5u wp=1u $ write window end, 1 nand4
Xd7 cke n7 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.9u $ wpulse tail, 0.35 ns a stage
Xd8 n7 n8 vddp vss rowdec_inv wn=0.15u wp=0.3u len=0.9u $ wpulse tail, 0.35 ns a stage
Xt8 n8 cke2b vddp vss rowdec_inv wn=0.3u wp=0.6u $ tail end, 1 nand4

* read window: rd & ck & ckd & !cker
Xrg rd ck ckerb ckd rpg vddp vss rowdec_nand4 wn=1.2u wp=0.6u $ 4-stack, 2x unit
Xrb1 rpg rp vddp vss rowdec_inv wn=0.6u wp=1.2u $ taper x3
Xrb2 rp rpn vddp vss rowdec_inv wn=1.5u wp=3u $ 16 nor3 inputs, 60 fF
Xrw rpn rwin vddp vss rowdec_inv wn=2u wp=4u $ 16 columns, 8 readouts, about 150 fF
* write window: wr & ck & ckw & !cke
Xwg wr ck ckeb ckw wpg vddp vss rowdec_nand4 wn=1.2u wp=0.6u $ 4-stack, 2x unit
Xwb1 wpg wp vddp vss rowdec_inv wn=0.8u wp=1.6u $ taper x3
Xwb2 wp wpn vddp vss rowdec_inv wn=2.5u wp=5u $ 16 nor3 inputs, 110 fF
* write-driver pulse: wr & ck & ckw & !cke2, falls after WWL
Xpg wr ck cke2b ckw ppg vddp vss rowdec_nand4 wn=1.2u wp=0.6u $ 4-stack, 2x unit
Xpb1 ppg pp1 vddp vss rowdec_inv wn=0.4u wp=0.8u $ taper x3
Xpb2 pp1 pp2 vddp vss rowdec_inv wn=0.8u wp=1.6u $ taper x3, matches wpn path
Xpb3 pp2 wpulse vddp vss rowdec_inv wn=2u wp=4u $ 16 write drivers, about 100 fF

* retention: force word lines low, delayed copy for the columns
Xr1 ret retb vddp vss rowdec_inv wn=0.6u wp=1.2u $ taper x4 to reti
Xr2 retb reti vddp vss rowdec_inv wn=2u wp=5u $ 32 nor3 inputs, 180 fF, 0.15 ns
Xr3 reti r1 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2u $ retd, 1.3 ns a stage
Xr4 r1 r2 vddp vss rowdec_inv wn=0.15u wp=0.3u len=2u $ retd, 1.3 ns a stage
Xr5 r2 r2b vddp vss rowdec_inv wn=0.3u wp=0.6u $ edge restore
Xr6 r2b retd vddp vss rowdec_inv wn=0.5u wp=1u $ sequencer, 2 gate inputs and wire

* predecoders, active high
Xia1 a1 a1b vddp vss rowdec_inv wn=0.4u wp=0.8u $ 2 nor2 inputs
Xia2 a2 a2b vddp vss rowdec_inv wn=0.4u wp=0.8u $ 2 nor2 inputs
Xia3 a3 a3b vddp vss rowdec_inv wn=0.4u wp=0.8u $ 2 nor2 inputs
Xia4 a4 a4b vddp vss rowdec_inv wn=0.4u wp=0.8u $ 2 nor2 inputs
Xpa0 a1 a2 pa0 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpa1 a1b a2 pa1 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpa2 a1 a2b pa2 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpa3 a1b a2b pa3 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpb0 a3 a4 pb0 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpb1 a3b a4 pb1 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpb2 a3 a4b pb2 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xpb3 a3b a4b pb3 vddp vss rowdec_nor2 wn=0.4u wp=1.2u $ 4 row gates and wire, 18 fF
Xcpa0 pa0 vss cparasitic c=10f $ predecode wire, 50 um
Xcpa1 pa1 vss cparasitic c=10f $ predecode wire, 50 um
Xcpa2 pa2 vss cparasitic c=10f $ predecode wire, 50 um
Xcpa3 pa3 vss cparasitic c=10f $ predecode wire, 50 um
Xcpb0 pb0 vss cparasitic c=10f $ predecode wire, 50 um
Xcpb1 pb1 vss cparasitic c=10f $ predecode wire, 50 um
Xcpb2 pb2 vss cparasitic c=10f $ predecode wire, 50 um
Xcpb3 pb3 vss cparasitic c=10f $ predecode wire, 50 um
Xcrp rpn vss cparasitic c=10f $ pulse wire, 50 um
Xcwp wpn vss cparasitic c=10f $ pulse wire, 50 um
Xcri reti vss cparasitic c=15f $ ret wire, 2 x 50 um
Xcrw rwin vss cparasitic c=40f $ rwin wire, 16 columns and readout, 200 um
Xcwu wpulse vss cparasitic c=30f $ wpulse wire, 16 columns, 150 um

* row gates (low = row selected) and drivers; row = 4 * a4a3 + a2a1
Xg0 pa0 pb0 rs0 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg1 pa1 pb0 rs1 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg2 pa2 pb0 rs2 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg3 pa3 pb0 rs3 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg4 pa0 pb1 rs4 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg5 pa1 pb1 rs5 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg6 pa2 pb1 rs6 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg7 pa3 pb1 rs7 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg8 pa0 pb2 rs8 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg9 pa1 pb2 rs9 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg10 pa2 pb2 rs10 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg11 pa3 pb2 rs11 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg12 pa0 pb3 rs12 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg13 pa1 pb3 rs13 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg14 pa2 pb3 rs14 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xg15 pa3 pb3 rs15 vddp vss rowdec_nand2 wn=0.6u wp=0.6u $ 2 nor3 loads, 12 fF
Xrd0 rpn rs0 reti rwl0 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd1 rpn rs1 reti rwl1 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd2 rpn rs2 reti rwl2 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd3 rpn rs3 reti rwl3 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd4 rpn rs4 reti rwl4 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd5 rpn rs5 reti rwl5 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd6 rpn rs6 reti rwl6 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd7 rpn rs7 reti rwl7 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd8 rpn rs8 reti rwl8 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd9 rpn rs9 reti rwl9 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd10 rpn rs10 reti rwl10 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd11 rpn rs11 reti rwl11 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd12 rpn rs12 reti rwl12 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd13 rpn rs13 reti rwl13 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd14 rpn rs14 reti rwl14 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xrd15 rpn rs15 reti rwl15 vddp vss rowdec_nor3 wn=0.5u wp=2.4u $ RWL 16 RAX1 gates (0.3u x 0.13u) and wire, 20 fF, 0.15 ns
Xwd0 wpn rs0 reti wwl0 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd1 wpn rs1 reti wwl1 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd2 wpn rs2 reti wwl2 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd3 wpn rs3 reti wwl3 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd4 wpn rs4 reti wwl4 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd5 wpn rs5 reti wwl5 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd6 wpn rs6 reti wwl6 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd7 wpn rs7 reti wwl7 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd8 wpn rs8 reti wwl8 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd9 wpn rs9 reti wwl9 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd10 wpn rs10 reti wwl10 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd11 wpn rs11 reti wwl11 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd12 wpn rs12 reti wwl12 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd13 wpn rs13 reti wwl13 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd14 wpn rs14 reti wwl14 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xwd15 wpn rs15 reti wwl15 vddp vss rowdec_nor3 wn=1u wp=3.6u $ WWL 16 WAX gates (0.2u x 2.45u) and wire, 90 fF, 0.3 ns
Xcr0 rwl0 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr1 rwl1 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr2 rwl2 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr3 rwl3 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr4 rwl4 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr5 rwl5 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr6 rwl6 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr7 rwl7 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr8 rwl8 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr9 rwl9 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr10 rwl10 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr11 rwl11 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr12 rwl12 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr13 rwl13 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr14 rwl14 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcr15 rwl15 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw0 wwl0 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw1 wwl1 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw2 wwl2 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw3 wwl3 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw4 wwl4 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw5 wwl5 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw6 wwl6 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw7 wwl7 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw8 wwl8 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw9 wwl9 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw10 wwl10 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw11 wwl11 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw12 wwl12 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw13 wwl13 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw14 wwl14 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um
Xcw15 wwl15 vss cparasitic c=10f $ word-line wire, 16 cells x 3 um

.ends row_decoder
