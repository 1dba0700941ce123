* behavioural memory cell of stub_cell.spice, with a start-up error after a supply ramp

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* the clocks are read against the supply, which is held off zero here so that the operating
* point at a supply of 0 V stays defined
bfull full vss v = max(v(vdd, vss), 1m)
rfull full vss 1meg

* input port, wandering with the held sign while phi2 is high
vsense iin port 0
rin port level {r_in}
blevel level vss v = {v_mid} + 100n * v(ramp) * (v(sample) > 0.1 ? {wander_plus} : (v(sample) < -0.1 ? {wander_minus} : {wander_zero}))

* sample, 1 V for 10 uA
* it holds while the supply is below its full value, so that the ramp leaves no residue and the
* start-up error comes from the table alone
* the leak gives the held node a path to ground at the operating point of a dead supply
btrack vss sample i = 1p * u(v(vdd, vss) - 0.999 * {vdd}) * u2(v(phi1a, vss) / v(full)) * (1e5 * i(vsense) - v(sample)) / (1e5 * i(vsense) > v(sample) ? {tau_rise} : {tau_fall})
csample sample vss 1p
rsample sample vss 1e12

* time into the output phase, 1 V for 100 ns
bramp vss ramp i = 1p * (1e7 * u2(v(phi2, vss) / v(full)) - (1 - u2(v(phi2, vss) / v(full))) * v(ramp) / 0.2n)
cramp ramp vss 1p

* trim code
bcode code vss v = u(v(trim0, vss) - v(full) / 2) + 2 * u(v(trim1, vss) - v(full) / 2) + 4 * u(v(trim2, vss) - v(full) / 2) + 8 * u(v(trim3, vss) - v(full) / 2)
rcode code vss 1meg

* start-up error in nA, one value per period from startup_from, changing 1 ns before each period
bstartup startup vss v = pwl(time,
+ 0, 0, {startup_from - 1n}, 0, {startup_from}, {startup1}, {startup_from + 99n}, {startup1},
+ {startup_from + 100n}, {startup2}, {startup_from + 199n}, {startup2},
+ {startup_from + 200n}, {startup3}, {startup_from + 299n}, {startup3},
+ {startup_from + 300n}, {startup4}, {startup_from + 399n}, {startup4},
+ {startup_from + 400n}, {startup5}, {startup_from + 499n}, {startup5},
+ {startup_from + 500n}, {startup6}, {startup_from + 599n}, {startup6},
+ {startup_from + 600n}, {startup7}, {startup_from + 699n}, {startup7},
+ {startup_from + 700n}, {startup8}, {startup_from + 799n}, {startup8},
+ {startup_from + 800n}, {startup9}, {startup_from + 899n}, {startup9},
+ {startup_from + 900n}, {startup10}, {startup_from + 999n}, {startup10},
+ {startup_from + 1000n}, {startup11}, {startup_from + 1099n}, {startup11},
+ {startup_from + 1100n}, {startup12}, {startup_from + 1200n}, {startup12})
rstartup startup vss 1meg

* output during phi2, drifting with the held sign and at drift_zero while zero is held
bout vss iout i = u(v(phi2, vss) - v(full) / 2) * (-{gain} * 1e-5 * v(sample) + 1e-9 * (v(startup) + pwl(v(code), 0, {offset0}, 1, {offset1}, 2, {offset2}, 3, {offset3}, 4, {offset4}, 5, {offset5}, 6, {offset6}, 7, {offset7}, 8, {offset8}, 9, {offset9}, 10, {offset10}, 11, {offset11}, 12, {offset12}, 13, {offset13}, 14, {offset14}, 15, {offset15})) + 100n * v(ramp) * (v(sample) > 0.1 ? {drift_plus} : (v(sample) < -0.1 ? {drift_minus} : {drift_zero})))

* supply, with the bias current passed on from vdd
bsupply vdd vss i = {supply_base} + {supply_step} * v(code)
rbias vdd ibias 10k
.ends
