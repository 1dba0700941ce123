* si_memory_cell with its ports over continuation lines and a parameter

.SUBCKT si_memory_cell vdd vss
+ iin iout phi1 phi1a phi2
+   trim0 trim1 trim2 trim3
+ ibias wd=0.3u
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
.ends
