name probe_cell
process {kit ihp-sg13g2 nmos sg13_lv_nmos pmos sg13_lv_pmos vdd 1.2}
devices {
    M1 {model sg13_lv_nmos w 5 l 2.5 ng 1}
    CS {model cap_cmim w 16 l 16}
    M3 {model sg13_lv_pmos w 24 l 4 ng 4}
    S1 {model sg13_lv_nmos w 1 l 0.13 ng 1}
}
gates {
    inverter {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
    nor2 {nmos {w 0.5 l 0.13} pmos {w 1 l 0.13}}
}
