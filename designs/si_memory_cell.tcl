name si_memory_cell
process {kit ihp-sg13g2 nmos sg13_lv_nmos pmos sg13_lv_pmos vdd 1.2}
devices {
    M1 {model sg13_lv_nmos w 2.5 l 1.25 ng 1}
    CS {model cap_cmim w 15 l 15}
    M2 {model sg13_lv_nmos w 8 l 0.3 ng 1}
    M4 {model sg13_lv_pmos w 16 l 0.5 ng 1}
    M3 {model sg13_lv_pmos w 24 l 4 ng 4}
    CB {model sg13_lv_pmos w 40 l 9 ng 4}
    MR {model sg13_lv_pmos w 6 l 4 ng 1}
    MB1 {model sg13_lv_pmos w 3 l 4 ng 1}
    MB2 {model sg13_lv_nmos w 1 l 4 ng 1}
    MB3 {model sg13_lv_nmos w 1 l 4 ng 1}
    MB4 {model sg13_lv_pmos w 0.6 l 4 ng 1}
    CP {model sg13_lv_pmos w 8 l 6 ng 1}
    MA {model sg13_lv_nmos w 5 l 1 ng 1}
    MAP {model sg13_lv_pmos w 12 l 4 ng 1}
    MKP {model sg13_lv_pmos w 3 l 4 ng 1}
    MK {model sg13_lv_nmos w 1.05 l 2.5 ng 1}
    CK {model sg13_lv_nmos w 10 l 9 ng 1}
    SKN {model sg13_lv_nmos w 1.8 l 0.13 ng 1}
    SKP {model sg13_lv_pmos w 1 l 0.13 ng 1}
    S1 {model sg13_lv_nmos w 1.8 l 0.13 ng 1}
    SIN {model sg13_lv_nmos w 2 l 0.13 ng 1}
    SIP {model sg13_lv_pmos w 2 l 0.13 ng 1}
    SON {model sg13_lv_nmos w 2 l 0.13 ng 1}
    SOP {model sg13_lv_pmos w 2 l 0.13 ng 1}
}
gates {
    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
    nor2 {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
}
bank {unit_w 0.15 l 0.13 fixed_units 2 order {3 2 3 2 3 1 3 0 3 1 3 2 3 2 3}}
