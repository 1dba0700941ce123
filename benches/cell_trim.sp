* cell_trim: memory cell at its best trim code

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.csparam vsup={vdd}
.options method=gear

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

* input: minus 10, plus 10, minus 10 and 0 uA, one period each
iin 0 src pwl(0 -10u 99.9n -10u 100.1n 10u 199.9n 10u 200.1n -10u 299.9n -10u 300.1n 0)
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
xload load load vss vss sg13_lv_nmos w=2.5u l=1.25u ng=1

.control
set num_threads=1
save i(vout) v(iin) i(vvdd)

* reference transient: track and output phase lengths, droop window from the rise of phi2
let track_long = 400n
let output_long = 60n
let droop_from = 5n
let droop_length = 50n

if droop_from < 0 | droop_from + droop_length > output_long
  echo "bench error: the droop window does not lie inside its output phase"
  quit 1
end

let offs = vector(16)
let outp = vector(16)
let outm = vector(16)
let supp = vector(16)
let inlo = 10
let inhi = -10
let lo = 0
let hi = 15
let slope = 0
let step = 0
let code = 0

* search: codes 0 and 15, then successive approximation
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
  let bit = code - 2 * floor(code / 2)
  set v0 = "$&bit"
  let bit = floor(code / 2) - 2 * floor(code / 4)
  set v1 = "$&bit"
  let bit = floor(code / 4) - 2 * floor(code / 8)
  set v2 = "$&bit"
  let bit = floor(code / 8)
  set v3 = "$&bit"
  alter vtrim0 $v0
  alter vtrim1 $v1
  alter vtrim2 $v2
  alter vtrim3 $v3

  tran 0.1n 400n 0 0.5n
  let held_p = 1e99
  let held_m = 1e99
  let held_0 = 1e99
  let ivdd = 1e99
  let vin_min = 1e99
  let vin_max = 1e99
  meas tran held_p avg i(vout) from=185n to=195n
  meas tran held_m avg i(vout) from=285n to=295n
  meas tran held_0 avg i(vout) from=385n to=395n
  meas tran ivdd avg i(vvdd) from=300n to=400n
  meas tran vin_min min v(iin)
  meas tran vin_max max v(iin)
  if held_p > 1e98 | held_m > 1e98 | held_0 > 1e98 | ivdd > 1e98 | vin_min > 1e98 | vin_max > 1e98
    echo "bench error: a measure failed at code $ci"
    quit 1
  end
  set s_p = "$&held_p"
  set s_m = "$&held_m"
  set s_0 = "$&held_0"
  set s_i = "$&ivdd"
  set s_lo = "$&vin_min"
  set s_hi = "$&vin_max"
  destroy $curplot
  setplot const
  let offs[$ci] = $s_0 * 1e9
  let outp[$ci] = $s_p
  let outm[$ci] = $s_m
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
let bit = code - 2 * floor(code / 2)
set v0 = "$&bit"
let bit = floor(code / 2) - 2 * floor(code / 4)
set v1 = "$&bit"
let bit = floor(code / 4) - 2 * floor(code / 8)
set v2 = "$&bit"
let bit = floor(code / 8)
set v3 = "$&bit"
alter vtrim0 $v0
alter vtrim1 $v1
alter vtrim2 $v2
alter vtrim3 $v3

* settling reference and droop: the same steps after a long track, read in a long output phase
let period = track_long + output_long + 10n
let t1 = 2n + track_long + 2n - 0.1n
let w1 = period - track_long - 2.2n
let t1a = 2n + track_long - 0.1n
let w1a = period - track_long - 0.2n
let t2 = 2n + track_long + 5n - 0.1n
let w2 = output_long - 0.2n
let rise2 = 2n + track_long + 5n
let stop = 3 * period
let ref_from = rise2 + 38n
let ref_to = rise2 + 48n
set s_per = "$&period"
set s_t1 = "$&t1"
set s_w1 = "$&w1"
set s_t1a = "$&t1a"
set s_w1a = "$&w1a"
set s_t2 = "$&t2"
set s_w2 = "$&w2"
set s_vdd = "$&vsup"
alter @vphi1[pulse] = [ $s_vdd 0 $s_t1 0.2n 0.2n $s_w1 $s_per ]
alter @vphi1a[pulse] = [ $s_vdd 0 $s_t1a 0.2n 0.2n $s_w1a $s_per ]
alter @vphi2[pulse] = [ 0 $s_vdd $s_t2 0.2n 0.2n $s_w2 $s_per ]
let e1 = period - 0.1n
let e2 = period + 0.1n
let e3 = 2 * period - 0.1n
let e4 = 2 * period + 0.1n
set s_e1 = "$&e1"
set s_e2 = "$&e2"
set s_e3 = "$&e3"
set s_e4 = "$&e4"
alter @iin[pwl] = [ 0 -10u $s_e1 -10u $s_e2 10u $s_e3 10u $s_e4 -10u ]
set s_stop = "$&stop"
let a = period + ref_from
set s_rp_from = "$&a"
let a = period + ref_to
set s_rp_to = "$&a"
let a = 2 * period + ref_from
set s_rm_from = "$&a"
let a = 2 * period + ref_to
set s_rm_to = "$&a"
let a = period + rise2 + droop_from
set s_dp_start = "$&a"
let a = period + rise2 + droop_from + droop_length
set s_dp_end = "$&a"
let a = 2 * period + rise2 + droop_from
set s_dm_start = "$&a"
let a = 2 * period + rise2 + droop_from + droop_length
set s_dm_end = "$&a"

tran 0.1n $s_stop 0 0.5n
let ref_p = 1e99
let ref_m = 1e99
let droop_p_start = 1e99
let droop_p_end = 1e99
let droop_m_start = 1e99
let droop_m_end = 1e99
let vin_min = 1e99
let vin_max = 1e99
meas tran ref_p avg i(vout) from=$s_rp_from to=$s_rp_to
meas tran ref_m avg i(vout) from=$s_rm_from to=$s_rm_to
meas tran droop_p_start find i(vout) at=$s_dp_start
meas tran droop_p_end find i(vout) at=$s_dp_end
meas tran droop_m_start find i(vout) at=$s_dm_start
meas tran droop_m_end find i(vout) at=$s_dm_end
meas tran vin_min min v(iin)
meas tran vin_max max v(iin)
if ref_p > 1e98 | ref_m > 1e98 | droop_p_start > 1e98 | droop_p_end > 1e98 | droop_m_start > 1e98 | droop_m_end > 1e98 | vin_min > 1e98 | vin_max > 1e98
  echo "bench error: a measure of the reference transient failed"
  quit 1
end
set s_rp = "$&ref_p"
set s_rm = "$&ref_m"
let a = abs(droop_p_end - droop_p_start)
set s_dp = "$&a"
let a = abs(droop_m_end - droop_m_start)
set s_dm = "$&a"
set s_lo = "$&vin_min"
set s_hi = "$&vin_max"
setplot const

let iin_min_v = min(inlo, $s_lo)
let iin_max_v = max(inhi, $s_hi)
if iin_min_v < 0 | iin_max_v > vsup
  echo "bench error: iin left 0 to vdd"
  quit 1
end

let offset_na = offs[$ci]
let gain_error_pct = abs(1 - (outp[$ci] - outm[$ci]) / -20u) * 100
let settling_pct = max(abs(outp[$ci] - $s_rp), abs(outm[$ci] - $s_rm)) / 20u * 100
let droop_na = max($s_dp, $s_dm) * 1e9
let supply_ua = supp[$ci]
print offset_na gain_error_pct settling_pct droop_na supply_ua code iin_min_v iin_max_v
.endc
.end
