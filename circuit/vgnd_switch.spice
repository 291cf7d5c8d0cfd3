* column VGND switch to VSS or VBIAS, break-before-make
.subckt vgnd_switch vgnd vbias bsel vddm vss

* select inverter
XMPI bselb bsel vddm vddm sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic, 2:1 for mobility
XMNI bselb bsel vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* Cross-coupled NOR pair: each switch gate rises only after the other has fallen
XMPG1 norg1 bsel vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair, 2x to match the inverter
XMPG2 gn gbias norg1 vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
XMNG1 gn bsel vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
XMNG2 gn gbias vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
XMPH1 norh1 bselb vddm vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
XMPH2 gbias gn norh1 vddm sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pair
XMNH1 gbias bselb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic
XMNH2 gbias gn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum logic

* switches
XMNS vgnd gn vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 19 mV drop at a 57 uA read
XMNB vgnd gbias vbias vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1 kOhm, 48 fF line settles well inside t_vg

* inner wiring: at least the capacitance-only extraction of the drawn column's switch
xwiregn gn vss cparasitic c=10f $ extracted 9.7 fF
xwiregbias gbias vss cparasitic c=11f $ extracted 10.4 fF
xwirebselb bselb vss cparasitic c=8f $ extracted 7.1 fF
.ends vgnd_switch
