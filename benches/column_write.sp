Column write: the drawn column writes both values into cells that hold the complement and reads them back
* the two columns are the extracted drawn column (signoff/bharm.toml: cell "column" in this bench's list),
* timed by the sequencer and the row decoder's own blocks, at the lowest bias around the trimmed VBIAS
.include build/sequencer/sequencer.spice

* supplies; the cells start from their initial charge
* VDDM follows vdd, the corner's supply; VDDP is vddp_v, which follows vdd unless a crossing
* corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
vsupply vddm 0 {vdd}
vperiph vddp 0 {vddp_v}

* The columns' bias: the lowest level that trim, supply and ripple allow, from the
* generator trimmed at 27 C in this run (bharm/macro.py sets vbias_low)
vlow biaslow 0 {vbias_low}
rlow biaslow vbiascol 10

* inputs through 1 kOhm, 150 ps edges. RET high until 4 ns; CLK rises at 8, 48 and 88 ns, high 20 ns:
* rise 1 idle, rise 2 writes address 30 (row 15, word 0), rise 3 reads it
vclk clks 0 pwl(0 0 8n 0 8.15n {vddp_v} 28n {vddp_v} 28.15n 0 48n 0 48.15n {vddp_v} 68n {vddp_v} 68.15n 0
+ 88n 0 88.15n {vddp_v} 108n {vddp_v} 108.15n 0)
rclk clks clk 1k
vret rets 0 pwl(0 {vddp_v} 4n {vddp_v} 4.15n 0)
rret rets ret 1k
* WE 15 ns before the write's CLK rise, low again 15 ns before the read's
vwe wes 0 pwl(0 0 33n 0 33.15n {vddp_v} 73n {vddp_v} 73.15n 0)
rwe wes we 1k
* address 30 and data 0x80, static: bit 7 (xone) is written 1, bit 6 (xzero) 0
raddr0 zero addr0 1k
raddr1 one addr1 1k
raddr2 one addr2 1k
raddr3 one addr3 1k
raddr4 one addr4 1k
rdin0 zero din0 1k
rdin1 zero din1 1k
rdin2 zero din2 1k
rdin3 zero din3 1k
rdin4 zero din4 1k
rdin5 zero din5 1k
rdin6 zero din6 1k
rdin7 one din7 1k

* logic levels through 1 kOhm, from VDDP
vone onelevel 0 {vddp_v}
rone onelevel one 1k
rzero zero 0 1k

* sequencer and its select drivers, as in circuit/bharm.spice
xseq clk ret addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we retd
+ a1 a2 a3 a4 asel rd wr d0 d1 d2 d3 d4 d5 d6 d7 wsel0q wsel1q bsel0q bsel1q act vddp 0 sequencer
xselw0 wsel0 wsel0q vddp 0 sg13g2_buf_8
xselw1 wsel1 wsel1q vddp 0 sg13g2_buf_8
xselb0 bsel0 bsel0q vddp 0 sg13g2_buf_8
xselb1 bsel1 bsel1q vddp 0 sg13g2_buf_8

* row decoder: its timing part, on the sequencer's rd and wr, and row 15, whose predecode inputs stay
* high (address 15); the other 15 rows are their loads below
xtiming clk rd wr ret rpn wpn reti rwin wpulse retd vddp 0 rowdec_timing
xrow15 one one rpn wpn reti rwl15 wwl15 vddp 0 rowdec_row
xrstinv rst clk vddp 0 sg13g2_inv_4

* column one (bit 7 of word 0): its 16 cells hold 0, cell 15 is written 1
xone blone blbone rblone vgndone
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol bsel0 wsel0 wpulse d7 rwin rst soutone vddm vddp 0 column

* column zero (bit 6 of word 0): its 16 cells hold 1, cell 15 is written 0
xzero blzero blbzero rblzero vgndzero
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol bsel0 wsel0 wpulse d6 rwin rst soutzero vddm vddp 0 column

* word 0's selects: wire across the array and to its edge (circuit/array.spice, circuit/bharm.spice),
* and the select gates of the word's 6 other columns: bsel in vgnd_switch, wsel in precharge_write
xwirebsel0 bsel0 0 cparasitic c=97f
xwirebsel0e bsel0 0 cparasitic c=5f
xwirewsel0 wsel0 0 cparasitic c=257f
xwirewsel0e wsel0 0 cparasitic c=5f
xloadbselpi vddm bsel0 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=6
xloadbselni 0 bsel0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=6
xloadbselpg vddm bsel0 vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=6
xloadbselng 0 bsel0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u m=6
xloadwselpa vddm wsel0 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=6
xloadwselna 0 wsel0 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=6
xloadwselpb vddm wsel0 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=6
xloadwselnb 0 wsel0 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u m=6
* word 1's selects drive nothing here

* data lines of bits 6 and 7: wire (circuit/array.spice) and the din gates of the word 1 column of the
* same bit (precharge_write)
xwired6 d6 0 cparasitic c=26f
xwired7 d7 0 cparasitic c=26f
xloadd6pd vddm d6 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadd6nd 0 d6 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloadd6pb vddm d6 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadd6nb 0 d6 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xloadd7pd vddm d7 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadd7nd 0 d7 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xloadd7pb vddm d7 vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadd7nb 0 d7 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* sense outputs: the readout's word-mux gates (circuit/readout.spice)
xloadsoutonen 0 soutone 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadsoutonep vddp soutone vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xloadsoutzeron 0 soutzero 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xloadsoutzerop vddp soutzero vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* the other 15 rows: their word-line drivers' gates on the shared lines (rpn and wpn: the latest
* input, reti: the retention input of both drivers), with the sizes of rowdec_nor3 in
* circuit/row_decoder.spice; in an idle row the word line is low, so the rpn and wpn gates sit over
* channels at VSS and the reti PMOS over one at VDDP
xloadrpnn 0 rpn 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=15
xloadrpnp 0 rpn 0 vddp sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=15
xloadwpnn 0 wpn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=15
xloadwpnp 0 wpn 0 vddp sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u m=15
xloadretrn 0 reti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u m=15
xloadretrp vddp reti vddp vddp sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=15
xloadretwn 0 reti 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=15
xloadretwp vddp reti vddp vddp sg13_lv_pmos w=3.6u l=0.13u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u m=15
* their word lines, low: each held by its driver's NMOS on the row-select input (on in an idle row,
* sizes of rowdec_nor3), with the row's own 10 fF of wire
xholdrwl0 rwl0 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl1 rwl1 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl2 rwl2 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl3 rwl3 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl4 rwl4 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl5 rwl5 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl6 rwl6 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl7 rwl7 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl8 rwl8 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl9 rwl9 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl10 rwl10 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl11 rwl11 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl12 rwl12 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl13 rwl13 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdrwl14 rwl14 vddp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdwwl0 wwl0 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl1 wwl1 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl2 wwl2 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl3 wwl3 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl4 wwl4 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl5 wwl5 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl6 wwl6 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl7 wwl7 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl8 wwl8 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl9 wwl9 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl10 wwl10 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl11 wwl11 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl12 wwl12 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl13 wwl13 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdwwl14 wwl14 vddp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwirerwl0 rwl0 0 cparasitic c=10f
xwirerwl1 rwl1 0 cparasitic c=10f
xwirerwl2 rwl2 0 cparasitic c=10f
xwirerwl3 rwl3 0 cparasitic c=10f
xwirerwl4 rwl4 0 cparasitic c=10f
xwirerwl5 rwl5 0 cparasitic c=10f
xwirerwl6 rwl6 0 cparasitic c=10f
xwirerwl7 rwl7 0 cparasitic c=10f
xwirerwl8 rwl8 0 cparasitic c=10f
xwirerwl9 rwl9 0 cparasitic c=10f
xwirerwl10 rwl10 0 cparasitic c=10f
xwirerwl11 rwl11 0 cparasitic c=10f
xwirerwl12 rwl12 0 cparasitic c=10f
xwirerwl13 rwl13 0 cparasitic c=10f
xwirerwl14 rwl14 0 cparasitic c=10f
xwirewwl0 wwl0 0 cparasitic c=10f
xwirewwl1 wwl1 0 cparasitic c=10f
xwirewwl2 wwl2 0 cparasitic c=10f
xwirewwl3 wwl3 0 cparasitic c=10f
xwirewwl4 wwl4 0 cparasitic c=10f
xwirewwl5 wwl5 0 cparasitic c=10f
xwirewwl6 wwl6 0 cparasitic c=10f
xwirewwl7 wwl7 0 cparasitic c=10f
xwirewwl8 wwl8 0 cparasitic c=10f
xwirewwl9 wwl9 0 cparasitic c=10f
xwirewwl10 wwl10 0 cparasitic c=10f
xwirewwl11 wwl11 0 cparasitic c=10f
xwirewwl12 wwl12 0 cparasitic c=10f
xwirewwl13 wwl13 0 cparasitic c=10f
xwirewwl14 wwl14 0 cparasitic c=10f

* the other 14 cells of row 15: 7 written columns at the bias and 7 grounded, as in a write
xrowbias0 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias1 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias2 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias3 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias4 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias5 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowbias6 vddm vddm rblrow wwl15 zero vbiascol vddm 0 bitcell
xrowgnd0 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd1 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd2 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd3 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd4 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd5 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
xrowgnd6 vddm vddm rblrow wwl15 zero 0 vddm 0 bitcell
* wire loads across the 16 columns, as circuit/array.spice carries them (the drawn column's extracted
* figure inside one column times 16): both word lines of row 15, the write pulse, the read window and
* the latch reset; and the other 14 RAX1 gates on RWL 15
xwirewwl wwl15 0 cparasitic c=106f
xwirerwl rwl15 0 cparasitic c=87f
xrwlload 0 rwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=14
xwirewpulse wpulse 0 cparasitic c=261f
xwirerwin rwin 0 cparasitic c=256f
xwirerst rst 0 cparasitic c=52f
xwirerblrow rblrow 0 cparasitic c=13f

* step cap (numerics only, not connected to the macro). A 2 GHz sine on a dummy node holds the step near
* 0.05 ns from 1 ns before the write's CLK rise until the write-driver pulse has ended, and from 1 ns
* before the read's CLK rise until the read window has closed; it reads wpulse and rwin through
* controlled sources that draw no current. The step limit is 0.5 ns elsewhere (write_time.sp). The
* idle cycle's CLK rise is capped too: without it ss_cold sample 4 stopped with 'Timestep too small'
* at 7.3 ns on the installed ngspice, where ngspice-restore ran the same deck to its end
vcapon capon 0 pwl(0 0 6n 0 7n 1 12n 1 13n 0 47n 0 48n 1 52n 1 53n 0 87n 0 88n 1 92n 1 93n 0)
bcapwin capraw 0 v = max(v(capon), max(v(wpulse), v(rwin)) / v(vddp))
rcapwin capraw capwin 1k
ccapwin capwin 0 0.3p
bgrid grid 0 v = v(capwin) * sin(1.2566e10 * time)
cgrid grid 0 1p
rgrid grid 0 1meg

* starting states: every cell of a column holds the complement of what cell 15 is written
.ic v(xone.xcell0_q)=0 v(xone.xcell0_qb)={vdd} v(xone.xcell1_q)=0 v(xone.xcell1_qb)={vdd}
.ic v(xone.xcell2_q)=0 v(xone.xcell2_qb)={vdd} v(xone.xcell3_q)=0 v(xone.xcell3_qb)={vdd}
.ic v(xone.xcell4_q)=0 v(xone.xcell4_qb)={vdd} v(xone.xcell5_q)=0 v(xone.xcell5_qb)={vdd}
.ic v(xone.xcell6_q)=0 v(xone.xcell6_qb)={vdd} v(xone.xcell7_q)=0 v(xone.xcell7_qb)={vdd}
.ic v(xone.xcell8_q)=0 v(xone.xcell8_qb)={vdd} v(xone.xcell9_q)=0 v(xone.xcell9_qb)={vdd}
.ic v(xone.xcell10_q)=0 v(xone.xcell10_qb)={vdd} v(xone.xcell11_q)=0 v(xone.xcell11_qb)={vdd}
.ic v(xone.xcell12_q)=0 v(xone.xcell12_qb)={vdd} v(xone.xcell13_q)=0 v(xone.xcell13_qb)={vdd}
.ic v(xone.xcell14_q)=0 v(xone.xcell14_qb)={vdd} v(xone.xcell15_q)=0 v(xone.xcell15_qb)={vdd}
.ic v(xzero.xcell0_q)={vdd} v(xzero.xcell0_qb)=0 v(xzero.xcell1_q)={vdd} v(xzero.xcell1_qb)=0
.ic v(xzero.xcell2_q)={vdd} v(xzero.xcell2_qb)=0 v(xzero.xcell3_q)={vdd} v(xzero.xcell3_qb)=0
.ic v(xzero.xcell4_q)={vdd} v(xzero.xcell4_qb)=0 v(xzero.xcell5_q)={vdd} v(xzero.xcell5_qb)=0
.ic v(xzero.xcell6_q)={vdd} v(xzero.xcell6_qb)=0 v(xzero.xcell7_q)={vdd} v(xzero.xcell7_qb)=0
.ic v(xzero.xcell8_q)={vdd} v(xzero.xcell8_qb)=0 v(xzero.xcell9_q)={vdd} v(xzero.xcell9_qb)=0
.ic v(xzero.xcell10_q)={vdd} v(xzero.xcell10_qb)=0 v(xzero.xcell11_q)={vdd} v(xzero.xcell11_qb)=0
.ic v(xzero.xcell12_q)={vdd} v(xzero.xcell12_qb)=0 v(xzero.xcell13_q)={vdd} v(xzero.xcell13_qb)=0
.ic v(xzero.xcell14_q)={vdd} v(xzero.xcell14_qb)=0 v(xzero.xcell15_q)={vdd} v(xzero.xcell15_qb)=0
.ic v(xrowbias0.q)=0 v(xrowbias0.qb)={vdd} v(xrowbias1.q)={vdd} v(xrowbias1.qb)=0
.ic v(xrowbias2.q)=0 v(xrowbias2.qb)={vdd} v(xrowbias3.q)={vdd} v(xrowbias3.qb)=0
.ic v(xrowbias4.q)=0 v(xrowbias4.qb)={vdd} v(xrowbias5.q)={vdd} v(xrowbias5.qb)=0
.ic v(xrowbias6.q)=0 v(xrowbias6.qb)={vdd}
.ic v(xrowgnd0.q)=0 v(xrowgnd0.qb)={vdd} v(xrowgnd1.q)={vdd} v(xrowgnd1.qb)=0
.ic v(xrowgnd2.q)=0 v(xrowgnd2.qb)={vdd} v(xrowgnd3.q)={vdd} v(xrowgnd3.qb)=0
.ic v(xrowgnd4.q)=0 v(xrowgnd4.qb)={vdd} v(xrowgnd5.q)={vdd} v(xrowgnd5.qb)=0
.ic v(xrowgnd6.q)=0 v(xrowgnd6.qb)={vdd}

.control
* RET, the idle cycle, the write and the read, to the read's CLK fall; 0.5 ns step limit outside the
* capped windows, as in write_time. Only the measured nodes are saved (7% less CPU)
save clk wsel0 bsel0 wwl15 wpulse vddp soutone soutzero
save xone.xcell15_q xone.xcell15_qb xzero.xcell15_q xzero.xcell15_qb
save xone.xcell14_q xone.xcell14_qb xzero.xcell14_q xzero.xcell14_qb
* KLU: the figures of Sparse to rounding, in less CPU (doc/failures.rst, Cost of the long runs)
option klu
tran 0.5n 108n uic
let vp = v(vddp)[0]
let half = vp / 2

* No measure may fail: bharm/macro.py fails a run on any 'Error' in the log, and a failed measure keeps
* an old value. So each edge is taken from a copy of its signal that is forced through that edge between
* 84 and 86 ns, after the write cycle; an edge found only there counts as an error below.
let before = time lt 84e-9
let forced = (time ge 84e-9) * (time lt 86e-9)
let after = time ge 86e-9
meas tran tclk when v(clk)=half rise=2
let gwsel = v(wsel0) * before + vp * forced
let gbsel = v(bsel0) * before + vp * forced
let gwwl = v(wwl15) * before + vp * forced
let gwp = v(wpulse) * before + vp * forced
meas tran twsel when gwsel=half rise=1 from=$&tclk
meas tran tbsel when gbsel=half rise=1 from=$&tclk
meas tran twwlrise when gwwl=half rise=1 from=$&tclk
meas tran twwlfall when gwwl=half fall=1 from=$&twwlrise
meas tran twprise when gwp=half rise=1 from=$&tclk
meas tran twpfall when gwp=half fall=1 from=$&twprise
let missing = (twsel gt 80e-9) + (tbsel gt 80e-9) + (twwlrise gt 80e-9) + (twwlfall gt 80e-9)
let missing = missing + (twprise gt 80e-9) + (twpfall gt 80e-9)
let clkwsel = 1e9 * (twsel - tclk)
let clkbsel = 1e9 * (tbsel - tclk)
let clkwwlrise = 1e9 * (twwlrise - tclk)
let clkwwlfall = 1e9 * (twwlfall - tclk)
let clkwprise = 1e9 * (twprise - tclk)
let clkwpfall = 1e9 * (twpfall - tclk)
echo "clk_wsel_ns = $&clkwsel"
echo "clk_bsel_ns = $&clkbsel"
echo "clk_wwl_rise_ns = $&clkwwlrise"
echo "clk_wwl_fall_ns = $&clkwwlfall"
echo "clk_wpulse_rise_ns = $&clkwprise"
echo "clk_wpulse_fall_ns = $&clkwpfall"

* the last Q/QB crossing of each written cell in the write cycle, toward its new value; a cell that has
* not crossed by 86 ns is forced across there, so its slack is about -(86 ns less WWL fall)
let gone = (v(xone.xcell15_q) - v(xone.xcell15_qb)) * (time lt 86e-9) + after
let gzero = (v(xzero.xcell15_qb) - v(xzero.xcell15_q)) * (time lt 86e-9) + after
meas tran crossone when gone=0 rise=last from=$&tclk
meas tran crosszero when gzero=0 rise=last from=$&tclk
* with no WWL pulse, WWL fall is taken at CLK rise, so the slack is about -38 ns
let wwlok = (twwlrise lt 80e-9) * (twwlfall lt 80e-9)
let wwlend = wwlok * twwlfall + (1 - wwlok) * tclk
let slackone = 1e9 * (wwlend - crossone)
let slackzero = 1e9 * (wwlend - crosszero)
let slack = slackone * (slackone le slackzero) + slackzero * (slackzero lt slackone)
echo "write_slack_one_ns = $&slackone"
echo "write_slack_zero_ns = $&slackzero"
echo "write_slack_ns = $&slack"

* both written cells still hold the complement before the write
meas tran q0one find v(xone.xcell15_q) at=47n
meas tran qb0one find v(xone.xcell15_qb) at=47n
meas tran q0zero find v(xzero.xcell15_q) at=47n
meas tran qb0zero find v(xzero.xcell15_qb) at=47n
* the written values and the neighbours' old ones late in the write cycle, VGND back at VSS
meas tran qone find v(xone.xcell15_q) at=86n
meas tran qbone find v(xone.xcell15_qb) at=86n
meas tran qzero find v(xzero.xcell15_q) at=86n
meas tran qbzero find v(xzero.xcell15_qb) at=86n
meas tran qhold find v(xone.xcell14_q) at=86n
meas tran qbhold find v(xone.xcell14_qb) at=86n
meas tran qholdz find v(xzero.xcell14_q) at=86n
meas tran qbholdz find v(xzero.xcell14_qb) at=86n
* the read: '1' leaves sout high, '0' flips it low; just before CLK fall
meas tran soutone_end find v(soutone) at=107.5n
meas tran soutzero_end find v(soutzero) at=107.5n
let errors = missing + (q0one gt qb0one) + (q0zero lt qb0zero)
let errors = errors + (qone lt qbone) + (qzero gt qbzero) + (qhold gt qbhold) + (qholdz lt qbholdz)
let errors = errors + (soutone_end lt half) + (soutzero_end gt half)
echo "errors = $&errors"
.endc
.end
