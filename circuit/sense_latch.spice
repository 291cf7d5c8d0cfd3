* single-ended RBL sense latch, reset to sout = 1
.subckt sense_latch rbl rwin rst sout vddp vss

* window inverter
XMPW rwinb rwin vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic, 2:1 for mobility
XMNW rwinb rwin vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* RBL input, enabled only during rwin; RBL sees a gate only
XMPE sensetop rwinb vddp vddp sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ enable, wide so the input PMOS sets the trip
XMPS latchb rbl sensetop vddp sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats XMNL2 once RBL is 0.5 V down

* reset while rst is high
XMNR latchb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ resets latchb within a few 100 ps

* latch
XMPL1 latch latchb vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic, 2:1 for mobility
XMNL1 latch latchb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pulls latch low fast once flipped
XMPL2 latchb latch vddp vddp sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds latchb high after the flip
XMNL2 latchb latch vss vss sg13_lv_nmos w=0.15u l=1.0u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long keeper of the reset state, loses to the input

* output buffer into the readout mux
XMPO sout latchb vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the mux gates and wire, about 5 fF
XMNO sout latchb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1 with XMPO

* inner wiring: at least the capacitance-only extraction of the drawn column's latch
xwirelatchb latchb vss cparasitic c=11f $ extracted 10.4 fF
xwirelatch latch vss cparasitic c=7f $ extracted 6.5 fF
xwirerwinb rwinb vss cparasitic c=7f $ extracted 6.9 fF
.ends sense_latch
