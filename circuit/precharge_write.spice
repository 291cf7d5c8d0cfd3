* bit-line precharge, bounded-dip write driver and RBL precharge
.subckt precharge_write bl blb rbl wsel wpulse din rwin vddm vss

* data inverter
XMPD dinb din vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic, 2:1 for mobility
XMND dinb din vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* BL dip select, wsel & wpulse & !din
XMPA1 nbl wsel vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMPA2 nbl wpulse vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMPA3 nbl dinb vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMNA1 nbl wsel stacka1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMNA2 stacka1 wpulse stacka2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMNA3 stacka2 dinb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMPA4 dipbl nbl vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives precharge and sink gates
XMNA4 dipbl nbl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1 with XMPA4

* BLB dip select, wsel & wpulse & din
XMPB1 nblb wsel vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMPB2 nblb wpulse vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMPB3 nblb din vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
XMNB1 nblb wsel stackb1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMNB2 stackb1 wpulse stackb2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMNB3 stackb2 din vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ 3-stack, 3x minimum
XMPB4 dipblb nblb vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives precharge and sink gates
XMNB4 dipblb nblb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2:1 with XMPB4

* bit-line precharge, off on the dipped side only
XMPPL bl dipbl vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ restores BL in about 1 ns, feeds the row crowbar
XMPPR blb dipblb vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ mirror of XMPPL

* Dip floor: a divider from VDDM onto a diode-connected NMOS, switched in on the
* dipped side only. The floor is 0.56 VDDM + 0.44 Vgs, about 0.89 V at 1.08 V and
* 1.01 V at 1.32 V. The diode lifts the floor at cold, slow NMOS corners, where the
* column half-select is tightest, and lowers it at 1.32 V, where the write is.
XRTL vddm bl vss rhigh w=0.5u l=4.2u $ top, 12 kOhm
XRTR vddm blb vss rhigh w=0.5u l=4.2u $ top, 12 kOhm
XMSL sinkl nbl bl vddm sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, PMOS for headroom, Ron 10% of the bottom
XMSR sinkr nblb blb vddm sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, as XMSL
XRBL sinkl offset vss rhigh w=0.5u l=5.3u $ bottom, 16 kOhm, slope 0.56
XRBR sinkr offset vss rhigh w=0.5u l=5.3u $ bottom, 16 kOhm
XMDO offset offset vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ offset diode, about 0.6 V at 18 uA, shared

* RBL precharge while rwin is low
XMPRB rbl rwin vddm vddm sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ restores about 20 fF of RBL in under 1 ns
* inner wiring: at least the capacitance-only extraction of the drawn column's driver
xwirenbl nbl vss cparasitic c=14f $ extracted 13.3 fF
xwirenblb nblb vss cparasitic c=12f $ extracted 11.6 fF
xwiredipbl dipbl vss cparasitic c=11f $ extracted 10.6 fF
xwiredipblb dipblb vss cparasitic c=8f $ extracted 7.5 fF
xwireoffset offset vss cparasitic c=9f $ extracted 8.1 fF
xwiredinb dinb vss cparasitic c=8f $ extracted 7.1 fF
xwiresinkl sinkl vss cparasitic c=4f $ extracted 3.6 fF
xwiresinkr sinkr vss cparasitic c=5f $ extracted 4.4 fF
.ends precharge_write
