name si_memory_cell
process {kit ihp-sg13g2 nmos sg13_lv_nmos pmos sg13_lv_pmos vdd 1.2}
ports {vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias}
bias {reference_ua 5 input_ua 10 track_v 0.45}
load {w 4.4 l 1.25 current_ua 20}
clock {period_ns 100 edge_ns 0.2 phi1 {2 44} phi1a {2 42} phi2 {47 97} read_ns {85 95}}
corners {
    tt {models mos_tt capacitor cap_typ temp 27 vdd 1.2}
    tt_cold {models mos_tt capacitor cap_typ temp -40 vdd 1.2}
    tt_hot {models mos_tt capacitor cap_typ temp 125 vdd 1.2}
    ss_cold {models mos_ss capacitor cap_typ temp -40 vdd 1.2}
    ss_hot {models mos_ss capacitor cap_typ temp 125 vdd 1.2}
    ff_cold {models mos_ff capacitor cap_typ temp -40 vdd 1.2}
    ff_hot {models mos_ff capacitor cap_typ temp 125 vdd 1.2}
    ss_hot_low {models mos_ss capacitor cap_typ temp 125 vdd 1.08}
    ss_cold_low {models mos_ss capacitor cap_typ temp -40 vdd 1.08}
    ff_hot_low {models mos_ff capacitor cap_typ temp 125 vdd 1.08}
    ff_cold_high {models mos_ff capacitor cap_typ temp -40 vdd 1.32}
    ff_hot_cap_wcs {models mos_ff capacitor cap_wcs temp 125 vdd 1.2}
    ss_cold_cap_bcs {models mos_ss capacitor cap_bcs temp -40 vdd 1.2}
}
sweep {corner tt from 0.15 to 1.8 step 0.15}
storage {node g switch S1}
devices {
    M1 {model sg13_lv_nmos w 4.4 l 1.25 ng 1 pins {n1 g vss vss}}
    CS {model cap_cmim w 15 l 15 pins {g vss}}
    M2 {model sg13_lv_nmos w 8 l 0.3 ng 1 pins {d vcn n1 vss}}
    M4 {model sg13_lv_pmos w 16 l 0.5 ng 1 pins {d vcp n3 vdd}}
    M3 {model sg13_lv_pmos w 24 l 4 ng 4 pins {n3 ibias vdd vdd}}
    CB {model sg13_lv_pmos w 40 l 9 ng 4 pins {vdd ibias vdd vdd}}
    MR {model sg13_lv_pmos w 6 l 4 ng 1 pins {ibias ibias vdd vdd}}
    MB1 {model sg13_lv_pmos w 3 l 4 ng 1 pins {vbn ibias vdd vdd}}
    MB2 {model sg13_lv_nmos w 1 l 4 ng 1 pins {vbn vbn vss vss}}
    MB3 {model sg13_lv_nmos w 1 l 4 ng 1 pins {vcp vbn vss vss}}
    MB4 {model sg13_lv_pmos w 0.6 l 4 ng 1 pins {vcp vcp vdd vdd}}
    CP {model sg13_lv_pmos w 8 l 6 ng 1 pins {vdd vcp vdd vdd}}
    MA {model sg13_lv_nmos w 8 l 1 ng 1 pins {vcn n1 vss vss}}
    MAP {model sg13_lv_pmos w 6 l 4 ng 1 pins {vcn ibias vdd vdd}}
    MRD {model sg13_lv_pmos w 6 l 0.5 ng 3 pins {vrail vrail vdd vdd}}
    MRS {model sg13_lv_nmos w 2 l 4 ng 1 pins {vrail vbn vss vss}}
    MKP {model sg13_lv_pmos w 3 l 4 ng 1 pins {vmid ibias vdd vdd}}
    MK {model sg13_lv_nmos w 1.05 l 2.5 ng 1 pins {vmid vmid vss vss}}
    CK {model sg13_lv_nmos w 10 l 9 ng 1 pins {vss vmid vss vss}}
    SKN {model sg13_lv_nmos w 1.8 l 0.13 ng 1 pins {d keep vmid vss}}
    SKP {model sg13_lv_pmos w 1 l 0.13 ng 1 pins {d keepb vmid vdd}}
    S1 {model sg13_lv_nmos w 1.8 l 0.13 ng 1 pins {d phi1a g vss}}
    SIN {model sg13_lv_nmos w 2 l 0.13 ng 1 pins {iin phi1 d vss}}
    SIP {model sg13_lv_pmos w 2 l 0.13 ng 1 pins {iin phi1b d vdd}}
    SON {model sg13_lv_nmos w 2 l 0.13 ng 1 pins {d phi2 iout vss}}
    SOP {model sg13_lv_pmos w 2 l 0.13 ng 1 pins {d phi2b iout vdd}}
}
logic {
    NK {gate nor2 pins {keep phi1 phi2 vdd vss}}
    IK {gate inverter pins {keepb keep vdd vss}}
    IP {gate inverter pins {phi1b phi1 vdd vss}}
    IQ {gate inverter pins {phi2b phi2 vdd vss}}
}
gates {
    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
    nor2 {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
}
bank {unit_w 0.15 l 0.13 fixed_units 2 rail vrail order {3 2 3 2 3 1 3 0 3 1 3 2 3 2 3}}
