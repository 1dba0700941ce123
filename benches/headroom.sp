* headroom: output current against the output voltage, M1 off

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.temp 27
.param vdd=1.2
.param vtrack=0.45

vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u

* clocks held in the output phase
vphi1 phi1 0 0
vphi1a phi1a 0 0
vphi2 phi2 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
viin iin 0 {vtrack}
vforce iout 0 0.3

* hold the storage node at 0 V in the operating point, because left floating it
* settles at 0.15 to 0.3 V, where M1 at 125 C carries up to several uA
.ic v(xdut.g)=0

.control
set num_threads=1

tran 0.1n 2n 0 0.5n
let j_low = i(vforce)[0]
let g_low = v(xdut.g)[length(time) - 1]
let d_low = v(xdut.d)[0]
set s_j = "$&j_low"
set s_g = "$&g_low"
set s_d = "$&d_low"
destroy $curplot

alter vforce 0.6
tran 0.1n 2n 0 0.5n
let j_high_ua = i(vforce)[0] * 1e6
let g_v = max($s_g, v(xdut.g)[length(time) - 1])
let d_low_v = $s_d
let d_high_v = v(xdut.d)[0]
let j_low_ua = $s_j * 1e6
let j_move_na = (j_high_ua - j_low_ua) * 1e3
print g_v d_low_v d_high_v j_low_ua j_high_ua j_move_na
.endc
.end
