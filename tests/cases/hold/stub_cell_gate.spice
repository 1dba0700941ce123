* behavioural memory cell with a gate node g whose drift and slope to the output are parameters

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* input port at a fixed level
vsense iin port 0
rin port level 1k
vlevel level vss {v_mid}

* sample, 1 V for 10 uA, tracking while phi1a is high
btrack vss sample i = 1p * u2(v(phi1a, vss) / v(vdd, vss)) * (1e5 * i(vsense) - v(sample)) / 1n
csample sample vss 1p

* time into the output phase, 1 V for 100 ns, as in the stub of the trim bench
bramp vss ramp i = 1p * (1e7 * u2(v(phi2, vss) / v(vdd, vss)) - (1 - u2(v(phi2, vss) / v(vdd, vss))) * v(ramp) / 0.2n)
cramp ramp vss 1p

* gate, drifting in the output phase at a rate that follows the held sign
bg g vss v = {g_mid} + {g_span} * v(sample) + 100n * v(ramp) * (v(sample) > 0.1 ? {g_drift_plus} : {g_drift_minus})

* output during phi2 from g, with a drift and an opening transient of its own
bout vss iout i = u(v(phi2, vss) - v(vdd, vss) / 2) * (-{gm} * (v(g) - {g_mid}) + 100n * v(ramp) * (v(sample) > 0.1 ? {out_drift_plus} : {out_drift_minus}) + (v(sample) > 0.1 ? {open_plus} : {open_minus}) * exp(-100n * v(ramp) / {open_tau}))

rbias vdd ibias 10k
.ends
