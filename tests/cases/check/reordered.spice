* si_memory_cell with its ports in another order

.subckt si_memory_cell iin iout vdd vss trim3 trim2 trim1 trim0 phi1 phi1a phi2 ibias
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
.ends
