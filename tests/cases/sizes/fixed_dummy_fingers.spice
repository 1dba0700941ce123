* probe_cell

.subckt probe_cell vdd vss d ibias phi1a trim0 trim1 trim2 trim3
XM1 n1 g vss vss sg13_lv_nmos w=5u l=2.5u ng=1
XCS g vss cap_cmim w=16u l=16u
XM3 d ibias vdd vdd sg13_lv_pmos w=24u l=4u ng=4
XS1 d phi1a g vss sg13_lv_nmos w=1u l=0.13u ng=1

XMD g dfix g vss sg13_lv_nmos w=0.75u l=0.13u ng=5
XND dfix phi1a vdd vss inverter

XIT0 trimb0 trim0 vdd vss inverter
XIT1 trimb1 trim1 vdd vss inverter
XIT2 trimb2 trim2 vdd vss inverter
XIT3 trimb3 trim3 vdd vss inverter
XMB0 g dg0 g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB1 g dg1 g vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XMB2a g dg2a g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2b g dg2b g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2c g dg2c g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2d g dg2d g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3a g dg3a g vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMB3b g dg3b g vss sg13_lv_nmos
+ w=0.6u l=0.13u ng=4
XNB0 dg0 phi1a trimb0 vdd vss nor2
XNB1 dg1 phi1a trimb1 vdd vss nor2
XNB2a dg2a phi1a trimb2 vdd vss nor2
XNB2b dg2b phi1a trimb2 vdd vss nor2
XNB2c dg2c phi1a trimb2 vdd vss nor2
XNB2d dg2d phi1a trimb2 vdd vss nor2
XNB3a dg3a phi1a trimb3 vdd vss nor2
XNB3b dg3b phi1a trimb3 vdd vss nor2
.ends

.subckt inverter y a vdd vss
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt nor2 y a b vdd vss
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA p a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPB y b p vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
