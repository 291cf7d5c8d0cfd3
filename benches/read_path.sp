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

* row decoder, row 15 selected, a read cycle; CLK rises at 8 ns, high 20 ns
vclk clks 0 pwl(0 0 8n 0 8.15n {vddp_v} 28n {vddp_v} 28.15n 0)
rclk clks clk 1k
rret zero ret 1k
rrd one rd 1k
rwr zero wr 1k
ra1 one a1 1k
ra2 one a2 1k
ra3 one a3 1k
ra4 one a4 1k
xrowdec clk a1 a2 a3 a4 rd wr ret
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwin wpulse retd vddp 0 row_decoder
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
tran 0.25n 40n uic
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
