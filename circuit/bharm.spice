* BHARM macro: 32 words of 8 bits, read-decoupled 7T array with column virtual grounding
.subckt bharm clk addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we ret
+ trim0 trim1 trim2 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 iref vddm vddp vss

* access sequencer, kit standard cells
xseq clk ret addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we retd
+ a1 a2 a3 a4 asel rd wr d0 d1 d2 d3 d4 d5 d6 d7 wsel0q wsel1q bsel0q bsel1q act vddp vss sequencer

* select drivers: the sequencer's xor2_1 and or2_1 can't drive the selects across 16 columns (wsel 257 fF
* of wire and 16 write-driver gates, about 290 fF; bsel 97 fF and 16 switch gates, about 120 fF). buf_8
* gives CLK rise to select 0.98 ns at ss_cold (4.41 ns without) with a 0.18 to 0.36 ns edge, inside the
* 1.2 ns that the write_time bench assumes (rowdec, row select_delay)
xselw0 wsel0 wsel0q vddp vss sg13g2_buf_8
xselw1 wsel1 wsel1q vddp vss sg13g2_buf_8
xselb0 bsel0 bsel0q vddp vss sg13g2_buf_8
xselb1 bsel1 bsel1q vddp vss sg13g2_buf_8

* row decoder, word lines and self-timed windows
xrowdec clk a1 a2 a3 a4 rd wr ret
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwin wpulse retd vddp vss row_decoder

* sense-latch reset while CLK is low; 16 latch gates and the row of wire
xrstinv rst clk vddp vss sg13g2_inv_4

* array, 16 columns
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbias bsel0 bsel1 wsel0 wsel1 wpulse d0 d1 d2 d3 d4 d5 d6 d7 rwin rst
+ sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15
+ vddm vddp vss array

* readout, column 2b+w is bit b of word w
xreadout0 sout0 sout1 asel rwin dout0 vddp vss readout
xreadout1 sout2 sout3 asel rwin dout1 vddp vss readout
xreadout2 sout4 sout5 asel rwin dout2 vddp vss readout
xreadout3 sout6 sout7 asel rwin dout3 vddp vss readout
xreadout4 sout8 sout9 asel rwin dout4 vddp vss readout
xreadout5 sout10 sout11 asel rwin dout5 vddp vss readout
xreadout6 sout12 sout13 asel rwin dout6 vddp vss readout
xreadout7 sout14 sout15 asel rwin dout7 vddp vss readout

* VGND bias generator
xbias iref trim0 trim1 trim2 act vbias vddm vss vgnd_bias

* wire loads from the blocks to the array edge, 25 um at 0.2 fF/um; the array carries its own lines
xwirevbias vbias vss cparasitic c=5f
xwirerst rst vss cparasitic c=5f
xwirebsel0 bsel0 vss cparasitic c=5f
xwirebsel1 bsel1 vss cparasitic c=5f
xwirewsel0 wsel0 vss cparasitic c=5f
xwirewsel1 wsel1 vss cparasitic c=5f
xwireasel asel vss cparasitic c=15f
.ends bharm
