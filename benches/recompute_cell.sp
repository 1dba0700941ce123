* recompute_cell: the memory cell's trim figures again, with real 400 ns reference tracks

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

* clocks, retimed by the control block
vphi1a phi1a 0 pulse({vdd} 0 39.9n 0.2n 0.2n 59.8n 100n)
vphi1 phi1 0 pulse({vdd} 0 41.9n 0.2n 0.2n 57.8n 100n)
vphi2 phi2 0 pulse(0 {vdd} 44.9n 0.2n 0.2n 49.8n 100n)

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* input, steered into a source at the track voltage while phi1 is low
iin 0 src pwl(0 0 1u 0)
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

* times from the first fall of phi1a, which ends the track that the operating point begins
let quiet_periods = 4
let step_period = 5
let long_track = 400n
let first_fall = 40n
let read_from = 20n
let read_to = 45n
let half = vsup / 2
set s_half = "$&half"
set s_vdd = "$&vsup"

let offs = vector(16)
let known = vector(16) * 0
let supp = vector(16)
let inlo = 10
let inhi = -10

* normal clocks from the first fall, shared by the code and step runs
let a = first_fall - 0.1n
set s_a = "$&a"
let a = first_fall + 1.9n
set s_b = "$&a"
let a = first_fall + 4.9n
set s_c = "$&a"
alter @vphi1a[pulse] = [ $s_vdd 0 $s_a 0.2n 0.2n 59.8n 100n ]
alter @vphi1[pulse] = [ $s_vdd 0 $s_b 0.2n 0.2n 57.8n 100n ]
alter @vphi2[pulse] = [ 0 $s_vdd $s_c 0.2n 0.2n 49.8n 100n ]

* offsets: codes 0 and 15, then a walk from the interpolated crossing until the sign turns
alter @iin[pwl] = [ 0 0 1u 0 ]
let last_fall = first_fall + quiet_periods * 100n
let a = last_fall + 5n + read_from
set s_from = "$&a"
let a = last_fall + 5n + read_to
set s_to = "$&a"
let a = last_fall - 100n
set s_period_from = "$&a"
set s_period_to = "$&last_fall"
let a = last_fall + 56n
set s_stop = "$&a"
let next = 0
let done = 0
let pair_low = -1
while done = 0
  let code = next
  set ci = "$&code"
  let rest = code
  let level = (rest - 2 * floor(rest / 2)) * vsup
  set v0 = "$&level"
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vsup
  set v1 = "$&level"
  let rest = floor(rest / 2)
  let level = (rest - 2 * floor(rest / 2)) * vsup
  set v2 = "$&level"
  let rest = floor(rest / 2)
  let level = rest * vsup
  set v3 = "$&level"
  alter vtrim0 $v0
  alter vtrim1 $v1
  alter vtrim2 $v2
  alter vtrim3 $v3

  tran 0.1n $s_stop 0 0.5n
  let zero_out = 1e99
  let zero_supply = 1e99
  let low = 1e99
  let high = 1e99
  meas tran zero_out avg i(vout) from=$s_from to=$s_to
  meas tran zero_supply avg i(vvdd) from=$s_period_from to=$s_period_to
  meas tran low min v(iin)
  meas tran high max v(iin)
  if zero_out > 1e98 | zero_supply > 1e98 | low > 1e98 | high > 1e98
    echo "bench error: a measure failed at code $ci"
    quit 1
  end
  set run = "$curplot"
  setplot const
  let offs[$ci] = {$run}.zero_out * 1e9
  let supp[$ci] = -{$run}.zero_supply * 1e6
  let known[$ci] = 1
  let inlo = min(inlo, {$run}.low)
  let inhi = max(inhi, {$run}.high)
  destroy $run
  let o = offs[$ci]
  echo "offset_at_code$ci = $&o"

  if code = 0
    let next = 15
  end
  if code = 15
    if offs[0] * offs[15] >= 0
      let done = 1
    else
      let guess = floor(15 * offs[0] / (offs[0] - offs[15]) + 0.5)
      let next = max(1, min(14, guess))
    end
  end
  if code > 0 & code < 15
    if offs[$ci] * offs[0] > 0
      let above = code + 1
      set cu = "$&above"
      if known[$cu] = 1
        let pair_low = code
        let done = 1
      else
        let next = above
      end
    else
      let below = code - 1
      set cd = "$&below"
      if known[$cd] = 1
        let pair_low = below
        let done = 1
      else
        let next = below
      end
    end
  end
end

* nearer of the two codes around zero, or the nearer end when there is no crossing
if pair_low < 0
  if abs(offs[0]) <= abs(offs[15])
    let code = 0
  else
    let code = 15
  end
else
  set cl = "$&pair_low"
  let pair_high = pair_low + 1
  set ch = "$&pair_high"
  if offs[$cl] * offs[0] <= 0 | offs[$ch] * offs[0] > 0
    echo "bench error: codes $cl and $ch do not straddle zero"
    quit 1
  end
  if abs(offs[$ch]) < abs(offs[$cl])
    let code = pair_high
  else
    let code = pair_low
  end
end
set ci = "$&code"
let rest = code
let level = (rest - 2 * floor(rest / 2)) * vsup
set v0 = "$&level"
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * vsup
set v1 = "$&level"
let rest = floor(rest / 2)
let level = (rest - 2 * floor(rest / 2)) * vsup
set v2 = "$&level"
let rest = floor(rest / 2)
let level = rest * vsup
set v3 = "$&level"
alter vtrim0 $v0
alter vtrim1 $v1
alter vtrim2 $v2
alter vtrim3 $v3

* step runs: each start value for five periods, then the step on a normal track
let step_fall = first_fall + step_period * 100n
let a = step_fall - 70n
set s_e1 = "$&a"
let a = step_fall - 69.9n
set s_e2 = "$&a"
let a = step_fall + 5n + read_from
set s_from = "$&a"
let a = step_fall + 5n + read_to
set s_to = "$&a"
let a = step_fall + 56n
set s_stop = "$&a"

let normal = vector(2)
let a = 0
while a < 2
  set s_dir = "$&a"
  if a = 0
    alter @iin[pwl] = [ 0 -10u $s_e1 -10u $s_e2 10u ]
  else
    alter @iin[pwl] = [ 0 10u $s_e1 10u $s_e2 -10u ]
  end
  tran 0.1n $s_stop 0 0.5n
  let stepped = 1e99
  let low = 1e99
  let high = 1e99
  meas tran stepped avg i(vout) from=$s_from to=$s_to
  meas tran low min v(iin)
  meas tran high max v(iin)
  if stepped > 1e98 | low > 1e98 | high > 1e98
    echo "bench error: a measure of step run $s_dir failed"
    quit 1
  end
  set run = "$curplot"
  setplot const
  let normal[$s_dir] = {$run}.stepped
  let inlo = min(inlo, {$run}.low)
  let inhi = max(inhi, {$run}.high)
  destroy $run
  let a = a + 1
end

* reference runs: the step 20 ns into the operating point's track, 400 ns of track after
* it, then one output phase stretched to 70 ns for the droop
let ref_fall = 20n + long_track
let stretched = 70n
let a = ref_fall - 0.1n
set s_a = "$&a"
let a = ref_fall + 1.9n
set s_b = "$&a"
let a = ref_fall + 4.9n
set s_c = "$&a"
let a = ref_fall + 5n + read_from
set s_from = "$&a"
let a = ref_fall + 5n + read_to
set s_to = "$&a"
let a = ref_fall + 5n + stretched + 5n
set s_stop = "$&a"
let a = stretched - 0.2n
set s_stretched = "$&a"

alter @vphi1a[pulse] = [ $s_vdd 0 $s_a 0.2n 0.2n 2u 4u ]
alter @vphi1[pulse] = [ $s_vdd 0 $s_b 0.2n 0.2n 2u 4u ]
alter @vphi2[pulse] = [ 0 $s_vdd $s_c 0.2n 0.2n $s_stretched 4u ]

let reference = vector(2)
let droop = vector(2)
let opening = vector(2)
let a = 0
while a < 2
  set s_dir = "$&a"
  if a = 0
    alter @iin[pwl] = [ 0 -10u 20n -10u 20.1n 10u ]
  else
    alter @iin[pwl] = [ 0 10u 20n 10u 20.1n -10u ]
  end
  tran 0.1n $s_stop 0 0.5n
  let settled = 1e99
  let rise_at = 1e99
  let fall_at = 1e99
  let low = 1e99
  let high = 1e99
  meas tran settled avg i(vout) from=$s_from to=$s_to
  meas tran rise_at when v(phi2)=$s_half rise=1
  meas tran fall_at when v(phi2)=$s_half fall=1
  meas tran low min v(iin)
  meas tran high max v(iin)
  if settled > 1e98 | rise_at > 1e98 | fall_at > 1e98 | low > 1e98 | high > 1e98
    echo "bench error: a measure of reference run $s_dir failed"
    quit 1
  end
  if fall_at - rise_at < stretched - 0.5n
    echo "bench error: the stretched output phase is shorter than 70 ns"
    quit 1
  end

  * 2 ns averages centred 15 and 65 ns into the phase, and the output 5 ns in
  let b = rise_at + 5n
  set s_p0 = "$&b"
  let b = rise_at + 14n
  set s_p1 = "$&b"
  let b = rise_at + 16n
  set s_p2 = "$&b"
  let b = rise_at + 64n
  set s_p3 = "$&b"
  let b = rise_at + 66n
  set s_p4 = "$&b"
  let first_out = 1e99
  let early = 1e99
  let late = 1e99
  meas tran first_out find i(vout) at=$s_p0
  meas tran early avg i(vout) from=$s_p1 to=$s_p2
  meas tran late avg i(vout) from=$s_p3 to=$s_p4
  if first_out > 1e98 | early > 1e98 | late > 1e98
    echo "bench error: a droop measure of reference run $s_dir failed"
    quit 1
  end
  set run = "$curplot"
  setplot const
  let reference[$s_dir] = {$run}.settled
  let droop[$s_dir] = {$run}.late - {$run}.early
  let opening[$s_dir] = {$run}.early - {$run}.first_out
  let inlo = min(inlo, {$run}.low)
  let inhi = max(inhi, {$run}.high)
  destroy $run
  let a = a + 1
end

* run 0 ends on plus 10 uA, run 1 on minus 10 uA
* values are copied between plots whole, since a string copy keeps only five digits
let offset_na = offs[$ci]
let supply_ua = supp[$ci]
let span = normal[0] - normal[1]
let gain_error_pct = 100 * abs(span + 20u) / 20u
let settling_rise_pct = 100 * abs(normal[0] - reference[0]) / 20u
let settling_fall_pct = 100 * abs(normal[1] - reference[1]) / 20u
let settling_pct = settling_rise_pct
if settling_fall_pct > settling_rise_pct
  let settling_pct = settling_fall_pct
end
let droop_plus_na = abs(droop[0]) * 1e9
let droop_minus_na = abs(droop[1]) * 1e9
let droop_na = droop_plus_na
if droop_minus_na > droop_plus_na
  let droop_na = droop_minus_na
end
let opening_na = abs(opening[0]) * 1e9
if abs(opening[1]) > abs(opening[0])
  let opening_na = abs(opening[1]) * 1e9
end
let iin_min_v = inlo
let iin_max_v = inhi
print offset_na gain_error_pct settling_pct settling_rise_pct settling_fall_pct droop_na droop_plus_na droop_minus_na opening_na supply_ua code iin_min_v iin_max_v
.endc
.end
