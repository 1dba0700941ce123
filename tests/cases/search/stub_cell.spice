* stub memory cell with a trim offset table

.subckt si_memory_cell vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias

* input at the track voltage
vsense iin vss 0.45
rbias vdd ibias 10k

* sample and hold
bsample sample vss v = i(vsense) * 1e5
shold sample held phi1a vss hold_switch
chold held vss 1p
.model hold_switch sw vt=0.6 vh=0 ron=1 roff=1e15

* trim code
bcode code vss v = u(v(trim0) - 0.5) + 2 * u(v(trim1) - 0.5) + 4 * u(v(trim2) - 0.5) + 8 * u(v(trim3) - 0.5)
rcode code vss 1meg

* output during phi2
bout vss iout i = (-v(held) * 1e-5 + 1e-9 * pwl(v(code), 0, {offset0}, 1, {offset1}, 2, {offset2}, 3, {offset3}, 4, {offset4}, 5, {offset5}, 6, {offset6}, 7, {offset7}, 8, {offset8}, 9, {offset9}, 10, {offset10}, 11, {offset11}, 12, {offset12}, 13, {offset13}, 14, {offset14}, 15, {offset15})) * u(v(phi2) - 0.6)
.ends
