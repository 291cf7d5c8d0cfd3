Retention hold SNM of the cell with VGND from the trimmed bias generator

.include benches/vbias_load.spice

* supplies; the trim moves them to 1.2 V and back
vsupply vddm 0 {vdd}

* bias generator in retention, trimmed in this run
iref vddm iref 200n
vcode code 0 0
btrim0 trimh0 0 v = v(vddm) * (v(code) + 0.25 - 2 * floor((v(code) + 0.25) / 2))
btrim1 trimh1 0 v = v(vddm) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
btrim2 trimh2 0 v = v(vddm) * floor((v(code) + 0.25) / 4)
rtrim0 trimh0 trim0 1k
rtrim1 trimh1 trim1 1k
rtrim2 trimh2 trim2 1k
ract act 0 1k
xbias iref trim0 trim1 trim2 act vbias vddm 0 vgnd_bias
xload vbias vddm 0 vbias_load
btemp temperature 0 v=temper

* retention: word lines low, column at the bias, bit lines and RBL precharged
vhigh logichigh 0 {vdd}
rsel logichigh selon 1k
rzero zero 0 1k
xdriver bl blb rbl zero zero zero zero vddm 0 precharge_write
xswitch vgnd vbias selon vddm 0 vgnd_switch
xcell bl blb rbl zero zero vgnd vddm 0 bitcell

* butterfly probes: each storage node opens onto vforce when its resistor is shorted
vforce force 0 0
rforceq force xcell.q 1e15
rforceqb force xcell.qb 1e15

.control
* corner temperature and supply, read before anything moves them
op
let cornertemp = v(temperature)
let cornervdd = v(vddm)
set tcorner = "$&cornertemp"
set vcorner = "$&cornervdd"

* trim at 27 C, 1.2 V: the code nearest 300 mV
option temp=27
alter vsupply dc=1.2
dc vcode 0 7 1
let codeerror = abs(v(vbias) - 0.3)
let best = 0
let index = 1
while index < 8
  if codeerror[index] < codeerror[best]
    let best = index
  end
  let index = index + 1
end
set bestcode = "$&best"
echo "trim_code = $bestcode"

* back to the corner with the chosen code
alter vcode dc = $bestcode
option temp=$tcorner
alter vsupply dc=$vcorner
op
let vbiasmv = 1000 * v(vbias)
echo "vbias_mv = $&vbiasmv"

* butterfly curves: Q forced, QB read, then QB forced, Q read
alter rforceq 1e-3
dc vforce 0 $vcorner 0.01
wrdata hold_qb.txt v(xcell.qb)
alter rforceq 1e15
alter rforceqb 1e-3
dc vforce 0 $vcorner 0.01
wrdata hold_q.txt v(xcell.q)
.endc
.end
