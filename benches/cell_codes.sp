* cell_codes: memory cell offset at every trim code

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

* input: zero, one period from a tracked operating point per code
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
save i(vout) v(iin)

let offs = vector(16)
let code = 0
while code < 16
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
  meas tran held_0 avg i(vout) from=84.9n to=94.9n
  * meas avg reads a window past the end of the run as zero, or as the part that was run
  let run_end = time[length(time) - 1]
  if run_end < 94.9n
    echo "bench error: the run at code $ci ended before its read window closed"
    quit 1
  end
  if held_0 > 1e98
    echo "bench error: a measure failed at code $ci"
    quit 1
  end
  set s_0 = "$&held_0"
  destroy $curplot
  setplot const
  let offs[$ci] = $s_0 * 1e9
  let o = offs[$ci]
  echo "offset_na_code$ci = $&o"
  let code = code + 1
end

let steps = offs[0,14] - offs[1,15]
let step_min_na = vecmin(steps)
let step_max_na = vecmax(steps)
let step_largest_na = vecmax(abs(steps))
let step_mean_na = (offs[0] - offs[15]) / 15
if step_mean_na = 0
  echo "bench error: codes 0 and 15 hold the same offset"
  quit 1
end
let code0_steps = offs[0] / step_mean_na

* bank weight
let bank_weight = -1
let bank_weight_bit = -1
let bit = 0
while bit < 4
  let weight = 2^bit
  let bit_step = 0
  let code = 0
  while code < 16
    let clear = floor(code / weight) - 2 * floor(code / (2 * weight)) = 0
    if clear
      let bit_step = bit_step + (offs[code] - offs[code + weight]) / 8
    end
    let code = code + 1
  end
  let deviation = abs(bit_step / step_mean_na - weight)

  * a later bit takes the pick only when it lies more than 1e-9 steps above, so that
  * deviations equal by hand but apart by rounding keep the first bit
  if deviation > bank_weight + 1e-9
    let bank_weight = deviation
    let bank_weight_bit = bit
  end
  let bit = bit + 1
end

* print gives a negative number only six digits, and the stub tests read these figures to 1e-6
set numdgt=10
print step_min_na step_max_na step_largest_na step_mean_na code0_steps bank_weight bank_weight_bit
.endc
.end
