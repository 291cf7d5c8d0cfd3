Write time of the cell farthest from the driver, both directions, at the lowest bias
.include circuit/column.spice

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

* row decoder, row 15 selected, a write cycle; CLK rises at 8 ns, high 20 ns. Its timing part and
* row 15 are the decoder's own blocks; the other 15 rows are their loads below
vclk clks 0 pwl(0 0 8n 0 8.15n {vddp_v} 28n {vddp_v} 28.15n 0)
rclk clks clk 1k
rret zero ret 1k
rrd zero rd 1k
rwr one wr 1k
xtiming clk rd wr ret rpn wpn reti rwin wpulse retd vddp 0 rowdec_timing
* row 15 gate inputs: predecoder outputs, static high for address 15
xrow15 one one rpn wpn reti rwl15 wwl15 vddp 0 rowdec_row
xrstinv rst clk vddp 0 sg13g2_inv_4

* word selects, high for the CLK high phase as the sequencer makes them, 1.2 ns after each CLK edge: the
* latest that the select drivers may give (rowdec, row select_delay; 0.98 ns at ss_cold)
vsel sels 0 pwl(0 0 9.2n 0 9.35n {vddp_v} 29.2n {vddp_v} 29.35n 0)
rsel sels sel 1k

* logic levels through 1 kOhm, from VDDP
vone onelevel 0 {vddp_v}
rone onelevel one 1k
rzero zero 0 1k

* column one: cell 15 holds 0 and is written 1, the other 15 cells hold 0
xone blone blbone rblone vgndone
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol sel sel wpulse one rwin rst soutone vddm vddp 0 column

* column zero: cell 15 holds 1 and is written 0, the other 15 cells hold 1
xzero blzero blbzero rblzero vgndzero
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol sel sel wpulse zero rwin rst soutzero vddm vddp 0 column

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
* figure inside one column times 16): WWL 15, the write pulse, the read window and the latch reset
xwirewwl wwl15 0 cparasitic c=106f
xwirewpulse wpulse 0 cparasitic c=261f
xwirerwin rwin 0 cparasitic c=256f
xwirerst rst 0 cparasitic c=52f
xwirerblrow rblrow 0 cparasitic c=13f

* step cap (numerics only, not connected to the macro). The write slack moves with the step: with a
* 0.25 ns limit over the whole run it came out 0.15 ns high (doc/failures.rst). A 2 GHz sine on a dummy
* node holds the step near 0.05 ns from 1 ns before CLK rise until the write-driver pulse has ended, which
* it reads through controlled sources that draw no current; the step limit is 0.5 ns elsewhere
vcapon capon 0 pwl(0 0 7n 0 8n 1)
bcapwin capraw 0 v = v(capon) * ((time < 12n) ? 1 : v(wpulse) / v(vddp))
rcapwin capraw capwin 1k
ccapwin capwin 0 0.3p
bgrid grid 0 v = v(capwin) * sin(1.2566e10 * time)
cgrid grid 0 1p
rgrid grid 0 1meg

* starting states
.ic v(xone.xcell0.q)=0 v(xone.xcell0.qb)={vdd} v(xone.xcell1.q)=0 v(xone.xcell1.qb)={vdd}
.ic v(xone.xcell2.q)=0 v(xone.xcell2.qb)={vdd} v(xone.xcell3.q)=0 v(xone.xcell3.qb)={vdd}
.ic v(xone.xcell4.q)=0 v(xone.xcell4.qb)={vdd} v(xone.xcell5.q)=0 v(xone.xcell5.qb)={vdd}
.ic v(xone.xcell6.q)=0 v(xone.xcell6.qb)={vdd} v(xone.xcell7.q)=0 v(xone.xcell7.qb)={vdd}
.ic v(xone.xcell8.q)=0 v(xone.xcell8.qb)={vdd} v(xone.xcell9.q)=0 v(xone.xcell9.qb)={vdd}
.ic v(xone.xcell10.q)=0 v(xone.xcell10.qb)={vdd} v(xone.xcell11.q)=0 v(xone.xcell11.qb)={vdd}
.ic v(xone.xcell12.q)=0 v(xone.xcell12.qb)={vdd} v(xone.xcell13.q)=0 v(xone.xcell13.qb)={vdd}
.ic v(xone.xcell14.q)=0 v(xone.xcell14.qb)={vdd} v(xone.xcell15.q)=0 v(xone.xcell15.qb)={vdd}
.ic v(xzero.xcell0.q)={vdd} v(xzero.xcell0.qb)=0 v(xzero.xcell1.q)={vdd} v(xzero.xcell1.qb)=0
.ic v(xzero.xcell2.q)={vdd} v(xzero.xcell2.qb)=0 v(xzero.xcell3.q)={vdd} v(xzero.xcell3.qb)=0
.ic v(xzero.xcell4.q)={vdd} v(xzero.xcell4.qb)=0 v(xzero.xcell5.q)={vdd} v(xzero.xcell5.qb)=0
.ic v(xzero.xcell6.q)={vdd} v(xzero.xcell6.qb)=0 v(xzero.xcell7.q)={vdd} v(xzero.xcell7.qb)=0
.ic v(xzero.xcell8.q)={vdd} v(xzero.xcell8.qb)=0 v(xzero.xcell9.q)={vdd} v(xzero.xcell9.qb)=0
.ic v(xzero.xcell10.q)={vdd} v(xzero.xcell10.qb)=0 v(xzero.xcell11.q)={vdd} v(xzero.xcell11.qb)=0
.ic v(xzero.xcell12.q)={vdd} v(xzero.xcell12.qb)=0 v(xzero.xcell13.q)={vdd} v(xzero.xcell13.qb)=0
.ic v(xzero.xcell14.q)={vdd} v(xzero.xcell14.qb)=0 v(xzero.xcell15.q)={vdd} v(xzero.xcell15.qb)=0
.ic v(xrowbias0.q)=0 v(xrowbias0.qb)={vdd} v(xrowbias1.q)={vdd} v(xrowbias1.qb)=0
.ic v(xrowbias2.q)=0 v(xrowbias2.qb)={vdd} v(xrowbias3.q)={vdd} v(xrowbias3.qb)=0
.ic v(xrowbias4.q)=0 v(xrowbias4.qb)={vdd} v(xrowbias5.q)={vdd} v(xrowbias5.qb)=0
.ic v(xrowbias6.q)=0 v(xrowbias6.qb)={vdd}
.ic v(xrowgnd0.q)=0 v(xrowgnd0.qb)={vdd} v(xrowgnd1.q)={vdd} v(xrowgnd1.qb)=0
.ic v(xrowgnd2.q)=0 v(xrowgnd2.qb)={vdd} v(xrowgnd3.q)={vdd} v(xrowgnd3.qb)=0
.ic v(xrowgnd4.q)=0 v(xrowgnd4.qb)={vdd} v(xrowgnd5.q)={vdd} v(xrowgnd5.qb)=0
.ic v(xrowgnd6.q)=0 v(xrowgnd6.qb)={vdd}

.control
* the write from the initial states, then VGND back at VSS for the rest of the cycle
* 0.5 ns step limit outside the capped window: at 1 ns sample 21 at ss_cold stopped with 'Timestep too
* small' at 20.6 ns on the installed ngspice (doc/failures.rst)
* KLU: the figures of Sparse to rounding, in less CPU (doc/failures.rst, Cost of the long runs)
option klu
tran 0.5n 48n uic
let half = v(vddp)[0] / 2
meas tran wwlrise when v(wwl15)=half rise=1
meas tran wwlfall when v(wwl15)=half fall=1
meas tran crossone when v(xone.xcell15.q)=v(xone.xcell15.qb) cross=1
meas tran crosszero when v(xzero.xcell15.q)=v(xzero.xcell15.qb) cross=1
let slackone = 1e9 * (wwlfall - crossone)
let slackzero = 1e9 * (wwlfall - crosszero)
let pulsens = 1e9 * (wwlfall - wwlrise)
echo "wwl_pulse_ns = $&pulsens"
echo "write_slack_one_ns = $&slackone"
echo "write_slack_zero_ns = $&slackzero"
let slack = min(slackone, slackzero)
echo "write_slack_ns = $&slack"

* the written states after VGND is back at VSS, and a neighbour of each that must hold
meas tran qone find v(xone.xcell15.q) at=46n
meas tran qbone find v(xone.xcell15.qb) at=46n
meas tran qzero find v(xzero.xcell15.q) at=46n
meas tran qbzero find v(xzero.xcell15.qb) at=46n
meas tran qhold find v(xone.xcell14.q) at=46n
meas tran qbhold find v(xone.xcell14.qb) at=46n
meas tran qholdz find v(xzero.xcell14.q) at=46n
meas tran qbholdz find v(xzero.xcell14.qb) at=46n
let errors = (qone lt qbone) + (qzero gt qbzero) + (qhold gt qbhold) + (qholdz lt qbholdz)
echo "write_errors = $&errors"

* the other word of row 15, half-selected (WWL high, VGND at VSS), keeps its data:
* even cells started at q = 0, odd cells at q = 1
meas tran qg0 find v(xrowgnd0.q) at=46n
meas tran qbg0 find v(xrowgnd0.qb) at=46n
meas tran qg1 find v(xrowgnd1.q) at=46n
meas tran qbg1 find v(xrowgnd1.qb) at=46n
meas tran qg2 find v(xrowgnd2.q) at=46n
meas tran qbg2 find v(xrowgnd2.qb) at=46n
meas tran qg3 find v(xrowgnd3.q) at=46n
meas tran qbg3 find v(xrowgnd3.qb) at=46n
meas tran qg4 find v(xrowgnd4.q) at=46n
meas tran qbg4 find v(xrowgnd4.qb) at=46n
meas tran qg5 find v(xrowgnd5.q) at=46n
meas tran qbg5 find v(xrowgnd5.qb) at=46n
meas tran qg6 find v(xrowgnd6.q) at=46n
meas tran qbg6 find v(xrowgnd6.qb) at=46n
let rowerrors = (qg0 gt qbg0) + (qg1 lt qbg1) + (qg2 gt qbg2) + (qg3 lt qbg3)
let rowerrors = rowerrors + (qg4 gt qbg4) + (qg5 lt qbg5) + (qg6 gt qbg6)
echo "row_hold_errors = $&rowerrors"
* the least gap between the storage nodes of two of them (one of each state) from CLK rise on
let gapzero = v(xrowgnd0.qb) - v(xrowgnd0.q)
let gapone = v(xrowgnd1.q) - v(xrowgnd1.qb)
meas tran gapzero_min min gapzero from=8n to=46n
meas tran gapone_min min gapone from=8n to=46n
let rowgap = 1000 * min(gapzero_min, gapone_min)
echo "row_hold_min_mv = $&rowgap"
.endc
.end
