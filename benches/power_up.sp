* power_up: memory cell held output after the supply ramps up

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.param ramp=1u
.param code=8
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}
.csparam vsup={vdd}
.csparam ramp_end={ramp}
.csparam trim_code={code}
.options method=gear klu

vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u

* clocks at the level of the ramping supply
* each pattern runs from 0 to 1 and starts in the track phase, so that the operating point of
* the reference is a tracked state
vclock1 clock1 0 pulse(1 0 43.9n 0.2n 0.2n 57.8n 100n)
vclock1a clock1a 0 pulse(1 0 41.9n 0.2n 0.2n 59.8n 100n)
vclock2 clock2 0 pulse(0 1 46.9n 0.2n 0.2n 49.8n 100n)
bphi1 phi1 0 v = v(vdd) * v(clock1)
bphi1a phi1a 0 v = v(vdd) * v(clock1a)
bphi2 phi2 0 v = v(vdd) * v(clock2)

* trim pins, a set bit at the supply
btrim0 trim0 0 v = v(vdd) * {bit0}
btrim1 trim1 0 v = v(vdd) * {bit1}
btrim2 trim2 0 v = v(vdd) * {bit2}
btrim3 trim3 0 v = v(vdd) * {bit3}

* input: zero, steered off the pin while phi1 is low
* the steering switches on the clock pattern, so that it changes at the same point of each
* edge as in the other benches, and the dump level scales with the supply so that it never holds
* the pin above a supply that is still low
iin 0 src 0
csrc src 0 50f
sin src iin clock1 0 steer_in
sdump src dump clock1 0 steer_dump
bdump dump 0 v = {vtrack} * v(vdd) / {vdd}
.model steer_in sw vt=0.25 vh=0 ron=10 roff=1e12
.model steer_dump sw vt=0.9 vh=0 ron=1e12 roff=10

* load: a diode of M1's size fed by J
vout iout load 0
iload vdd load 20u
xload load load vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1

.control
set num_threads=1
save i(vout) v(iin)

* read window of cell_trim, 38 to 48 ns after phi2 rises at 46.9 ns into the period
let period = 100n
let read_from = 84.9n
let read_length = 10n
let periods = 12
let band_na = 20
let stop = ramp_end + (periods - 1) * period + read_from + read_length
set s_stop = "$&stop"
set s_vdd = "$&vsup"
set s_ramp = "$&ramp_end"
let helds = vector(periods)

* power-up transient
* period 1 is the one from the end of the ramp, the first whose track starts at the full supply
tran 0.1n $s_stop 0 0.5n
set run = "$curplot"

* meas avg reads a window past the end of the run as zero, or as the part that was run, so
* each window is also checked against the last time point
let run_end = time[length(time) - 1]
let n = 0
while n < periods
  let from = ramp_end + n * period + read_from
  let to = from + read_length
  set s_from = "$&from"
  set s_to = "$&to"
  let number = n + 1
  set s_number = "$&number"
  let held = 1e99
  meas tran held avg i(vout) from=$s_from to=$s_to
  if held > 1e98 | to > run_end
    echo "bench error: the held output of period $s_number failed"
    quit 1
  end
  set s_n = "$&n"
  setplot const
  let helds[$s_n] = {$run}.held * 1e9
  setplot $run
  let n = n + 1
end
setplot const
destroy $run

* reference: one period at the same code from an operating point in the track phase
alter @vvdd[pwl] = [ 0 $s_vdd $s_ramp $s_vdd ]
let from = read_from
let to = read_from + read_length
set s_from = "$&from"
set s_to = "$&to"
tran 0.1n 100n 0 0.5n
let run_end = time[length(time) - 1]
let reference = 1e99
meas tran reference avg i(vout) from=$s_from to=$s_to
if reference > 1e98 | to > run_end
  echo "bench error: the reference output failed"
  quit 1
end
set run = "$curplot"
setplot const
let reference_na = {$run}.reference * 1e9
destroy $run

* first period from which every later one stays inside the band
let settle_periods = periods + 1
let n = periods - 1
while n >= 0
  if abs(helds[n] - reference_na) > band_na
    break
  end
  let settle_periods = n + 1
  let n = n - 1
end

let n = 0
while n < periods
  let number = n + 1
  set s_number = "$&number"
  let h = helds[n]
  echo "held_na_period$s_number = $&h"
  let n = n + 1
end
let code = trim_code
print reference_na settle_periods code
.endc
.end
