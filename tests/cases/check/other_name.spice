* only the swept cell

.subckt si_memory_cell_swept vdd vss iin iout phi1 phi1a phi2 ibias
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
.ends
