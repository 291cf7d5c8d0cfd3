* VGND bias generator for the array source lines

.subckt vgnd_bias iref trim0 trim1 trim2 act vbias vddm vss
xcore iref trim0 trim1 trim2 act vbias vbias vddm vss vgnd_bias_core
.ends vgnd_bias

* sense is the OTA input that watches VBIAS; vgnd_bias ties it to vbias,
* and the loop bench opens it for the loop-gain probe
.subckt vgnd_bias_core iref trim0 trim1 trim2 act vbias sense vddm vss

* reference, 200 nA in, 50 nA PMOS branch, both mirrors cascoded
XRN iref ngate vss rhigh w=0.5u l=231.6u $ NMOS cascode bias drop, 0.75 MOhm, about 150 mV
XMN1 xiref ngate vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ IREF mirror input, 4 units, narrow and long for moderate inversion
XMN2 ngate iref xiref vss sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, W/L 40x the mirror unit so the lower device keeps its drain voltage
XMN3 xmirror ngate vss vss sg13_lv_nmos w=0.5u l=10u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1:4 mirror, 50 nA
XMN4 pcas iref xmirror vss sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, 1:4 with XMN2
XRC pref pcas vss rhigh w=0.5u l=1235u $ PMOS cascode bias drop, 4 MOhm, about 200 mV
XMP1 xref pref vddm vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS unit, 50 nA, moderate inversion
XMP2 pref pcas xref vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, same unit

* string copy, 50 nA
XMP3 xstring pref vddm vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy
XMP4 tap7 pcas xstring vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, 1:1

* rhigh string, taps 8.5% apart, tap0 lowest
XR0 tap0 vss vss rhigh w=0.5u l=1430.6u $ 4.6 MOhm, tap0 near 234 mV at typical
XR1 tap1 tap0 vss rhigh w=0.5u l=121.7u $ tap step 8.5%
XR2 tap2 tap1 vss rhigh w=0.5u l=131.9u $ tap step 8.5%
XR3 tap3 tap2 vss rhigh w=0.5u l=143.2u $ tap step 8.5%
XR4 tap4 tap3 vss rhigh w=0.5u l=155.3u $ tap step 8.5%
XR5 tap5 tap4 vss rhigh w=0.5u l=168.6u $ tap step 8.5%
XR6 tap6 tap5 vss rhigh w=0.5u l=182.9u $ tap step 8.5%
XR7 tap7 tap6 vss rhigh w=0.5u l=198.4u $ tap step 8.5%

* trim inverters
XMP10 trim0b trim0 vddm vddm sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMN10 trim0b trim0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMP11 trim1b trim1 vddm vddm sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMN11 trim1b trim1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMP12 trim2b trim2 vddm vddm sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMN12 trim2b trim2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage

* tap tree, trim0 then trim1 then trim2
XMN20 mux0 trim0b tap0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN21 mux0 trim0 tap1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN22 mux1 trim0b tap2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN23 mux1 trim0 tap3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN24 mux2 trim0b tap4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN25 mux2 trim0 tap5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN26 mux3 trim0b tap6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN27 mux3 trim0 tap7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN28 muxa trim1b mux0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN29 muxa trim1 mux1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN30 muxb trim1b mux2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN31 muxb trim1 mux3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN32 tap trim2b muxa vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string
XMN33 tap trim2 muxb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum gate area: its gate current flows into the string

* mode inverter
XMP13 actb act vddm vddm sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage
XMN13 actb act vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, long L for leakage

* OTA tail, 0.35 uA retention, 1.8 uA active
XMP40 xtail pref vddm vddm sg13_lv_pmos w=1u l=2u ng=1 m=7 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 7 units, 0.35 uA, what the retention budget leaves
XMP41 tail pcas xtail vddm sg13_lv_pmos w=4.5u l=1u ng=1 m=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ cascode, wide and short for headroom at 1.08 V
XMP42 xtaila pswitched vddm vddm sg13_lv_pmos w=1u l=0.5u ng=1 m=47 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 47 units, 1.4 uA in active mode
XMP43 tail actb xtaila vddm sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ active switch, L for off leakage

* OTA, PMOS input, tap against VBIAS
XMP44 mirror sense tail vddm sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, small drain for the output pole
XMP45 out tap tail vddm sg13_lv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak inversion, small drain for the output pole
XMN46 mirror mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load diode
XMN47 out mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ load, L=1u holds the OTA gain near 25 for the output pole

* shunt and reservoir
XMN50 vbias out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ shunt, small gate for the OTA output pole, 4.3 uA at 0.46 V in idle active mode
XC1 vbias vss cap_cmim w=50u l=50u $ reservoir, 4 x 3.75 pF
XC2 vbias vss cap_cmim w=50u l=50u $ reservoir
XC3 vbias vss cap_cmim w=50u l=50u $ reservoir
XC4 vbias vss cap_cmim w=50u l=50u $ reservoir

* bias for the switched sources, apart from pref so that their switching kicks miss the string
XMN56 xswitched ngate vss vss sg13_lv_nmos w=0.5u l=20u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the mirror unit, about 30 nA
XMN57 pswitched iref xswitched vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode
XMP58 pswitched pswitched vddm vddm sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, same unit as its copies

* trickle, 50 nA always on
XMP51 xtrickle pref vddm vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1:1 copy
XMP52 vbias pcas xtrickle vddm sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode, 1:1

* bias-low detect on the OTA output
XMP53 detect pref vddm vddm sg13_lv_pmos w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 4 nA pull-up
XMN54 detect out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same size as the shunt, trips below about 4 nA of shunt current

* refill, 4 uA, active mode or bias low
XMP60 yrefill pswitched vddm vddm sg13_lv_pmos w=1u l=0.5u ng=1 m=133 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 133 units, 4 uA, no cascode so its kicks stay off pcas
XMN62 yrefill act vbias vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ active switch, NMOS as it passes 0.3 V, L for off leakage
XMN63 yrefill detect vbias vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bias-low switch, NMOS as it passes 0.3 V

.ends vgnd_bias_core
