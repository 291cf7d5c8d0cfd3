* BHARM readout, one bit: word mux, output register on rwin, DOUT driver
.subckt readout sout0 sout1 asel rwin dout vddp vss
* local selects
XMasn aselb asel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 gate loads, 0.03 ns
XMasp aselb asel vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos, mobility ratio
XMrwn rwinb rwin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 gate loads, 0.03 ns
XMrwp rwinb rwin vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos, mobility ratio
* word mux, AOI22: muxn = !(sout0 & aselb | sout1 & asel)
XMm1 muxn sout0 m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack, 2x unit
XMm2 m1 aselb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack, 2x unit
XMm3 muxn sout1 m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack, 2x unit
XMm4 m2 asel vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack, 2x unit
XMm5 m3 sout0 vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos, 2x of 0.6u
XMm6 m3 aselb vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos, 2x of 0.6u
XMm7 muxn sout1 m3 vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos, 2x of 0.6u
XMm8 muxn asel m3 vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos, 2x of 0.6u
* latch input, clocked inverter, on while rwin is high
XMl1 lat rwin l1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack; 4x keeper
XMl2 l1 muxn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack; 4x keeper
XMl3 lat rwinb l2 vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos; 4x keeper
XMl4 l2 muxn vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos; 4x keeper
* master loop: inverter and clocked keeper, on while rwin is low
XMf1 latb lat vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper gates, 3 fF
XMf2 latb lat vddp vddp sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2x nmos, mobility ratio
XMk1 lat rwinb k1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
XMk2 k1 latb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
XMk3 lat rwin k2 vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, 2x nmos
XMk4 k2 latb vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, 2x nmos
* Slave, transparent while rwin is low: DOUT takes the sensed bit once, at the end of the
* read window, and never shows the sense latch's reset state
XMs1 slv rwinb s1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack; 4x keeper
XMs2 s1 lat vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 2-stack; 4x keeper
XMs3 slv rwin s2 vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos; 4x keeper
XMs4 s2 lat vddp vddp sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 2-stack pmos; 4x keeper
* slave loop, keeper on while rwin is high
XMg1 slvb slv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper gates only
XMg2 slvb slv vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2x nmos, mobility ratio
XMh1 slv rwin h1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
XMh2 h1 slvb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper, minimum
XMh3 slv rwinb h2 vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, 2x nmos
XMh4 h2 slvb vddp vddp sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, 2x nmos
* DOUT driver: buf_1 input 3 fF and pin wire
XMdn dout slv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 fF in 0.05 ns
XMdp dout slv vddp vddp sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x nmos, mobility ratio
Xcd dout vss cparasitic c=20f $ DOUT wire to the pin, 100 um
.ends readout
