rowdec: sequencer and row decoder, reads, writes and RET mid-write
.include build/sequencer/sequencer.spice
.include circuit/row_decoder.spice

* this block is on VDDP alone; vddp_v follows vdd, the corner's supply (VDDM), unless a
* crossing corner sets it (crossings/crossings.toml)
.param vddp_v = {vdd}
Vdd vddp 0 {vddp_v}
Vds vdds 0 {vddp_v}
* inputs through 1 kOhm, 150 ps edges; CLK rises at 10 + 40k ns, high 20 ns
Vclk clks 0 pulse(0 {vddp_v} 9.925n 150p 150p 19.85n 40n)
Rclk clks clk 1k
Vret rets 0 pwl(0 {vddp_v} 19.925n {vddp_v} 20.075n 0 214.925n 0 215.075n {vddp_v})
Rret rets ret 1k
* address 0, 20, 11, 20, 31, 1 changing at 30, 70, 110, 150, 190 ns
Va0 a0s 0 pwl(0 0 69.925n 0 70.075n {vddp_v} 109.925n {vddp_v} 110.075n 0 149.925n 0 150.075n {vddp_v})
Va1 a1s 0 pwl(0 0 69.925n 0 70.075n {vddp_v} 109.925n {vddp_v} 110.075n 0 149.925n 0 150.075n {vddp_v} 189.925n {vddp_v} 190.075n 0)
Va2 a2s 0 pwl(0 0 29.925n 0 30.075n {vddp_v} 69.925n {vddp_v} 70.075n 0 109.925n 0 110.075n {vddp_v} 189.925n {vddp_v} 190.075n 0)
Va3 a3s 0 pwl(0 0 69.925n 0 70.075n {vddp_v} 109.925n {vddp_v} 110.075n 0 149.925n 0 150.075n {vddp_v} 189.925n {vddp_v} 190.075n 0)
Va4 a4s 0 pwl(0 0 29.925n 0 30.075n {vddp_v} 69.925n {vddp_v} 70.075n 0 109.925n 0 110.075n {vddp_v} 189.925n {vddp_v} 190.075n 0)
Vwe wes 0 pwl(0 0 29.925n 0 30.075n {vddp_v} 69.925n {vddp_v} 70.075n 0 109.925n 0 110.075n {vddp_v} 149.925n {vddp_v} 150.075n 0 189.925n 0 190.075n {vddp_v})
Ra0 a0s addr0 1k
Ra1 a1s addr1 1k
Ra2 a2s addr2 1k
Ra3 a3s addr3 1k
Ra4 a4s addr4 1k
Rwe wes we 1k
* write data static
Rd0 vddp din0 1k
Rd1 0 din1 1k
Rd2 vddp din2 1k
Rd3 0 din3 1k
Rd4 vddp din4 1k
Rd5 0 din5 1k
Rd6 vddp din6 1k
Rd7 0 din7 1k

Xseq clk ret addr0 addr1 addr2 addr3 addr4 din0 din1 din2 din3 din4 din5 din6 din7 we retd
+ a1 a2 a3 a4 asel rd wr d0 d1 d2 d3 d4 d5 d6 d7 wsel0q wsel1q bsel0q bsel1q act vdds 0 sequencer
* select drivers as in circuit/bharm.spice
Xselw0 wsel0 wsel0q vdds 0 sg13g2_buf_8
Xselw1 wsel1 wsel1q vdds 0 sg13g2_buf_8
Xselb0 bsel0 bsel0q vdds 0 sg13g2_buf_8
Xselb1 bsel1 bsel1q vdds 0 sg13g2_buf_8
Xdut clk a1 a2 a3 a4 rd wr ret
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwin wpulse retd vddp 0 row_decoder

* word-line gate loads: 16 RAX1 (0.3u x 0.13u) or WAX (0.2u x 3.0u) gates each
XLr0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr1 0 rwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr2 0 rwl2 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr3 0 rwl3 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr4 0 rwl4 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr5 0 rwl5 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr6 0 rwl6 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr7 0 rwl7 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr8 0 rwl8 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr9 0 rwl9 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr10 0 rwl10 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr11 0 rwl11 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr12 0 rwl12 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr13 0 rwl13 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr14 0 rwl14 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLr15 0 rwl15 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
XLw0 0 wwl0 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw1 0 wwl1 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw2 0 wwl2 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw3 0 wwl3 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw4 0 wwl4 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw5 0 wwl5 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw6 0 wwl6 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw7 0 wwl7 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw8 0 wwl8 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw9 0 wwl9 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw10 0 wwl10 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw11 0 wwl11 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw12 0 wwl12 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw13 0 wwl13 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw14 0 wwl14 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
XLw15 0 wwl15 0 0 sg13_lv_nmos w=0.2u l=3.0u m=16
* wire loads across the 16 columns, as circuit/array.spice carries them (scripts/make_array.py:
* the drawn column's extracted figure inside one column times the columns crossed)
XWr0 rwl0 0 cparasitic c=87f
XWr1 rwl1 0 cparasitic c=87f
XWr2 rwl2 0 cparasitic c=87f
XWr3 rwl3 0 cparasitic c=87f
XWr4 rwl4 0 cparasitic c=87f
XWr5 rwl5 0 cparasitic c=87f
XWr6 rwl6 0 cparasitic c=87f
XWr7 rwl7 0 cparasitic c=87f
XWr8 rwl8 0 cparasitic c=87f
XWr9 rwl9 0 cparasitic c=87f
XWr10 rwl10 0 cparasitic c=87f
XWr11 rwl11 0 cparasitic c=87f
XWr12 rwl12 0 cparasitic c=87f
XWr13 rwl13 0 cparasitic c=87f
XWr14 rwl14 0 cparasitic c=87f
XWr15 rwl15 0 cparasitic c=87f
XWw0 wwl0 0 cparasitic c=106f
XWw1 wwl1 0 cparasitic c=106f
XWw2 wwl2 0 cparasitic c=106f
XWw3 wwl3 0 cparasitic c=106f
XWw4 wwl4 0 cparasitic c=106f
XWw5 wwl5 0 cparasitic c=106f
XWw6 wwl6 0 cparasitic c=106f
XWw7 wwl7 0 cparasitic c=106f
XWw8 wwl8 0 cparasitic c=106f
XWw9 wwl9 0 cparasitic c=106f
XWw10 wwl10 0 cparasitic c=106f
XWw11 wwl11 0 cparasitic c=106f
XWw12 wwl12 0 cparasitic c=106f
XWw13 wwl13 0 cparasitic c=106f
XWw14 wwl14 0 cparasitic c=106f
XWw15 wwl15 0 cparasitic c=106f
XWrwin rwin 0 cparasitic c=256f
XWwpulse wpulse 0 cparasitic c=261f
XWwsel0 wsel0 0 cparasitic c=257f
XWwsel1 wsel1 0 cparasitic c=257f
XWbsel0 bsel0 0 cparasitic c=97f
XWbsel1 bsel1 0 cparasitic c=97f
XWd0 d0 0 cparasitic c=26f
XWd1 d1 0 cparasitic c=26f
XWd2 d2 0 cparasitic c=26f
XWd3 d3 0 cparasitic c=26f
XWd4 d4 0 cparasitic c=26f
XWd5 d5 0 cparasitic c=26f
XWd6 d6 0 cparasitic c=26f
XWd7 d7 0 cparasitic c=26f
* rwin: 16 columns and 8 readouts; wpulse: 16 write drivers
* wsel: 16 write drivers (1.5 um of gate each); bsel: 16 VGND switches (1.2 um each)
XLws0 0 wsel0 0 0 sg13_lv_nmos w=1.5u l=0.13u m=16
XLws1 0 wsel1 0 0 sg13_lv_nmos w=1.5u l=0.13u m=16
XLbs0 0 bsel0 0 0 sg13_lv_nmos w=1.2u l=0.13u m=16
XLbs1 0 bsel1 0 0 sg13_lv_nmos w=1.2u l=0.13u m=16
XLrw 0 rwin 0 0 sg13_lv_nmos w=1u l=0.13u m=40
XLwp 0 wpulse 0 0 sg13_lv_nmos w=1u l=0.13u m=32
* retd: sequencer only

.control
tran 50p 260n
let vh = v(vddp)[0]/2
let vlo = v(vddp)[0]/10
* read of row 5 at 90 ns
meas tran t_dec trig v(clk) val=$&vh rise=3 targ v(rwl5) val=$&vh rise=1
meas tran t_rp trig v(rwl5) val=$&vh rise=1 targ v(rwl5) val=$&vh fall=1
meas tran t_rwin trig v(clk) val=$&vh rise=3 targ v(rwin) val=$&vh rise=1
meas tran t_rwinw trig v(rwin) val=$&vh rise=1 targ v(rwin) val=$&vh fall=1
* sequencer clock-to-Q and predecode at 90 ns (row 4 -> 5 needs a1 rising; row gate rs5 falls)
meas tran t_cq trig v(clk) val=$&vh rise=3 targ v(a1) val=$&vh rise=1
meas tran t_pre trig v(clk) val=$&vh rise=3 targ v(xdut.rs5) val=$&vh fall=1
meas tran t_en trig v(clk) val=$&vh rise=3 targ v(xdut.rpn) val=$&vh fall=1
* write of row 10 at 130 ns
meas tran t_vg trig v(clk) val=$&vh rise=4 targ v(wwl10) val=$&vh rise=1
meas tran t_wp trig v(wwl10) val=$&vh rise=1 targ v(wwl10) val=$&vh fall=1
meas tran t_wpu trig v(clk) val=$&vh rise=4 targ v(wpulse) val=$&vh rise=1
meas tran t_wtail trig v(wwl10) val=$&vh fall=1 targ v(wpulse) val=$&vh fall=1
meas tran t_wl10 when v(wwl10)=$&vlo fall=1
meas tran t_wpf when v(wpulse)=$&vh fall=1
* the write pulse ends well inside the CLK high phase, and the chain is reset well before the next rise
meas tran t_pend trig v(clk) val=$&vh rise=4 targ v(wpulse) val=$&vh fall=1
* the write extension runs in write cycles only, so cke's first fall after the fourth CLK fall
meas tran t_clkf4 when v(clk)=$&vh fall=4
meas tran t_ckereset trig v(clk) val=$&vh fall=4 targ v(xdut.cke) val=$&vh fall=1 td=$&t_clkf4
meas tran t_bsel trig v(clk) val=$&vh rise=4 targ v(bsel0) val=$&vh rise=1
meas tran t_bself trig v(clk) val=$&vh fall=4 targ v(bsel0) val=$&vh fall=2
meas tran t_wsel trig v(clk) val=$&vh rise=4 targ v(wsel0) val=$&vh rise=1
* bsel0 must stay low at the CLK rise of the next read (170 ns)
meas tran bsel_glitch max v(bsel0) from=165n to=180n
* the read at 90 ns: the write extension stays idle, its end tap low throughout
meas tran ext_read_max max v(xdut.cke) from=90n to=130n
* first cycle after RET: the write at 50 ns must be blocked
meas tran blocked_max max v(wwl10) from=40n to=85n
* RET 5 ns into the write of row 0 at 210 ns, inside WWL at every corner (t_vg up to 3.2 ns)
meas tran t_wlret trig v(ret) val=$&vh rise=1 targ v(wwl0) val=$&vh fall=1
meas tran t_retd trig v(ret) val=$&vh rise=1 targ v(retd) val=$&vh rise=1
meas tran t_retdf trig v(ret) val=$&vh fall=1 targ v(retd) val=$&vh fall=1
meas tran wwl0_at_retd find v(wwl0) when v(retd)=$&vh rise=1
meas tran t_reti trig v(ret) val=$&vh rise=1 targ v(xdut.reti) val=$&vh rise=1
* sequencer outputs on transistors
let seq_errors = 0
meas tran s1 find v(rd) at=60n
if s1 > vh
  let seq_errors = seq_errors + 1
end
meas tran s2 find v(wr) at=60n
if s2 > vh
  let seq_errors = seq_errors + 1
end
meas tran s3 find v(wsel0) at=60n
if s3 > vh
  let seq_errors = seq_errors + 1
end
meas tran s4 find v(wsel1) at=60n
if s4 > vh
  let seq_errors = seq_errors + 1
end
meas tran s5 find v(bsel0) at=60n
if s5 > vh
  let seq_errors = seq_errors + 1
end
meas tran s6 find v(bsel1) at=60n
if s6 > vh
  let seq_errors = seq_errors + 1
end
meas tran s7 find v(act) at=60n
if s7 < vh
  let seq_errors = seq_errors + 1
end
meas tran s8 find v(rd) at=95n
if s8 < vh
  let seq_errors = seq_errors + 1
end
meas tran s9 find v(wr) at=95n
if s9 > vh
  let seq_errors = seq_errors + 1
end
meas tran s10 find v(asel) at=95n
if s10 < vh
  let seq_errors = seq_errors + 1
end
meas tran s11 find v(a1) at=95n
if s11 < vh
  let seq_errors = seq_errors + 1
end
meas tran s12 find v(a2) at=95n
if s12 > vh
  let seq_errors = seq_errors + 1
end
meas tran s13 find v(a3) at=95n
if s13 < vh
  let seq_errors = seq_errors + 1
end
meas tran s14 find v(a4) at=95n
if s14 > vh
  let seq_errors = seq_errors + 1
end
meas tran s15 find v(wsel0) at=95n
if s15 > vh
  let seq_errors = seq_errors + 1
end
meas tran s16 find v(wsel1) at=95n
if s16 > vh
  let seq_errors = seq_errors + 1
end
meas tran s17 find v(bsel0) at=95n
if s17 > vh
  let seq_errors = seq_errors + 1
end
meas tran s18 find v(rd) at=135n
if s18 > vh
  let seq_errors = seq_errors + 1
end
meas tran s19 find v(wr) at=135n
if s19 < vh
  let seq_errors = seq_errors + 1
end
meas tran s20 find v(asel) at=135n
if s20 > vh
  let seq_errors = seq_errors + 1
end
meas tran s21 find v(a1) at=135n
if s21 > vh
  let seq_errors = seq_errors + 1
end
meas tran s22 find v(a2) at=135n
if s22 < vh
  let seq_errors = seq_errors + 1
end
meas tran s23 find v(a3) at=135n
if s23 > vh
  let seq_errors = seq_errors + 1
end
meas tran s24 find v(a4) at=135n
if s24 < vh
  let seq_errors = seq_errors + 1
end
meas tran s25 find v(wsel0) at=135n
if s25 < vh
  let seq_errors = seq_errors + 1
end
meas tran s26 find v(wsel1) at=135n
if s26 > vh
  let seq_errors = seq_errors + 1
end
meas tran s27 find v(bsel0) at=135n
if s27 < vh
  let seq_errors = seq_errors + 1
end
meas tran s28 find v(bsel1) at=135n
if s28 > vh
  let seq_errors = seq_errors + 1
end
meas tran s29 find v(d0) at=135n
if s29 < vh
  let seq_errors = seq_errors + 1
end
meas tran s30 find v(d1) at=135n
if s30 > vh
  let seq_errors = seq_errors + 1
end
meas tran s31 find v(d2) at=135n
if s31 < vh
  let seq_errors = seq_errors + 1
end
meas tran s32 find v(d3) at=135n
if s32 > vh
  let seq_errors = seq_errors + 1
end
meas tran s33 find v(d4) at=135n
if s33 < vh
  let seq_errors = seq_errors + 1
end
meas tran s34 find v(d5) at=135n
if s34 > vh
  let seq_errors = seq_errors + 1
end
meas tran s35 find v(d6) at=135n
if s35 < vh
  let seq_errors = seq_errors + 1
end
meas tran s36 find v(d7) at=135n
if s36 > vh
  let seq_errors = seq_errors + 1
end
meas tran s37 find v(wsel0) at=155n
if s37 > vh
  let seq_errors = seq_errors + 1
end
meas tran s38 find v(bsel0) at=155n
if s38 > vh
  let seq_errors = seq_errors + 1
end
meas tran s39 find v(wr) at=155n
if s39 < vh
  let seq_errors = seq_errors + 1
end
meas tran s40 find v(rd) at=175n
if s40 < vh
  let seq_errors = seq_errors + 1
end
meas tran s41 find v(wr) at=175n
if s41 > vh
  let seq_errors = seq_errors + 1
end
meas tran s42 find v(asel) at=175n
if s42 < vh
  let seq_errors = seq_errors + 1
end
meas tran s43 find v(wsel0) at=175n
if s43 > vh
  let seq_errors = seq_errors + 1
end
meas tran s44 find v(bsel0) at=175n
if s44 > vh
  let seq_errors = seq_errors + 1
end
meas tran s45 find v(bsel1) at=175n
if s45 > vh
  let seq_errors = seq_errors + 1
end
meas tran s46 find v(wr) at=212.5n
if s46 < vh
  let seq_errors = seq_errors + 1
end
meas tran s47 find v(asel) at=212.5n
if s47 < vh
  let seq_errors = seq_errors + 1
end
meas tran s48 find v(wsel1) at=212.5n
if s48 < vh
  let seq_errors = seq_errors + 1
end
meas tran s49 find v(bsel1) at=212.5n
if s49 < vh
  let seq_errors = seq_errors + 1
end
meas tran s50 find v(bsel0) at=212.5n
if s50 > vh
  let seq_errors = seq_errors + 1
end
meas tran s51 find v(rd) at=235n
if s51 > vh
  let seq_errors = seq_errors + 1
end
meas tran s52 find v(wr) at=235n
if s52 > vh
  let seq_errors = seq_errors + 1
end
meas tran s53 find v(wsel0) at=235n
if s53 > vh
  let seq_errors = seq_errors + 1
end
meas tran s54 find v(wsel1) at=235n
if s54 > vh
  let seq_errors = seq_errors + 1
end
meas tran s55 find v(bsel0) at=235n
if s55 < vh
  let seq_errors = seq_errors + 1
end
meas tran s56 find v(bsel1) at=235n
if s56 < vh
  let seq_errors = seq_errors + 1
end
meas tran s57 find v(act) at=235n
if s57 > vh
  let seq_errors = seq_errors + 1
end
meas tran s58 find v(retd) at=235n
if s58 < vh
  let seq_errors = seq_errors + 1
end
* supply
meas tran iavg avg i(Vdd) from=50n to=210n
meas tran isavg avg i(Vds) from=50n to=210n
let tdn = t_dec*1e9
let trpn = t_rp*1e9
let trwn = t_rwin*1e9
let trwwn = t_rwinw*1e9
let tcqn = t_cq*1e9
let tpren = t_pre*1e9
let tenn = t_en*1e9
let mgn = (t_en-t_pre)*1e9
let tvgn = t_vg*1e9
let twpn = t_wp*1e9
let twpun = t_wpu*1e9
let twtn = t_wtail*1e9
let twlo = (t_wpf-t_wl10)*1e9
let tbn = t_bsel*1e9
let tbfn = t_bself*1e9
let twlrn = t_wlret*1e9
let tretdn = t_retd*1e9
let tretdfn = t_retdf*1e9
let tretin = t_reti*1e9
let rmgn = (t_retd-t_wlret)*1e9
let pwr = -iavg*v(vddp)[0]*1e6
let spwr = -isavg*v(vddp)[0]*1e6
* one word line per access: expected rwl5 rwl15 wwl10 wwl0
let others = 0
foreach n 0 1 2 3 4 6 7 8 9 10 11 12 13 14
  let m = vecmax(v(rwl$n))
  if m > others
    let others = m
  end
end
foreach n 1 2 3 4 5 6 7 8 9 11 12 13 14 15
  let m = vecmax(v(wwl$n))
  if m > others
    let others = m
  end
end
let fired = vecmax(v(rwl5)) + vecmax(v(rwl15)) + vecmax(v(wwl10)) + vecmax(v(wwl0))
let onehot = 0
if others < vlo
  if fired > 6*vh
    let onehot = 1
  end
end
let others_mv = others*1000
echo "t_dec_ns = $&tdn"
echo "t_rp_ns = $&trpn"
echo "t_rwin_ns = $&trwn"
echo "rwin_width_ns = $&trwwn"
echo "t_cq_ns = $&tcqn"
echo "t_pre_ns = $&tpren"
echo "t_en_ns = $&tenn"
echo "t_dec_margin_ns = $&mgn"
echo "t_vg_ns = $&tvgn"
echo "t_wp_ns = $&twpn"
echo "t_wpulse_ns = $&twpun"
echo "wpulse_tail_ns = $&twtn"
echo "wpulse_after_wwl_low_ns = $&twlo"
let pendn = t_pend*1e9
let ckern = t_ckereset*1e9
echo "pulse_end_ns = $&pendn"
echo "cke_reset_ns = $&ckern"
echo "t_bsel_ns = $&tbn"
* bsel ahead of WWL of the same write (reported, not limited: VGND's own rise through the switch takes
* 1.7 ns at ss_cold, so the write_time bench carries the select delay instead)
let bleadn = tvgn - tbn
echo "bsel_lead_ns = $&bleadn"
* CLK rise to the later of wsel and bsel: the write_time bench drives its selects 1.2 ns after CLK
let twsn = t_wsel*1e9
let seldn = max(tbn, twsn)
echo "t_wsel_ns = $&twsn"
echo "select_delay_ns = $&seldn"
echo "t_bsel_fall_ns = $&tbfn"
echo "bsel_glitch_v = $&bsel_glitch"
echo "blocked_v = $&blocked_max"
echo "read_extension_v = $&ext_read_max"
echo "t_wl_ret_ns = $&twlrn"
echo "t_reti_ns = $&tretin"
echo "retd_ns = $&tretdn"
echo "retd_fall_ns = $&tretdfn"
echo "retd_margin_ns = $&rmgn"
echo "wwl_at_retd_v = $&wwl0_at_retd"
echo "others_mv = $&others_mv"
echo "onehot = $&onehot"
echo "seq_errors = $&seq_errors"
echo "power_uw = $&pwr"
echo "seq_power_uw = $&spwr"
.endc
.end
