* VBIAS load estimate, 16 columns with 256 cells at the bias
.subckt vbias_load vbias vddm vss
XMN1 vddm vbias vbias vss sg13_lv_nmos w=1.2u l=0.16u ng=1 m=256 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ cell pull-down of the high node, off, into VGND
XMP2 vbias vddm vddm vddm sg13_lv_pmos w=0.3u l=0.6u ng=1 m=256 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cell pull-up of the low node, off
XMN4 vddm vss vbias vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=128 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ RAX1 off above an on RAX2, cells holding 0
XMN3 vbias vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ column switch to VSS, off
XC1 vbias vss cparasitic c=1490f $ 16 VGND lines at the drawn column's extracted 90 fF each and the 49 fF VBIAS line across the array; the cells' low nodes are the devices above
.ends vbias_load

* the same raised to the retention budget, 1.2 uA at ff_hot and VBIAS 200 mV
.subckt vbias_load_budget vbias vddm vss
xarray vbias vddm vss vbias_load
XMN1 vddm vbias vbias vss sg13_lv_nmos w=1u l=0.13u ng=1 m=840 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.72 uA more, 0.86 nA/um at ff_hot
.ends vbias_load_budget
