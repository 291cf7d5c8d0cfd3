VGND regulator loop gain, start-up and write step
.include circuit/vgnd_bias.spice
.include benches/vbias_load.spice

* supplies, with the loads on their own source so that the generator current reads alone
* The generator is on VDDM (vdd); its mode input act comes from the sequencer on VDDP, vddp_v,
* which follows vdd unless a crossing corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
vret vddret 0 {vdd}
vact vddact 0 {vdd}
vload vddload 0 {vdd}
vramp vddramp 0 pwl(0 0 1u {vdd})

* retention, loop opened at the OTA sense input, trim code 3
* (untrimmed, so VBIAS is low at ff_hot, where the load leaks most)
iref1 vddret iref1 200n
vt0 trim0h 0 {vdd}
rt10 trim0h trim0 1k
vt1 trim1h 0 {vdd}
rt11 trim1h trim1 1k
rt12 trim2h trim2 1k
vt2 trim2h 0 0
rmode1 act1 0 1k
xret iref1 trim0 trim1 trim2 act1 vbias1 sense1 vddret 0 vgnd_bias_core
vprobe1 sense1 vbias1 dc 0 ac 1
xload1 vbias1 vddload 0 vbias_load

* retention with the budget load, loop opened the same way
vbudget vddbudget 0 {vdd}
iref4 vddbudget iref4 200n
xbudget iref4 trim0 trim1 trim2 act1 vbias4 sense4 vddbudget 0 vgnd_bias_core
vprobe4 sense4 vbias4 dc 0 ac 1
xload4 vbias4 vddbudget 0 vbias_load_budget

* active, idle
iref2 vddact iref2 200n
vmode2 mode2 0 {vddp_v}
rmode2 mode2 act2 1k
xact iref2 trim0 trim1 trim2 act2 vbias2 sense2 vddact 0 vgnd_bias_core
vprobe2 sense2 vbias2 dc 0 ac 1
xload2 vbias2 vddload 0 vbias_load

* power-up in retention, active at 30 us, one write at 50 us draws 8 grounded VGND lines,
* back to retention at 55 us
iref3 vddramp iref3 200n
vmode3 mode3 0 pwl(0 0 30u 0 30.00015u {vddp_v} 55u {vddp_v} 55.00015u 0)
rmode3 mode3 act3 1k
xramp iref3 trim0 trim1 trim2 act3 vbias3 vddramp 0 vgnd_bias
xload3 vbias3 vddramp 0 vbias_load
vwrite write 0 pwl(0 0 50u 0 50.00015u {vdd} 50.0101u {vdd} 50.01025u 0)
rwrite write writeg 1k
vground ground 0 pwl(0 {vdd} 49.99u {vdd} 49.99015u 0)
rground ground groundg 1k
xswitch1 vbias3 writeg column 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ column switch to VBIAS
xswitch2 column groundg 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ column switch to VSS
xcolumns column 0 cparasitic c=1000f $ 8 VGND lines at 125 fF: 90 fF extracted wire, 35 fF of junctions; 300 fC at 300 mV

.control
ac dec 40 0.1 1g
let tret = -v(vbias1)/v(sense1)
let tact = -v(vbias2)/v(sense2)
let tbud = -v(vbias4)/v(sense4)
let magbud = db(tbud)
let phbud = 180/pi*cph(tbud)
meas ac fu_bud when magbud=0 fall=1
meas ac ph_bud find phbud at=fu_bud
let magret = db(tret)
let magact = db(tact)
let phret = 180/pi*cph(tret)
let phact = 180/pi*cph(tact)
meas ac fu_ret when magret=0 fall=1
meas ac fu_act when magact=0 fall=1
meas ac ph_ret find phret at=fu_ret
meas ac ph_act find phact at=fu_act
meas ac gain_ret_db find magret at=1
meas ac gain_act_db find magact at=1
let pm_est = 180 + ph_ret
let pm_bud = 180 + ph_bud
let pm_ret = min(pm_est, pm_bud)
let pm_act = 180 + ph_act
echo "pm_ret_deg = $&pm_ret"
echo "pm_act_deg = $&pm_act"
echo "pm_ret_estimate_deg = $&pm_est"
echo "pm_ret_budget_deg = $&pm_bud"
let fuk_ret = fu_ret/1e3
let fuk_act = fu_act/1e3
echo "fu_ret_khz = $&fuk_ret"
echo "fu_act_khz = $&fuk_act"
echo "loop_ret_db = $&gain_ret_db"
echo "loop_act_db = $&gain_act_db"

tran 5n 70u uic
meas tran vbias_ret find v(vbias3) at=29u
meas tran vbias_act find v(vbias3) at=49.9u
meas tran tap_ret find v(xramp.xcore.tap) at=29u
let startup_error = abs(v(vbias3) - vbias_ret)
meas tran t_start when startup_error=5m cross=last from=0 to=29u
meas tran vbias_min min v(vbias3) from=50u to=51u
let write_error = abs(v(vbias3) - vbias_act)
let dip = (vbias_act - vbias_min)*1e3
let settle = 0
let settle5 = 0
if dip > 1
  meas tran t_settle when write_error=1m cross=last from=50u to=55u
  let settle = (t_settle - 50.00015u)*1e9
end
if dip > 5
  meas tran t_settle5 when write_error=5m cross=last from=50u to=55u
  let settle5 = (t_settle5 - 50.00015u)*1e9
end
meas tran ibias avg i(vret) from=40u to=70u
meas tran iload avg i(vload) from=40u to=70u
meas tran vbias_end find v(vbias3) at=69.9u
meas tran vbias_entry_min min v(vbias3) from=55u to=70u
let entry_error = abs(v(vbias3) - vbias_end)
meas tran t_entry when entry_error=1m cross=last from=55u to=69.9u
let entry_dip = (vbias_end - vbias_entry_min)*1e3
let entry_settle = (t_entry - 55.00015u)*1e9
let startup = t_start*1e6
let vdiff = (vbias_act - vbias_ret)*1e3
let iret = -ibias*1e6
let ileak = -iload*1e6/2
let vbmv = vbias_ret*1e3
echo "startup_us = $&startup"
echo "vbias_ret_mv = $&vbmv"
echo "act_shift_mv = $&vdiff"
echo "write_dip_mv = $&dip"
echo "write_settle_ns = $&settle"
echo "write_settle5_ns = $&settle5"
echo "generator_ua = $&iret"
echo "array_load_ua = $&ileak"
echo "entry_dip_mv = $&entry_dip"
echo "entry_settle_ns = $&entry_settle"
.endc
.end
