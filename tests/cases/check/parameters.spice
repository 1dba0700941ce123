* a cell whose ports run on past a comment line and end in parameters

.SUBCKT SI_MEMORY_CELL vdd vss iin iout phi1 phi1a
* clocks and trim
+ phi2 trim0 trim1 trim2 trim3

+ ibias params: wd=0.15u scale=1
X0 g phi1a d vss sg13_lv_nmos w=1.8u l=0.13u
.ENDS
