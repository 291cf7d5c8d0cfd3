readout_bench: word mux, output register and DOUT driver into a sg13g2_buf_1
.include circuit/readout.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* this block is on VDDP alone; vddp_v follows vdd, the corner's supply (VDDM), unless a
* crossing corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
Vdd vddp 0 {vddp_v}
* word 0 reads 1, then 0 (sout0 falls in the window), then word 1 reads 1; souts move after each window closes
Vs0 s0s 0 pwl(0 {vddp_v} 5.925n {vddp_v} 6.075n 0 9.925n 0 10.075n {vddp_v})
Vs1 s1s 0 pwl(0 {vddp_v} 29.925n {vddp_v} 30.075n 0 35n 0 35.15n {vddp_v})
Vas ass 0 pwl(0 0 19.925n 0 20.075n {vddp_v})
Vrw rws 0 pwl(0 0 0.925n 0 1.075n {vddp_v} 2.925n {vddp_v} 3.075n 0 4.925n 0 5.075n {vddp_v} 8.925n {vddp_v} 9.075n 0 24.925n 0 25.075n {vddp_v} 28.925n {vddp_v} 29.075n 0)
Rs0 s0s sout0 1k
Rs1 s1s sout1 1k
Ras ass asel 1k
Rrw rws rwin 1k
Xdut sout0 sout1 asel rwin dout vddp 0 readout
Xload q dout vddp 0 sg13g2_buf_1
.control
* the run ends half a step off the 10 ps grid: an end on the grid is reached by summed steps that fall
* short of it by rounding, and the sliver step left over does not converge (doc/failures.rst)
tran 10p 41.005n
let vh = v(vddp)[0]/2
meas tran t_fall trig v(rwin) val=$&vh fall=2 targ v(dout) val=$&vh fall=1
meas tran t_rise trig v(rwin) val=$&vh fall=3 targ v(dout) val=$&vh td=24n rise=1
* DOUT holds its old value while the window is open
meas tran open1 max v(dout) from=25.5n to=29n
meas tran open0 min v(dout) from=5.5n to=9n
meas tran hold0 max v(dout) from=9.5n to=24n
meas tran hold1 min v(dout) from=29.5n to=40n
let tf = t_fall*1e9
let tr = t_rise*1e9
let ok = 0
if hold0 < 0.1*vh
  if hold1 > 1.9*vh
    if open1 < 0.1*vh
      if open0 > 1.9*vh
        let ok = 1
      end
    end
  end
end
echo "readout_fall_ns = $&tf"
echo "readout_rise_ns = $&tr"
echo "hold_ok = $&ok"
.endc
.end
