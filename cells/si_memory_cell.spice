* si_memory_cell

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* memory transistor and storage
XM1 n1 g vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1
XCS g vss cap_cmim w=15u l=15u

* cascodes and current source
XM2 d vcn n1 vss sg13_lv_nmos w=8u l=0.3u ng=1
XM4 d vcp n3 vdd sg13_lv_pmos w=16u l=0.5u ng=1
XM3 n3 ibias vdd vdd sg13_lv_pmos w=24u l=4u ng=4
XCB vdd ibias vdd vdd sg13_lv_pmos w=40u l=9u ng=4

* bias
XMR ibias ibias vdd vdd sg13_lv_pmos w=6u l=4u ng=1
XMB1 vbn ibias vdd vdd sg13_lv_pmos w=3u l=4u ng=1
XMB2 vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
XMB3 vcp vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
XMB4 vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=4u ng=1
XCP vdd vcp vdd vdd sg13_lv_pmos w=8u l=6u ng=1

* cascode regulation
XMA vcn n1 vss vss sg13_lv_nmos w=8u l=1u ng=1
XMAP vcn ibias vdd vdd sg13_lv_pmos w=6u l=4u ng=1

* dead-time keeper
XMKP vmid ibias vdd vdd sg13_lv_pmos w=3u l=4u ng=1
XMK vmid vmid vss vss sg13_lv_nmos w=1.05u l=2.5u ng=1
XCK vss vmid vss vss sg13_lv_nmos w=10u l=9u ng=1
XSKN d keep vmid vss sg13_lv_nmos w=1.8u l=0.13u ng=1
XSKP d keepb vmid vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNK keep phi1 phi2 vdd vss nor2
XIK keepb keep vdd vss inverter

* switches
XS1 d phi1a g vss sg13_lv_nmos w=1.8u l=0.13u ng=1
XSIN iin phi1 d vss sg13_lv_nmos w=2u l=0.13u ng=1
XSIP iin phi1b d vdd sg13_lv_pmos w=2u l=0.13u ng=1
XSON d phi2 iout vss sg13_lv_nmos w=2u l=0.13u ng=1
XSOP d phi2b iout vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIP phi1b phi1 vdd vss inverter
XIQ phi2b phi2 vdd vss inverter

* fixed dummy
XMD g dfix g vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XND dfix phi1a vdd vss inverter

* bank rail
XMRD vrail vrail vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMRS vrail vbn vss vss sg13_lv_nmos w=2u l=4u ng=1

* trim bank
XIT0 trimb0 trim0 vdd vss inverter
XIT1 trimb1 trim1 vdd vss inverter
XIT2 trimb2 trim2 vdd vss inverter
XIT3 trimb3 trim3 vdd vss inverter
XMB0 g dg0 g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB1a g dg1a g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB1b g dg1b g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2a g dg2a g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2b g dg2b g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2c g dg2c g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB2d g dg2d g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3a g dg3a g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3b g dg3b g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3c g dg3c g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3d g dg3d g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3e g dg3e g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3f g dg3f g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3g g dg3g g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMB3h g dg3h g vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XNB0 dg0 trimb0 phi1a vrail vss nor2
XNB1a dg1a trimb1 phi1a vrail vss nor2
XNB1b dg1b trimb1 phi1a vrail vss nor2
XNB2a dg2a trimb2 phi1a vrail vss nor2
XNB2b dg2b trimb2 phi1a vrail vss nor2
XNB2c dg2c trimb2 phi1a vrail vss nor2
XNB2d dg2d trimb2 phi1a vrail vss nor2
XNB3a dg3a trimb3 phi1a vrail vss nor2
XNB3b dg3b trimb3 phi1a vrail vss nor2
XNB3c dg3c trimb3 phi1a vrail vss nor2
XNB3d dg3d trimb3 phi1a vrail vss nor2
XNB3e dg3e trimb3 phi1a vrail vss nor2
XNB3f dg3f trimb3 phi1a vrail vss nor2
XNB3g dg3g trimb3 phi1a vrail vss nor2
XNB3h dg3h trimb3 phi1a vrail vss nor2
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
