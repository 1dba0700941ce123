name plain_cell
process {kit ihp-sg13g2 nmos sg13_lv_nmos pmos sg13_lv_pmos vdd 1.2}
ports {vdd vss iin iout phi1 phi1a phi2 ibias}
bias {reference_ua 20 input_ua 10 track_v 0.49}
load {w 2 l 1 current_ua 20}
# d floats between the falls of phi1a and phi1 while the input still drives it, so phi1a leads by 1 ns only
clock {period_ns 100 edge_ns 0.2 phi1 {2 44} phi1a {2 43} phi2 {47 97} read_ns {85 95}}
corners {
    tt {models mos_tt capacitor cap_typ temp 27 vdd 1.2}
    tt_cold {models mos_tt capacitor cap_typ temp -40 vdd 1.2}
    tt_hot {models mos_tt capacitor cap_typ temp 125 vdd 1.2}
    ss {models mos_ss capacitor cap_typ temp 27 vdd 1.2}
    ss_cold {models mos_ss capacitor cap_typ temp -40 vdd 1.2}
    ss_hot {models mos_ss capacitor cap_typ temp 125 vdd 1.2}
    ff {models mos_ff capacitor cap_typ temp 27 vdd 1.2}
    ff_cold {models mos_ff capacitor cap_typ temp -40 vdd 1.2}
    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}
}
sweep {corner tt from 0.15 to 0.35 step 0.02}
storage {node g switch S1}
devices {
    M1 {model sg13_lv_nmos w 2 l 1 ng 1 pins {d g vss vss}}
    M2 {model sg13_lv_pmos w 2 l 2 ng 1 pins {d ibias vdd vdd}}
    MR {model sg13_lv_pmos w 2 l 2 ng 1 pins {ibias ibias vdd vdd}}
    S1 {model sg13_lv_nmos w 0.5 l 0.13 ng 1 pins {d phi1a g vss}}
    SI {model sg13_lv_nmos w 2 l 0.13 ng 1 pins {iin phi1 d vss}}
    SO {model sg13_lv_nmos w 2 l 0.13 ng 1 pins {d phi2 iout vss}}
}
gates {
    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
}
