* cell_trim: memory cell at its best trim code

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.csparam vsup={vdd}
.options method=gear klu

vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u

* clocks, starting in the track phase so that the operating point is a tracked state
vphi1 phi1 0 pulse({vdd} 0 43.9n 0.2n 0.2n 57.8n 100n)
vphi1a phi1a 0 pulse({vdd} 0 41.9n 0.2n 0.2n 59.8n 100n)
vphi2 phi2 0 pulse(0 {vdd} 46.9n 0.2n 0.2n 49.8n 100n)

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* input: zero during the search, then full-scale steps
iin 0 src pwl(0 0 100n 0)
csrc src 0 50f
sin src iin phi1 0 steer_in
sdump src dump phi1 0 steer_dump
vdump dump 0 {vtrack}
.model steer_in sw vt={0.25*vdd} vh=0 ron=10 roff=1e12
.model steer_dump sw vt={0.9*vdd} vh=0 ron=1e12 roff=10

* load: a diode of M1's size fed by J
vout iout load 0
iload vload load 20u
vload vload 0 {vdd}
xload load load vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1

.control
set num_threads=1
save i(vout) v(iin) v(phi2) i(vvdd)

* stretched output phase and droop window, from the rise of phi2
* the window opens 15 ns in, where the opening transient of the output phase has fallen far
* under 1 nA, and each end is a 2 ns average centred on it
let output_long = 70n
let opening_at = 5n
let droop_from = 15n
let droop_length = 50n
let droop_average = 2n

let offs = vector(16)
let supp = vector(16)
let inlo = 10
let inhi = -10
let lo = 0
let hi = 15
let slope = 0
let step = 0
let code = 0

* search: one period at zero input from a tracked operating point per code
while step < 6
  if step = 1
    let code = 15
  end
  if step > 1
    if hi - lo < 2
      break
    end
    let code = floor((lo + hi) / 2)
  end
  set ci = "$&code"
  let level = (code - 2 * floor(code / 2)) * vsup
  set v0 = "$&level"
  let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
  set v1 = "$&level"
  let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
  set v2 = "$&level"
  let level = floor(code / 8) * vsup
  set v3 = "$&level"
  alter vtrim0 $v0
  alter vtrim1 $v1
  alter vtrim2 $v2
  alter vtrim3 $v3

  tran 0.1n 100n 0 0.5n
  let held_0 = 1e99
  let ivdd = 1e99
  let vin_min = 1e99
  let vin_max = 1e99
  meas tran held_0 avg i(vout) from=84.9n to=94.9n
  meas tran ivdd avg i(vvdd) from=0 to=100n
  meas tran vin_min min v(iin)
  meas tran vin_max max v(iin)
  if held_0 > 1e98 | ivdd > 1e98 | vin_min > 1e98 | vin_max > 1e98
    echo "bench error: a measure failed at code $ci"
    quit 1
  end
  set s_0 = "$&held_0"
  set s_i = "$&ivdd"
  set s_lo = "$&vin_min"
  set s_hi = "$&vin_max"
  destroy $curplot
  setplot const
  let offs[$ci] = $s_0 * 1e9
  let supp[$ci] = -$s_i * 1e6
  let inlo = min(inlo, $s_lo)
  let inhi = max(inhi, $s_hi)

  if step = 1
    let slope = offs[15] - offs[0]
  end
  if step > 1
    if (offs[$ci] > 0 & slope < 0) | (offs[$ci] < 0 & slope > 0)
      let lo = code
    else
      let hi = code
    end
  end
  let step = step + 1
end

if abs(offs[lo]) <= abs(offs[hi])
  let code = lo
else
  let code = hi
end
set ci = "$&code"
let level = (code - 2 * floor(code / 2)) * vsup
set v0 = "$&level"
let level = (floor(code / 2) - 2 * floor(code / 4)) * vsup
set v1 = "$&level"
let level = (floor(code / 4) - 2 * floor(code / 8)) * vsup
set v2 = "$&level"
let level = floor(code / 8) * vsup
set v3 = "$&level"
alter vtrim0 $v0
alter vtrim1 $v1
alter vtrim2 $v2
alter vtrim3 $v3

* step transients at the best code
* the operating point tracks the first input for good and stands in for the 400 ns reference
* track, so the stretched output phase gives the reference and the droop, and the second
* period tracks the step for the normal 40 ns
let phi2_rise = 6.9n
let phi1_rise = phi2_rise + output_long + 5n
let period = phi1_rise + 42n - 3.9n
let w1 = phi1_rise - 4.1n
let w1a = phi1_rise - 2.1n
let w2 = output_long - 0.2n
let at_step = phi1_rise - 3n
let read_ref = phi2_rise + 38n
let read_held = period + phi2_rise + 38n
let opening_point = phi2_rise + opening_at
let droop_start = phi2_rise + droop_from
let droop_end = droop_start + droop_length
let first_from = droop_start - droop_average / 2
let first_to = droop_start + droop_average / 2
let last_from = droop_end - droop_average / 2
let last_to = droop_end + droop_average / 2
let stop = read_held + 10n
set s_per = "$&period"
set s_w1 = "$&w1"
set s_w1a = "$&w1a"
set s_w2 = "$&w2"
set s_vdd = "$&vsup"
alter @vphi1[pulse] = [ $s_vdd 0 3.9n 0.2n 0.2n $s_w1 $s_per ]
alter @vphi1a[pulse] = [ $s_vdd 0 1.9n 0.2n 0.2n $s_w1a $s_per ]
alter @vphi2[pulse] = [ 0 $s_vdd 6.9n 0.2n 0.2n $s_w2 $s_per ]
let a = at_step - 0.1n
set s_e1 = "$&a"
let a = at_step + 0.1n
set s_e2 = "$&a"
let a = read_ref + 10n
set s_ref_to = "$&a"
let a = read_held + 10n
set s_held_to = "$&a"
set s_ref_from = "$&read_ref"
set s_held_from = "$&read_held"
set s_opening = "$&opening_point"
set s_first_from = "$&first_from"
set s_first_to = "$&first_to"
set s_last_from = "$&last_from"
set s_last_to = "$&last_to"
set s_stop = "$&stop"
let a = vsup / 2
set s_half = "$&a"

let refs = vector(2)
let helds = vector(2)
let droops = vector(2)
let openings = vector(2)
let direction = 0
while direction < 2
  if direction = 0
    alter @iin[pwl] = [ 0 -10u $s_e1 -10u $s_e2 10u ]
  else
    alter @iin[pwl] = [ 0 10u $s_e1 10u $s_e2 -10u ]
  end
  tran 0.1n $s_stop 0 0.5n
  let ref = 1e99
  let held = 1e99
  let out_opening = 1e99
  let out_start = 1e99
  let out_end = 1e99
  let vin_min = 1e99
  let vin_max = 1e99
  let phase_start = 1e99
  let phase_end = 1e99
  meas tran ref avg i(vout) from=$s_ref_from to=$s_ref_to
  meas tran held avg i(vout) from=$s_held_from to=$s_held_to
  meas tran out_opening find i(vout) at=$s_opening
  meas tran out_start avg i(vout) from=$s_first_from to=$s_first_to
  meas tran out_end avg i(vout) from=$s_last_from to=$s_last_to
  meas tran vin_min min v(iin)
  meas tran vin_max max v(iin)
  meas tran phase_start when v(phi2)=$s_half rise=1
  meas tran phase_end when v(phi2)=$s_half fall=1
  if ref > 1e98 | held > 1e98 | out_opening > 1e98 | out_start > 1e98 | out_end > 1e98 | vin_min > 1e98 | vin_max > 1e98 | phase_start > 1e98 | phase_end > 1e98
    echo "bench error: a measure of a step transient failed"
    quit 1
  end

  * the window is checked against the phase that the clock actually ran
  if phase_start > opening_point | phase_start > first_from | phase_end < last_to
    echo "bench error: the droop window does not lie inside the output phase"
    quit 1
  end
  set s_ref = "$&ref"
  set s_held = "$&held"
  let a = abs(out_end - out_start)
  set s_droop = "$&a"
  let a = abs(out_start - out_opening)
  set s_opening_change = "$&a"
  set s_lo = "$&vin_min"
  set s_hi = "$&vin_max"
  set s_dir = "$&direction"
  destroy $curplot
  setplot const
  let refs[$s_dir] = $s_ref
  let helds[$s_dir] = $s_held
  let droops[$s_dir] = $s_droop
  let openings[$s_dir] = $s_opening_change
  let inlo = min(inlo, $s_lo)
  let inhi = max(inhi, $s_hi)
  let direction = direction + 1
end

let iin_min_v = inlo
let iin_max_v = inhi

* direction 0 starts at minus 10 uA and ends at plus 10 uA, direction 1 the other way
let ref_minus = refs[0]
let ref_plus = refs[1]
let out_plus = helds[0]
let out_minus = helds[1]
let offset_na = offs[$ci]
let gain_error_pct = abs(1 - (out_plus - out_minus) / -20u) * 100
let settling_rise_pct = abs(out_plus - ref_plus) / 20u * 100
let settling_fall_pct = abs(out_minus - ref_minus) / 20u * 100
let settling_pct = max(settling_rise_pct, settling_fall_pct)
let droop_na = max(droops[0], droops[1]) * 1e9
let opening_na = max(openings[0], openings[1]) * 1e9
let supply_ua = supp[$ci]
print offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct droop_na opening_na supply_ua code iin_min_v iin_max_v
.endc
.end
