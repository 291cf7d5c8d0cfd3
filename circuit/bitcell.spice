* 7T read-decoupled cell, PMOS sources on the bit lines, NMOS sources on VGND
.subckt bitcell bl blb rbl wwl rwl vgnd vddm vss

* cross-coupled pair
XMPL q qb bl vddm sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, loses to WAX at the dip floor; 4x minimum area for matching
XMPR qb q blb vddm sg13_lv_pmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror of XMPL
XMNL q qb vgnd vss sg13_lv_nmos w=1.2u l=0.16u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 15x the pull-up W/L, holds the low node under WAX
XMNR qb q vgnd vss sg13_lv_nmos w=1.2u l=0.16u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ mirror of XMNL

* write access
XWAX q wwl qb vss sg13_lv_nmos w=0.2u l=3.0u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak against the pull-ups at VSS (row half-select at ss_cold)

* read stack
XRAX2 read qb vgnd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 57 uA read current with XRAX1 at tt
XRAX1 rbl rwl read vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as XRAX2, small RBL junction

* storage-node wiring: at least the capacitance-only extraction of the drawn cell
xwireq q vss cparasitic c=5.1f $ extracted 5.05 fF
xwireqb qb vss cparasitic c=5f $ extracted 4.91 fF
.ends bitcell
