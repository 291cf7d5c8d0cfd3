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
* straight to gmin stepping: a plain Newton start never converges on this bench
option noopiter

* corner temperature and supply, read before anything moves them: the
* temperature from the deck's .temp, the supply from its source
set tcorner = $temp
let cornervdd = @vsupply[dc]
set vcorner = "$&cornervdd"

* Trim at 27 C, 1.2 V: the code nearest 300 mV, a tie to the lower code. VBIAS
* rises with the code, so code 3 and the 8.5% tap step give a first guess, and
* the trim walks from it toward 300 mV until two neighbouring codes hold 300 mV
* or an end code is reached; codes further off cannot be nearer
option temp=27
alter vsupply dc=1.2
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
if higherror < lowerror
  set bestcode = $highcode
end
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
