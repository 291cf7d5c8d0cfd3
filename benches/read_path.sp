Read path: a '0' read against the window end and a '1' read against 15 leaking cells
* the schematic column with its estimated wire loads, as column_schematic: signoff/bharm.toml would put
* the extracted drawn column in place of every instance of column in this deck
.include circuit/array.spice

* supplies
* VDDM follows vdd, the corner's supply; VDDP is vddp_v, which follows vdd unless a crossing
* corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
vsupply vddm 0 {vdd}
vperiph vddp 0 {vddp_v}

* row decoder, row 15 selected, a read cycle; CLK rises at 8 ns, high 20 ns. Its timing part and
* row 15 are the decoder's own blocks; the other 15 rows are their loads below
vclk clks 0 pwl(0 0 8n 0 8.15n {vddp_v} 28n {vddp_v} 28.15n 0)
rclk clks clk 1k
rret zero ret 1k
rrd one rd 1k
rwr zero wr 1k
xtiming clk rd wr ret rpn wpn reti rwin wpulse retd vddp 0 rowdec_timing
* row 15 gate inputs: predecoder outputs, static high for address 15
xrow15 one one rpn wpn reti rwl15 wwl15 vddp 0 rowdec_row
xrstinv rst clk vddp 0 sg13g2_inv_4

* logic levels through 1 kOhm, from VDDP; no column is written, so every VGND stays at VSS
vone onelevel 0 {vddp_v}
rone onelevel one 1k
rzero zero 0 1k
vbias vbiascol 0 0.3

* column one: cell 15 holds 1, the other 15 cells hold 0 and leak into RBL through RAX1
xone blone blbone rblone vgndone
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol zero zero wpulse zero rwin rst soutone vddm vddp 0 column_schematic

* column zero: cell 15 holds 0, the other 15 cells hold 1
xzero blzero blbzero rblzero vgndzero
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbiascol zero zero wpulse zero rwin rst soutzero vddm vddp 0 column_schematic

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

* the readout of the pair is the sense outputs' load
xreadout soutone soutzero one rwin dout vddp 0 readout
xload dbuf dout vddp 0 sg13g2_buf_1

* the other 14 RAX1 gates on RWL 15
xrwlload 0 rwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=14
* wire loads across the 16 columns, as circuit/array.spice carries them (the drawn column's extracted
* figure inside one column times 16): RWL 15, the read window and the latch reset
xwirerwl rwl15 0 cparasitic c=87f
xwirerwin rwin 0 cparasitic c=256f
xwirerst rst 0 cparasitic c=52f

* step cap (numerics only, not connected to the macro). The read slack moves with the step: with a
* 0.25 ns limit over the whole run it came out 0.27 ns high (doc/failures.rst). A 2 GHz sine on a dummy
* node holds the step near 0.05 ns from 1 ns before CLK rise until the read window has closed, which it
* reads through controlled sources that draw no current; the step limit is 0.5 ns elsewhere
vcapon capon 0 pwl(0 0 7n 0 8n 1 11n 1 12n 0)
bcapwin capraw 0 v = max(v(capon), v(rwin) / v(vddp))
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
.ic v(xone.xcell14.q)=0 v(xone.xcell14.qb)={vdd} v(xone.xcell15.q)={vdd} v(xone.xcell15.qb)=0
.ic v(xzero.xcell0.q)={vdd} v(xzero.xcell0.qb)=0 v(xzero.xcell1.q)={vdd} v(xzero.xcell1.qb)=0
.ic v(xzero.xcell2.q)={vdd} v(xzero.xcell2.qb)=0 v(xzero.xcell3.q)={vdd} v(xzero.xcell3.qb)=0
.ic v(xzero.xcell4.q)={vdd} v(xzero.xcell4.qb)=0 v(xzero.xcell5.q)={vdd} v(xzero.xcell5.qb)=0
.ic v(xzero.xcell6.q)={vdd} v(xzero.xcell6.qb)=0 v(xzero.xcell7.q)={vdd} v(xzero.xcell7.qb)=0
.ic v(xzero.xcell8.q)={vdd} v(xzero.xcell8.qb)=0 v(xzero.xcell9.q)={vdd} v(xzero.xcell9.qb)=0
.ic v(xzero.xcell10.q)={vdd} v(xzero.xcell10.qb)=0 v(xzero.xcell11.q)={vdd} v(xzero.xcell11.qb)=0
.ic v(xzero.xcell12.q)={vdd} v(xzero.xcell12.qb)=0 v(xzero.xcell13.q)={vdd} v(xzero.xcell13.qb)=0
.ic v(xzero.xcell14.q)={vdd} v(xzero.xcell14.qb)=0 v(xzero.xcell15.q)=0 v(xzero.xcell15.qb)={vdd}

.control
* 0.5 ns step limit outside the capped window: at 1 ns sample 16 at ss_cold stopped with 'Timestep too
* small' at 38.2 ns on the installed ngspice (doc/failures.rst)
* KLU: the figures of Sparse to rounding, in less CPU (doc/failures.rst, Cost of the long runs)
option klu
tran 0.5n 40n uic
let half = v(vddp)[0] / 2
meas tran windowend when v(rwin)=half fall=1
meas tran flipzero when v(soutzero)=half fall=1
let slack = 1e9 * (windowend - flipzero)
echo "read_slack_ns = $&slack"

* both sense outputs just before CLK fall, and the RBL held up by the '1' read
meas tran soutone_end find v(soutone) at=27.5n
meas tran soutzero_end find v(soutzero) at=27.5n
meas tran doutzero find v(dout) at=27.5n
meas tran rblone_min min v(rblone) from=8n to=27.5n
let errors = (soutone_end lt half) + (soutzero_end gt half) + (doutzero gt half)
let rblmv = 1000 * rblone_min
echo "rbl_one_min_mv = $&rblmv"
echo "read_errors = $&errors"
.endc
.end
