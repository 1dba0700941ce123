* behavioural memory cell for the headroom deck, with M1's gate and drain as nodes g and d

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* output voltage as a part of the way from v_low to v_high
bspan span vss v = (v(iout, vss) - {v_low}) / ({v_high} - {v_low})
rspan span vss 1meg

* J out of iout, and the gate and drain of M1
* the gate is fed through a resistor, since the deck's .ic holds g at 0 V in the operating point
bout vss iout i = {j_low} + ({j_high} - {j_low}) * v(span)
bgate gset vss v = {g_low} + ({g_high} - {g_low}) * v(span)
rgate gset g 1k
bdrain d vss v = v(iout, vss) - {d_drop}

* the bias current passed on from vdd
rbias vdd ibias 10k
.ends
