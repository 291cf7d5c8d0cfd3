column_rw: the extracted column writes 0 and 1 into cell 15, the farthest from the driver, and reads both back at 25 MHz
* Cells 0 to 14 start at 1 (.ic), as cell 15 does. Cycle k starts with CLK rise at t0 + k tck.
* k=0 write 0 into cell 15; k=1 read cell 15 (0); k=2 read cell 0 (1);
* k=3..17 write 0 into cells 0 to 14; k=18 write 1 into cell 15; k=19 read cell 15 (1); k=20 read cell 0 (0).
* Control timing after CLK rise, from an earlier rowdec run at tt, before the row decoder's RC stage (WWL
* 6.30 ns; it is now 8.8 ns, so the write here is the harder one): rst (CLK
* inverted) low for the CLK high phase; read: RWL and rwin from t_rd on for t_rdw; write: wsel and bsel
* for the CLK high phase from t_sel, WWL from t_wl for t_wlw, wpulse from t_wpu to t_wpf, din at t_din.
.param tck=40n t0=10n tedge=150p
.param t_rd=1.11n t_rdw=3.63n t_sel=0.40n t_wl=1.76n t_wlw=6.30n t_wpu=1.52n t_wpf=8.40n t_din=0.22n

vvddm vddm 0 {vdd}
vvddp vddp 0 {vdd}

* VBIAS: the regulator's output impedance and its 15 pF reservoir
vvb vbsrc 0 0.3
rvb vbsrc vbias 1k
cvb vbias 0 15p

xdut bl blb rbl vgnd rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vbias bsel wsel wpulse din rwin rst sout vddm vddp 0 column

* sout load: the readout's AOI input, 0.6u NMOS and 1.2u PMOS gates
xln0 0 sout 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlp0 vddp sout vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* control inputs, each through 1 kOhm, 150 ps edges
vrst rsts 0 pulse({vdd} 0 {t0+50p} {tedge} {tedge} {tck/2-tedge} {tck})
rrst rsts rst 1k
vwsel wsels 0 pwl(0 0 {t0+t_sel} 0 {t0+t_sel+tedge} {vdd} {t0+tck/2+t_sel} {vdd} {t0+tck/2+t_sel+tedge} 0 {t0+3*tck+t_sel} 0 {t0+3*tck+t_sel+tedge} {vdd} {t0+3*tck+tck/2+t_sel} {vdd} {t0+3*tck+tck/2+t_sel+tedge} 0 {t0+4*tck+t_sel} 0 {t0+4*tck+t_sel+tedge} {vdd} {t0+4*tck+tck/2+t_sel} {vdd} {t0+4*tck+tck/2+t_sel+tedge} 0 {t0+5*tck+t_sel} 0 {t0+5*tck+t_sel+tedge} {vdd} {t0+5*tck+tck/2+t_sel} {vdd} {t0+5*tck+tck/2+t_sel+tedge} 0 {t0+6*tck+t_sel} 0 {t0+6*tck+t_sel+tedge} {vdd} {t0+6*tck+tck/2+t_sel} {vdd} {t0+6*tck+tck/2+t_sel+tedge} 0 {t0+7*tck+t_sel} 0 {t0+7*tck+t_sel+tedge} {vdd} {t0+7*tck+tck/2+t_sel} {vdd} {t0+7*tck+tck/2+t_sel+tedge} 0 {t0+8*tck+t_sel} 0 {t0+8*tck+t_sel+tedge} {vdd} {t0+8*tck+tck/2+t_sel} {vdd} {t0+8*tck+tck/2+t_sel+tedge} 0 {t0+9*tck+t_sel} 0 {t0+9*tck+t_sel+tedge} {vdd} {t0+9*tck+tck/2+t_sel} {vdd} {t0+9*tck+tck/2+t_sel+tedge} 0 {t0+10*tck+t_sel} 0 {t0+10*tck+t_sel+tedge} {vdd} {t0+10*tck+tck/2+t_sel} {vdd} {t0+10*tck+tck/2+t_sel+tedge} 0 {t0+11*tck+t_sel} 0 {t0+11*tck+t_sel+tedge} {vdd} {t0+11*tck+tck/2+t_sel} {vdd} {t0+11*tck+tck/2+t_sel+tedge} 0 {t0+12*tck+t_sel} 0 {t0+12*tck+t_sel+tedge} {vdd} {t0+12*tck+tck/2+t_sel} {vdd} {t0+12*tck+tck/2+t_sel+tedge} 0 {t0+13*tck+t_sel} 0 {t0+13*tck+t_sel+tedge} {vdd} {t0+13*tck+tck/2+t_sel} {vdd} {t0+13*tck+tck/2+t_sel+tedge} 0 {t0+14*tck+t_sel} 0 {t0+14*tck+t_sel+tedge} {vdd} {t0+14*tck+tck/2+t_sel} {vdd} {t0+14*tck+tck/2+t_sel+tedge} 0 {t0+15*tck+t_sel} 0 {t0+15*tck+t_sel+tedge} {vdd} {t0+15*tck+tck/2+t_sel} {vdd} {t0+15*tck+tck/2+t_sel+tedge} 0 {t0+16*tck+t_sel} 0 {t0+16*tck+t_sel+tedge} {vdd} {t0+16*tck+tck/2+t_sel} {vdd} {t0+16*tck+tck/2+t_sel+tedge} 0 {t0+17*tck+t_sel} 0 {t0+17*tck+t_sel+tedge} {vdd} {t0+17*tck+tck/2+t_sel} {vdd} {t0+17*tck+tck/2+t_sel+tedge} 0 {t0+18*tck+t_sel} 0 {t0+18*tck+t_sel+tedge} {vdd} {t0+18*tck+tck/2+t_sel} {vdd} {t0+18*tck+tck/2+t_sel+tedge} 0)
rwsel wsels wsel 1k
vbsel bsels 0 pwl(0 0 {t0+t_sel} 0 {t0+t_sel+tedge} {vdd} {t0+tck/2+t_sel} {vdd} {t0+tck/2+t_sel+tedge} 0 {t0+3*tck+t_sel} 0 {t0+3*tck+t_sel+tedge} {vdd} {t0+3*tck+tck/2+t_sel} {vdd} {t0+3*tck+tck/2+t_sel+tedge} 0 {t0+4*tck+t_sel} 0 {t0+4*tck+t_sel+tedge} {vdd} {t0+4*tck+tck/2+t_sel} {vdd} {t0+4*tck+tck/2+t_sel+tedge} 0 {t0+5*tck+t_sel} 0 {t0+5*tck+t_sel+tedge} {vdd} {t0+5*tck+tck/2+t_sel} {vdd} {t0+5*tck+tck/2+t_sel+tedge} 0 {t0+6*tck+t_sel} 0 {t0+6*tck+t_sel+tedge} {vdd} {t0+6*tck+tck/2+t_sel} {vdd} {t0+6*tck+tck/2+t_sel+tedge} 0 {t0+7*tck+t_sel} 0 {t0+7*tck+t_sel+tedge} {vdd} {t0+7*tck+tck/2+t_sel} {vdd} {t0+7*tck+tck/2+t_sel+tedge} 0 {t0+8*tck+t_sel} 0 {t0+8*tck+t_sel+tedge} {vdd} {t0+8*tck+tck/2+t_sel} {vdd} {t0+8*tck+tck/2+t_sel+tedge} 0 {t0+9*tck+t_sel} 0 {t0+9*tck+t_sel+tedge} {vdd} {t0+9*tck+tck/2+t_sel} {vdd} {t0+9*tck+tck/2+t_sel+tedge} 0 {t0+10*tck+t_sel} 0 {t0+10*tck+t_sel+tedge} {vdd} {t0+10*tck+tck/2+t_sel} {vdd} {t0+10*tck+tck/2+t_sel+tedge} 0 {t0+11*tck+t_sel} 0 {t0+11*tck+t_sel+tedge} {vdd} {t0+11*tck+tck/2+t_sel} {vdd} {t0+11*tck+tck/2+t_sel+tedge} 0 {t0+12*tck+t_sel} 0 {t0+12*tck+t_sel+tedge} {vdd} {t0+12*tck+tck/2+t_sel} {vdd} {t0+12*tck+tck/2+t_sel+tedge} 0 {t0+13*tck+t_sel} 0 {t0+13*tck+t_sel+tedge} {vdd} {t0+13*tck+tck/2+t_sel} {vdd} {t0+13*tck+tck/2+t_sel+tedge} 0 {t0+14*tck+t_sel} 0 {t0+14*tck+t_sel+tedge} {vdd} {t0+14*tck+tck/2+t_sel} {vdd} {t0+14*tck+tck/2+t_sel+tedge} 0 {t0+15*tck+t_sel} 0 {t0+15*tck+t_sel+tedge} {vdd} {t0+15*tck+tck/2+t_sel} {vdd} {t0+15*tck+tck/2+t_sel+tedge} 0 {t0+16*tck+t_sel} 0 {t0+16*tck+t_sel+tedge} {vdd} {t0+16*tck+tck/2+t_sel} {vdd} {t0+16*tck+tck/2+t_sel+tedge} 0 {t0+17*tck+t_sel} 0 {t0+17*tck+t_sel+tedge} {vdd} {t0+17*tck+tck/2+t_sel} {vdd} {t0+17*tck+tck/2+t_sel+tedge} 0 {t0+18*tck+t_sel} 0 {t0+18*tck+t_sel+tedge} {vdd} {t0+18*tck+tck/2+t_sel} {vdd} {t0+18*tck+tck/2+t_sel+tedge} 0)
rbsel bsels bsel 1k
vwp wps 0 pwl(0 0 {t0+t_wpu} 0 {t0+t_wpu+tedge} {vdd} {t0+t_wpf} {vdd} {t0+t_wpf+tedge} 0 {t0+3*tck+t_wpu} 0 {t0+3*tck+t_wpu+tedge} {vdd} {t0+3*tck+t_wpf} {vdd} {t0+3*tck+t_wpf+tedge} 0 {t0+4*tck+t_wpu} 0 {t0+4*tck+t_wpu+tedge} {vdd} {t0+4*tck+t_wpf} {vdd} {t0+4*tck+t_wpf+tedge} 0 {t0+5*tck+t_wpu} 0 {t0+5*tck+t_wpu+tedge} {vdd} {t0+5*tck+t_wpf} {vdd} {t0+5*tck+t_wpf+tedge} 0 {t0+6*tck+t_wpu} 0 {t0+6*tck+t_wpu+tedge} {vdd} {t0+6*tck+t_wpf} {vdd} {t0+6*tck+t_wpf+tedge} 0 {t0+7*tck+t_wpu} 0 {t0+7*tck+t_wpu+tedge} {vdd} {t0+7*tck+t_wpf} {vdd} {t0+7*tck+t_wpf+tedge} 0 {t0+8*tck+t_wpu} 0 {t0+8*tck+t_wpu+tedge} {vdd} {t0+8*tck+t_wpf} {vdd} {t0+8*tck+t_wpf+tedge} 0 {t0+9*tck+t_wpu} 0 {t0+9*tck+t_wpu+tedge} {vdd} {t0+9*tck+t_wpf} {vdd} {t0+9*tck+t_wpf+tedge} 0 {t0+10*tck+t_wpu} 0 {t0+10*tck+t_wpu+tedge} {vdd} {t0+10*tck+t_wpf} {vdd} {t0+10*tck+t_wpf+tedge} 0 {t0+11*tck+t_wpu} 0 {t0+11*tck+t_wpu+tedge} {vdd} {t0+11*tck+t_wpf} {vdd} {t0+11*tck+t_wpf+tedge} 0 {t0+12*tck+t_wpu} 0 {t0+12*tck+t_wpu+tedge} {vdd} {t0+12*tck+t_wpf} {vdd} {t0+12*tck+t_wpf+tedge} 0 {t0+13*tck+t_wpu} 0 {t0+13*tck+t_wpu+tedge} {vdd} {t0+13*tck+t_wpf} {vdd} {t0+13*tck+t_wpf+tedge} 0 {t0+14*tck+t_wpu} 0 {t0+14*tck+t_wpu+tedge} {vdd} {t0+14*tck+t_wpf} {vdd} {t0+14*tck+t_wpf+tedge} 0 {t0+15*tck+t_wpu} 0 {t0+15*tck+t_wpu+tedge} {vdd} {t0+15*tck+t_wpf} {vdd} {t0+15*tck+t_wpf+tedge} 0 {t0+16*tck+t_wpu} 0 {t0+16*tck+t_wpu+tedge} {vdd} {t0+16*tck+t_wpf} {vdd} {t0+16*tck+t_wpf+tedge} 0 {t0+17*tck+t_wpu} 0 {t0+17*tck+t_wpu+tedge} {vdd} {t0+17*tck+t_wpf} {vdd} {t0+17*tck+t_wpf+tedge} 0 {t0+18*tck+t_wpu} 0 {t0+18*tck+t_wpu+tedge} {vdd} {t0+18*tck+t_wpf} {vdd} {t0+18*tck+t_wpf+tedge} 0)
rwp wps wpulse 1k
vdin dins 0 pwl(0 0 {t0+18*tck+t_din} 0 {t0+18*tck+t_din+tedge} {vdd})
rdin dins din 1k
vrwin rwins 0 pwl(0 0 {t0+1*tck+t_rd} 0 {t0+1*tck+t_rd+tedge} {vdd} {t0+1*tck+t_rd+t_rdw} {vdd} {t0+1*tck+t_rd+t_rdw+tedge} 0 {t0+2*tck+t_rd} 0 {t0+2*tck+t_rd+tedge} {vdd} {t0+2*tck+t_rd+t_rdw} {vdd} {t0+2*tck+t_rd+t_rdw+tedge} 0 {t0+19*tck+t_rd} 0 {t0+19*tck+t_rd+tedge} {vdd} {t0+19*tck+t_rd+t_rdw} {vdd} {t0+19*tck+t_rd+t_rdw+tedge} 0 {t0+20*tck+t_rd} 0 {t0+20*tck+t_rd+tedge} {vdd} {t0+20*tck+t_rd+t_rdw} {vdd} {t0+20*tck+t_rd+t_rdw+tedge} 0)
rrwin rwins rwin 1k

* word lines
vwwl0 wwls0 0 pwl(0 0 {t0+3*tck+t_wl} 0 {t0+3*tck+t_wl+tedge} {vdd} {t0+3*tck+t_wl+t_wlw} {vdd} {t0+3*tck+t_wl+t_wlw+tedge} 0)
rwwl0 wwls0 wwl0 1k
vwwl1 wwls1 0 pwl(0 0 {t0+4*tck+t_wl} 0 {t0+4*tck+t_wl+tedge} {vdd} {t0+4*tck+t_wl+t_wlw} {vdd} {t0+4*tck+t_wl+t_wlw+tedge} 0)
rwwl1 wwls1 wwl1 1k
vwwl2 wwls2 0 pwl(0 0 {t0+5*tck+t_wl} 0 {t0+5*tck+t_wl+tedge} {vdd} {t0+5*tck+t_wl+t_wlw} {vdd} {t0+5*tck+t_wl+t_wlw+tedge} 0)
rwwl2 wwls2 wwl2 1k
vwwl3 wwls3 0 pwl(0 0 {t0+6*tck+t_wl} 0 {t0+6*tck+t_wl+tedge} {vdd} {t0+6*tck+t_wl+t_wlw} {vdd} {t0+6*tck+t_wl+t_wlw+tedge} 0)
rwwl3 wwls3 wwl3 1k
vwwl4 wwls4 0 pwl(0 0 {t0+7*tck+t_wl} 0 {t0+7*tck+t_wl+tedge} {vdd} {t0+7*tck+t_wl+t_wlw} {vdd} {t0+7*tck+t_wl+t_wlw+tedge} 0)
rwwl4 wwls4 wwl4 1k
vwwl5 wwls5 0 pwl(0 0 {t0+8*tck+t_wl} 0 {t0+8*tck+t_wl+tedge} {vdd} {t0+8*tck+t_wl+t_wlw} {vdd} {t0+8*tck+t_wl+t_wlw+tedge} 0)
rwwl5 wwls5 wwl5 1k
vwwl6 wwls6 0 pwl(0 0 {t0+9*tck+t_wl} 0 {t0+9*tck+t_wl+tedge} {vdd} {t0+9*tck+t_wl+t_wlw} {vdd} {t0+9*tck+t_wl+t_wlw+tedge} 0)
rwwl6 wwls6 wwl6 1k
vwwl7 wwls7 0 pwl(0 0 {t0+10*tck+t_wl} 0 {t0+10*tck+t_wl+tedge} {vdd} {t0+10*tck+t_wl+t_wlw} {vdd} {t0+10*tck+t_wl+t_wlw+tedge} 0)
rwwl7 wwls7 wwl7 1k
vwwl8 wwls8 0 pwl(0 0 {t0+11*tck+t_wl} 0 {t0+11*tck+t_wl+tedge} {vdd} {t0+11*tck+t_wl+t_wlw} {vdd} {t0+11*tck+t_wl+t_wlw+tedge} 0)
rwwl8 wwls8 wwl8 1k
vwwl9 wwls9 0 pwl(0 0 {t0+12*tck+t_wl} 0 {t0+12*tck+t_wl+tedge} {vdd} {t0+12*tck+t_wl+t_wlw} {vdd} {t0+12*tck+t_wl+t_wlw+tedge} 0)
rwwl9 wwls9 wwl9 1k
vwwl10 wwls10 0 pwl(0 0 {t0+13*tck+t_wl} 0 {t0+13*tck+t_wl+tedge} {vdd} {t0+13*tck+t_wl+t_wlw} {vdd} {t0+13*tck+t_wl+t_wlw+tedge} 0)
rwwl10 wwls10 wwl10 1k
vwwl11 wwls11 0 pwl(0 0 {t0+14*tck+t_wl} 0 {t0+14*tck+t_wl+tedge} {vdd} {t0+14*tck+t_wl+t_wlw} {vdd} {t0+14*tck+t_wl+t_wlw+tedge} 0)
rwwl11 wwls11 wwl11 1k
vwwl12 wwls12 0 pwl(0 0 {t0+15*tck+t_wl} 0 {t0+15*tck+t_wl+tedge} {vdd} {t0+15*tck+t_wl+t_wlw} {vdd} {t0+15*tck+t_wl+t_wlw+tedge} 0)
rwwl12 wwls12 wwl12 1k
vwwl13 wwls13 0 pwl(0 0 {t0+16*tck+t_wl} 0 {t0+16*tck+t_wl+tedge} {vdd} {t0+16*tck+t_wl+t_wlw} {vdd} {t0+16*tck+t_wl+t_wlw+tedge} 0)
rwwl13 wwls13 wwl13 1k
vwwl14 wwls14 0 pwl(0 0 {t0+17*tck+t_wl} 0 {t0+17*tck+t_wl+tedge} {vdd} {t0+17*tck+t_wl+t_wlw} {vdd} {t0+17*tck+t_wl+t_wlw+tedge} 0)
rwwl14 wwls14 wwl14 1k
vwwl15 wwls15 0 pwl(0 0 {t0+t_wl} 0 {t0+t_wl+tedge} {vdd} {t0+t_wl+t_wlw} {vdd} {t0+t_wl+t_wlw+tedge} 0 {t0+18*tck+t_wl} 0 {t0+18*tck+t_wl+tedge} {vdd} {t0+18*tck+t_wl+t_wlw} {vdd} {t0+18*tck+t_wl+t_wlw+tedge} 0)
rwwl15 wwls15 wwl15 1k
vrwl0 rwls0 0 pwl(0 0 {t0+2*tck+t_rd} 0 {t0+2*tck+t_rd+tedge} {vdd} {t0+2*tck+t_rd+t_rdw} {vdd} {t0+2*tck+t_rd+t_rdw+tedge} 0 {t0+20*tck+t_rd} 0 {t0+20*tck+t_rd+tedge} {vdd} {t0+20*tck+t_rd+t_rdw} {vdd} {t0+20*tck+t_rd+t_rdw+tedge} 0)
rrwl0 rwls0 rwl0 1k
rrwl1 rwl1 0 1k
rrwl2 rwl2 0 1k
rrwl3 rwl3 0 1k
rrwl4 rwl4 0 1k
rrwl5 rwl5 0 1k
rrwl6 rwl6 0 1k
rrwl7 rwl7 0 1k
rrwl8 rwl8 0 1k
rrwl9 rwl9 0 1k
rrwl10 rwl10 0 1k
rrwl11 rwl11 0 1k
rrwl12 rwl12 0 1k
rrwl13 rwl13 0 1k
rrwl14 rwl14 0 1k
vrwl15 rwls15 0 pwl(0 0 {t0+1*tck+t_rd} 0 {t0+1*tck+t_rd+tedge} {vdd} {t0+1*tck+t_rd+t_rdw} {vdd} {t0+1*tck+t_rd+t_rdw+tedge} 0 {t0+19*tck+t_rd} 0 {t0+19*tck+t_rd+tedge} {vdd} {t0+19*tck+t_rd+t_rdw} {vdd} {t0+19*tck+t_rd+t_rdw+tedge} 0)
rrwl15 rwls15 rwl15 1k

* stored data at the start: every cell holds 1
.ic v(xdut.xcell0.q)={vdd} v(xdut.xcell0.qb)=0 v(xdut.xcell1.q)={vdd} v(xdut.xcell1.qb)=0 v(xdut.xcell2.q)={vdd} v(xdut.xcell2.qb)=0 v(xdut.xcell3.q)={vdd} v(xdut.xcell3.qb)=0 v(xdut.xcell4.q)={vdd} v(xdut.xcell4.qb)=0 v(xdut.xcell5.q)={vdd} v(xdut.xcell5.qb)=0 v(xdut.xcell6.q)={vdd} v(xdut.xcell6.qb)=0 v(xdut.xcell7.q)={vdd} v(xdut.xcell7.qb)=0
.ic v(xdut.xcell8.q)={vdd} v(xdut.xcell8.qb)=0 v(xdut.xcell9.q)={vdd} v(xdut.xcell9.qb)=0 v(xdut.xcell10.q)={vdd} v(xdut.xcell10.qb)=0 v(xdut.xcell11.q)={vdd} v(xdut.xcell11.qb)=0 v(xdut.xcell12.q)={vdd} v(xdut.xcell12.qb)=0 v(xdut.xcell13.q)={vdd} v(xdut.xcell13.qb)=0 v(xdut.xcell14.q)={vdd} v(xdut.xcell14.qb)=0 v(xdut.xcell15.q)={vdd} v(xdut.xcell15.qb)=0

.control
save v(sout) v(vddp) v(rbl) v(bl) v(blb)
tran 0.1n 830n
let vh = 0.5 * v(vddp)[0]
* sout 15 ns after each read's CLK rise; -1 stays where a measure fails, and counts as an error
let errors = 0
let v_read15_0 = -1
meas tran v_read15_0 find v(sout) at=65n
let errors = errors + (v_read15_0 lt 0) + (v_read15_0 gt vh)
let v_read0_1 = -1
meas tran v_read0_1 find v(sout) at=105n
let errors = errors + (v_read0_1 lt vh)
let v_read15_1 = -1
meas tran v_read15_1 find v(sout) at=785n
let errors = errors + (v_read15_1 lt vh)
let v_read0_0 = -1
meas tran v_read0_0 find v(sout) at=825n
let errors = errors + (v_read0_0 lt 0) + (v_read0_0 gt vh)
echo "errors = $&errors"
.endc
.end
