Half-select margins and write margin of the cell

.include benches/vbias_load.spice

* Two stages: 0 is the generator and its load (trim, bias levels), 1 the cells,
* which take the bias only as bench levels. A reset moves from 0 to 1; a line
* that an .if leaves out still takes its mismatch draw, so each device keeps it
.param stage = 0

* supplies; the trim moves them to 1.2 V and back
* VDDM follows vdd, the corner's supply; VDDP is vddp_v, which follows vdd unless a crossing
* corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
vsupply vddm 0 {vdd}
vperiph vddp 0 {vddp_v}

.if (stage == 0)

* bias generator, trimmed in retention in this run, then active as in a write
iref vddm iref 200n
vcode code 0 0
btrim0 trimh0 0 v = v(vddm) * (v(code) + 0.25 - 2 * floor((v(code) + 0.25) / 2))
btrim1 trimh1 0 v = v(vddm) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
btrim2 trimh2 0 v = v(vddm) * floor((v(code) + 0.25) / 4)
rtrim0 trimh0 trim0 1k
rtrim1 trimh1 trim1 1k
rtrim2 trimh2 trim2 1k
vact actlevel 0 0
ract actlevel act 1k
xbias iref trim0 trim1 trim2 act vbias vddm 0 vgnd_bias
xload vbias vddm 0 vbias_load

.else

* bench levels for the bias extremes, set after the trim
vhigh biashigh 0 0.3
vlow biaslow 0 0.3

* control levels through 1 kOhm, from VDDP: WWL from the row decoder, wsel, wpulse, din and bsel
* from the sequencer and the row decoder
vhigh_logic logic1 0 {vddp_v}
rwwlon logic1 wwlon 1k
rsel logic1 selon 1k
rzero zero 0 1k

* row half-select: WWL high, VGND at VSS, BL and BLB held at VDDM
xprerow blrow blbrow rblrow zero zero zero zero vddm 0 precharge_write
xswrow vgndrow biaslow zero vddm 0 vgnd_switch
xrow blrow blbrow rblrow wwlon zero vgndrow vddm 0 bitcell

* column half-select: WWL low, VGND at the high bias, BL (din=0) or BLB (din=1) dipped
xprebl blcol0 blbcol0 rblcol0 selon selon zero zero vddm 0 precharge_write
xswbl vgndcol0 biashigh selon vddm 0 vgnd_switch
xcolbl blcol0 blbcol0 rblcol0 zero zero vgndcol0 vddm 0 bitcell
xpreblb blcol1 blbcol1 rblcol1 selon selon selon zero vddm 0 precharge_write
xswblb vgndcol1 biashigh selon vddm 0 vgnd_switch
xcolblb blcol1 blbcol1 rblcol1 zero zero vgndcol1 vddm 0 bitcell

* write trip: WWL high, VGND at the low bias, one bit line ramped down slowly
vsweep sweep 0 pwl(0 {vdd} 2n {vdd} 1602n 0.3)
xswwr vgndwr biaslow selon vddm 0 vgnd_switch
xwrone vddm sweep rblwr1 wwlon zero vgndwr vddm 0 bitcell
xwrzero sweep vddm rblwr0 wwlon zero vgndwr vddm 0 bitcell
vrblwr1 rblwr1 0 {vdd}
vrblwr0 rblwr0 0 {vdd}
.ic v(xwrone.q)=0 v(xwrone.qb)=1 v(xwrzero.q)=1 v(xwrzero.qb)=0

* butterfly probes: each storage node opens onto vforce when its resistor is shorted
vforce force 0 0
rqrow force xrow.q 1e15
rqbrow force xrow.qb 1e15
rqbl force xcolbl.q 1e15
rqbbl force xcolbl.qb 1e15
rqblb force xcolblb.q 1e15
rqbblb force xcolblb.qb 1e15
.endif

.control
* straight to gmin stepping: a plain Newton start never converges on this bench
option noopiter

* corner temperature and supplies, read before anything moves them: the
* temperature from the deck's .temp, the supplies from their sources
set tcorner = $temp
let cornervdd = @vsupply[dc]
let cornervddp = @vperiph[dc]
set vcorner = "$&cornervdd"
set vpcorner = "$&cornervddp"

* Trim at 27 C, 1.2 V: the code nearest 300 mV, a tie to the lower code. VBIAS
* rises with the code, so code 3 and the 8.5% tap step give a first guess, and
* the trim walks from it toward 300 mV until two neighbouring codes hold 300 mV
* or an end code is reached; codes further off cannot be nearer
option temp=27
alter vsupply dc=1.2
alter vperiph dc=1.2
alter vcode dc = 3
op
let vnow = v(vbias)
let guess = floor(3.5 + ln(0.3 / vnow) / ln(1.085))
let guess = max(0, min(7, guess))
set startcode = "$&guess"
if $startcode ne 3
  alter vcode dc = $startcode
  op
  let vnow = v(vbias)
end
set lowcode = $startcode
set highcode = $startcode
set lowvolt = "$&vnow"
set highvolt = "$&vnow"
while $lowcode > 0 and $lowvolt > 0.3
  let next = $lowcode - 1
  set highcode = $lowcode
  set highvolt = $lowvolt
  set lowcode = "$&next"
  alter vcode dc = $lowcode
  op
  let vnow = v(vbias)
  set lowvolt = "$&vnow"
end
while $highcode < 7 and $highvolt < 0.3
  let next = $highcode + 1
  set lowcode = $highcode
  set lowvolt = $highvolt
  set highcode = "$&next"
  alter vcode dc = $highcode
  op
  let vnow = v(vbias)
  set highvolt = "$&vnow"
end
let lowerror = abs($lowvolt - 0.3)
let higherror = abs($highvolt - 0.3)
set bestcode = $lowcode
set trimvolt = $lowvolt
if higherror < lowerror
  set bestcode = $highcode
  set trimvolt = $highvolt
end
let trimmv = 1000 * $trimvolt
echo "trim_code = $bestcode"
echo "vbias_27c_mv = $&trimmv"

* back to the corner with the chosen code, active mode
alter vcode dc = $bestcode
option temp=$tcorner
alter vsupply dc=$vcorner
alter vperiph dc=$vpcorner
alter vact dc=$vpcorner
op

* Extremes at this temperature: trim quantisation (half of an 8.5% step) scaled by
* this sample's own drift and supply change. The high side adds 25 mV, the VBIAS rise
* from the written cells' crowbar charge during WWL (up to about 23 mV at ff_hot on
* 13.5 pF with the first wire loads; with the extracted loads the power run gives 0.7 mV
* at ss_cold and 0.02 mV at ff_hot above VBIAS at CLK rise, since the VGND lines' charge
* pulls VBIAS down first). The static write margin takes the low side without ripple;
* the write_time bench takes it with 40 mV of ripple, the write's VBIAS dip
let vbiascorner = v(vbias)
let drift = vbiascorner / $trimvolt
let biashigh = max(vbiascorner, 0.31275 * drift) + 0.025
let biaslow = min(vbiascorner, 0.28725 * drift)
set biashigh = "$&biashigh"
set biaslow = "$&biaslow"
let vbiasmv = 1000 * vbiascorner
let highmv = 1000 * biashigh
let lowmv = 1000 * biaslow
echo "vbias_mv = $&vbiasmv"
echo "vbias_high_mv = $&highmv"
echo "vbias_low_mv = $&lowmv"

* stage 1, the cells at the corner with the bias levels
alterparam stage = 1
reset
option noopiter
option temp=$tcorner
alter vsupply dc=$vcorner
alter vperiph dc=$vpcorner
alter vhigh dc = $biashigh
alter vlow dc = $biaslow

* Write trips: a ramp from VDDM to 0.3 V in 1.6 us, from the old state. The
* cell lags a faster ramp: at ss_cold its trip reads 897 mV over 0.1 us and
* 1040, 1052 and 1061 mV over 1.6, 3.2 and 6.4 us, so this one reads low.
* A DC sweep can start from the metastable point, so it is not used here.
* The run stops once both cells sit past their crossings, high node above
* 75% of VDDM and low node below 40% (WAX holds a flipped cell near 85% and
* 26% at tt); a cell that never flips runs the whole ramp and fails its measure
let qhigh = 0.75 * $vcorner
let qlow = 0.4 * $vcorner
stop when v(xwrone.q) gt $&qhigh when v(xwrone.qb) lt $&qlow when v(xwrzero.qb) gt $&qhigh when v(xwrzero.q) lt $&qlow
* 3.2 ns step cap, 1.6 mV of ramp: 0.8 ns agrees within 1.3 mV at ff_hot; a
* step of 9 mV read the trip up to 11.5 mV high
tran 3.2n 1602n
delete all
meas tran tripone find v(sweep) when v(xwrone.q)=v(xwrone.qb) cross=1
meas tran tripzero find v(sweep) when v(xwrzero.q)=v(xwrzero.qb) cross=1

* dip floors produced by the write driver, before the ramp starts
meas tran floorbl find v(blcol0) at=1n
meas tran floorblb find v(blbcol1) at=1n
let floorblmv = 1000 * floorbl
let floorblbmv = 1000 * floorblb
let floormv = min(floorblmv, floorblbmv)
echo "dip_floor_bl_mv = $&floorblmv"
echo "dip_floor_blb_mv = $&floorblbmv"
echo "dip_floor_mv = $&floormv"
let marginone = 1000 * (tripone - floorblb)
let marginzero = 1000 * (tripzero - floorbl)
let writemargin = min(marginone, marginzero)
let tripmv = 1000 * min(tripone, tripzero)
echo "write_trip_mv = $&tripmv"
echo "write_margin_mv = $&writemargin"

* butterfly curves: Q forced, QB read
alter rqrow 1e-3
alter rqbl 1e-3
alter rqblb 1e-3
dc vforce 0 $vcorner 0.01
wrdata row_qb.txt v(xrow.qb)
wrdata colbl_qb.txt v(xcolbl.qb)
wrdata colblb_qb.txt v(xcolblb.qb)

* QB forced, Q read
alter rqrow 1e15
alter rqbl 1e15
alter rqblb 1e15
alter rqbrow 1e-3
alter rqbbl 1e-3
alter rqbblb 1e-3
dc vforce 0 $vcorner 0.01
wrdata row_q.txt v(xrow.q)
wrdata colbl_q.txt v(xcolbl.q)
wrdata colblb_q.txt v(xcolblb.q)
.endc
.end
