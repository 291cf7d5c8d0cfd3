readout_bench: word mux, output latch and DOUT driver into a sg13g2_buf_1
.include circuit/readout.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd vddp 0 {vdd}
* word 0 reads 0 (sout0 falls in the window), then word 1 reads 1; souts move after each window closes
Vs0 s0s 0 pwl(0 {vdd} 5.925n {vdd} 6.075n 0 9.925n 0 10.075n {vdd})
Vs1 s1s 0 pwl(0 {vdd} 29.925n {vdd} 30.075n 0 35n 0 35.15n {vdd})
Vas ass 0 pwl(0 0 19.925n 0 20.075n {vdd})
Vrw rws 0 pwl(0 0 4.925n 0 5.075n {vdd} 8.925n {vdd} 9.075n 0 24.925n 0 25.075n {vdd} 28.925n {vdd} 29.075n 0)
Rs0 s0s sout0 1k
Rs1 s1s sout1 1k
Ras ass asel 1k
Rrw rws rwin 1k
Xdut sout0 sout1 asel rwin dout vddp 0 readout
Xload q dout vddp 0 sg13g2_buf_1
.control
tran 10p 40n
let vh = v(vddp)[0]/2
meas tran t_fall trig v(sout0) val=$&vh fall=1 targ v(dout) val=$&vh fall=1
meas tran t_rise trig v(rwin) val=$&vh rise=2 targ v(dout) val=$&vh td=24n rise=1
meas tran hold0 max v(dout) from=9.5n to=24n
meas tran hold1 min v(dout) from=29.5n to=40n
let tf = t_fall*1e9
let tr = t_rise*1e9
let ok = 0
if hold0 < 0.1*vh
  if hold1 > 1.9*vh
    let ok = 1
  end
end
echo "readout_ns = $&tf"
echo "readout_rwin_ns = $&tr"
echo "hold_ok = $&ok"
.endc
.end
