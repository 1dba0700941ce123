* behavioural memory cell of stub_cell.spice, with a wander that grows with the time into the run

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* input port, wandering with the held sign while phi2 is high
* the wander grows by creep each second into the run and rides the ramp, so that it also rises
* and decays with the output phase and never moves the input while it is tracked
vsense iin port 0
rin port level {r_in}
blevel level vss v = {v_mid} + 100n * v(ramp) * ((v(sample) > 0.1 ? {wander_plus} : (v(sample) < -0.1 ? {wander_minus} : {wander_zero})) + {creep} * time)

* sample, 1 V for 10 uA
* the gate follows the phi1a edge linearly, so that tracking starts and stops in effect at the
* half-supply crossing whatever time step the simulator takes
btrack vss sample i = 1p * u2(v(phi1a, vss) / v(vdd, vss)) * (1e5 * i(vsense) - v(sample)) / (1e5 * i(vsense) > v(sample) ? {tau_rise} : {tau_fall})
csample sample vss 1p

* time into the output phase, 1 V for 100 ns
* it grows with the phi2 edge and decays at 0.2 ns while phi2 is low, so that it starts in effect
* at the half-supply crossing and is back at zero before the next track
bramp vss ramp i = 1p * (1e7 * u2(v(phi2, vss) / v(vdd, vss)) - (1 - u2(v(phi2, vss) / v(vdd, vss))) * v(ramp) / 0.2n)
cramp ramp vss 1p

* trim code
bcode code vss v = u(v(trim0, vss) - v(vdd, vss) / 2) + 2 * u(v(trim1, vss) - v(vdd, vss) / 2) + 4 * u(v(trim2, vss) - v(vdd, vss) / 2) + 8 * u(v(trim3, vss) - v(vdd, vss) / 2)
rcode code vss 1meg

* output during phi2, drifting with the held sign
bout vss iout i = u(v(phi2, vss) - v(vdd, vss) / 2) * (-{gain} * 1e-5 * v(sample) + 1e-9 * pwl(v(code), 0, {offset0}, 1, {offset1}, 2, {offset2}, 3, {offset3}, 4, {offset4}, 5, {offset5}, 6, {offset6}, 7, {offset7}, 8, {offset8}, 9, {offset9}, 10, {offset10}, 11, {offset11}, 12, {offset12}, 13, {offset13}, 14, {offset14}, 15, {offset15}) + 100n * v(ramp) * (v(sample) > 0.1 ? {drift_plus} : (v(sample) < -0.1 ? {drift_minus} : 0)))

* supply, with the bias current passed on from vdd
bsupply vdd vss i = {supply_base} + {supply_step} * v(code)
rbias vdd ibias 10k
.ends
