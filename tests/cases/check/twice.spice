* si_memory_cell defined twice

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
.ends

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
.ends
