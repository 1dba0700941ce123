* hold_drift: the drift of g over the droop window of cell_trim, against the droop it gives

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.param code=4
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}
.csparam trim_code={code}
.csparam vsup={vdd}
.options method=gear klu

vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u

* clocks of cell_trim's step transients, one track from the operating point and a 70 ns output phase
vphi1 phi1 0 pulse({vdd} 0 3.9n 0.2n 0.2n 1u 2u)
vphi1a phi1a 0 pulse({vdd} 0 1.9n 0.2n 0.2n 1u 2u)
vphi2 phi2 0 pulse(0 {vdd} 6.9n 0.2n 0.2n 69.8n 2u)

vtrim0 trim0 0 {vdd * bit0}
vtrim1 trim1 0 {vdd * bit1}
vtrim2 trim2 0 {vdd * bit2}
vtrim3 trim3 0 {vdd * bit3}

iin 0 src pwl(0 10u 1u 10u)
csrc src 0 50f
sin src iin phi1 0 steer_in
sdump src dump phi1 0 steer_dump
vdump dump 0 {vtrack}
.model steer_in sw vt={0.25*vdd} vh=0 ron=10 roff=1e12
.model steer_dump sw vt={0.9*vdd} vh=0 ron=1e12 roff=10

vout iout load 0
iload vload load 20u
vload vload 0 {vdd}
xload load load vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1

.control
set num_threads=1
save i(vout) v(xdut.g) v(phi2)

* 2 ns averages centred 15 and 65 ns after phi2 rises, as in cell_trim
let first_from = 6.9n + 14n
let first_to = 6.9n + 16n
let last_from = 6.9n + 64n
let last_to = 6.9n + 66n
set s_ff = "$&first_from"
set s_ft = "$&first_to"
set s_lf = "$&last_from"
set s_lt = "$&last_to"
let a = 6.9n + 5n
set s_at5 = "$&a"
let a = 6.9n + 6n
set s_at6 = "$&a"
let half = vsup / 2
set s_half = "$&half"

* held inputs, and half a microampere less of each for the slope from g to the output
* g's movement is read against its first average, since meas keeps seven digits
let inputs = vector(4)
let inputs[0] = 10u
let inputs[1] = -10u
let inputs[2] = 9.5u
let inputs[3] = -9.5u
let out_first = vector(4)
let out_last = vector(4)
let g_first = vector(4)
let g_last = vector(4)
let out_at5 = vector(4)
let out_at6 = vector(4)

let run = 0
while run < 4
  set s_run = "$&run"
  let a = inputs[run]
  set s_in = "$&a"
  alter @iin[pwl] = [ 0 $s_in 1u $s_in ]
  tran 0.1n 80n 0 0.5n
  let p5 = 1e99
  let p6 = 1e99
  let o1 = 1e99
  let o2 = 1e99
  let v1 = 1e99
  let v2 = 1e99
  let phase_end = 1e99
  meas tran p5 find i(vout) at=$s_at5
  meas tran p6 find i(vout) at=$s_at6
  meas tran o1 avg i(vout) from=$s_ff to=$s_ft
  meas tran o2 avg i(vout) from=$s_lf to=$s_lt
  meas tran v1 avg v(xdut.g) from=$s_ff to=$s_ft
  let g_moved = v(xdut.g) - v1
  meas tran v2 avg g_moved from=$s_lf to=$s_lt
  meas tran phase_end when v(phi2)=$s_half fall=1
  if p5 > 1e98 | p6 > 1e98 | o1 > 1e98 | o2 > 1e98 | v1 > 1e98 | v2 > 1e98 | phase_end > 1e98
    echo "bench error: a measure of run $s_run failed"
    quit 1
  end
  if phase_end < last_to
    echo "bench error: the output phase ends inside the window"
    quit 1
  end
  set plot_name = "$curplot"
  setplot const
  let out_first[$s_run] = {$plot_name}.o1
  let out_at5[$s_run] = {$plot_name}.p5
  let out_at6[$s_run] = {$plot_name}.p6
  let out_last[$s_run] = {$plot_name}.o2
  let g_first[$s_run] = {$plot_name}.v1
  let g_last[$s_run] = {$plot_name}.v1 + {$plot_name}.v2
  destroy $plot_name
  let run = run + 1
end

* plus and minus name the tracked input, and the slope from g to the output comes from the
* two held inputs of each sign
let slope_plus = (out_first[0] - out_first[2]) / (g_first[0] - g_first[2])
let slope_minus = (out_first[1] - out_first[3]) / (g_first[1] - g_first[3])
let droop_plus_na = abs(out_last[0] - out_first[0]) * 1e9
let droop_minus_na = abs(out_last[1] - out_first[1]) * 1e9
let g_change_plus_uv = (g_last[0] - g_first[0]) * 1e6
let g_change_minus_uv = (g_last[1] - g_first[1]) * 1e6
let gm_plus_us = abs(slope_plus) * 1e6
let gm_minus_us = abs(slope_minus) * 1e6
let g_share_plus_na = abs(g_change_plus_uv * gm_plus_us) * 1e-3
let g_share_minus_na = abs(g_change_minus_uv * gm_minus_us) * 1e-3
* opening transient of the held input with the larger one, 5 and 6 ns into the phase against
* the window's first average, and its time constant where it decays without turning
let open5_plus = out_at5[0] - out_first[0]
let open6_plus = out_at6[0] - out_first[0]
let open5_minus = out_at5[1] - out_first[1]
let open6_minus = out_at6[1] - out_first[1]
let open5 = open5_plus
let open6 = open6_plus
if abs(open5_minus) > abs(open5_plus)
  let open5 = open5_minus
  let open6 = open6_minus
end
if open5 * open6 <= 0 | abs(open6) >= abs(open5)
  echo "bench error: the opening transient turns or grows between 5 and 6 ns"
  quit 1
end
let opening_plus_na = abs(open5_plus) * 1e9
let opening_minus_na = abs(open5_minus) * 1e9
let opening_tau_ns = 1 / ln(open5 / open6)
let code = trim_code
print droop_plus_na droop_minus_na g_change_plus_uv g_change_minus_uv gm_plus_us gm_minus_us g_share_plus_na g_share_minus_na opening_plus_na opening_minus_na opening_tau_ns code
.endc
.end
