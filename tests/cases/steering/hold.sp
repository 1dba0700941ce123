* hold: minus 10 uA tracked for one period, then held

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.csparam vsup={vdd}
.param load_w=5u
.param load_l=2.5u

vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u

* clocks from the track phase
vphi1 phi1 0 pulse({vdd} 0 43.9n 0.2n 0.2n 57.8n 100n)
vphi1a phi1a 0 pulse({vdd} 0 41.9n 0.2n 0.2n 59.8n 100n)
vphi2 phi2 0 pulse(0 {vdd} 46.9n 0.2n 0.2n 49.8n 100n)

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0

* input steering
iin 0 src 0
csrc src 0 50f
sin src iin phi1 0 steer_in
sdump src dump phi1 0 steer_dump
vdump dump 0 {vtrack}
.model steer_in sw vt={0.25*vdd} vh=0 ron=10 roff=1e12
.model steer_dump sw vt={0.9*vdd} vh=0 ron=1e12 roff=10

* load diode of M1's size
vout iout load 0
iload vload load 20u
vload vload 0 {vdd}
xload load load vss vss sg13_lv_nmos w={load_w} l={load_l} ng=1

.control
set num_threads=1
let offs = vector(16)
let code = 0

* offset at every code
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
  let held = 1e99
  meas tran held avg i(vout) from=85n to=95n
  if held > 1e98
    echo "hold error: the offset measure failed at code $ci"
    quit 1
  end
  set s_held = "$&held"
  destroy $curplot
  setplot const
  let offs[$ci] = $s_held * 1e9
  let code = code + 1
end

let best = 0
let code = 1
while code < 16
  if abs(offs[code]) < abs(offs[best])
    let best = code
  end
  let code = code + 1
end

* hold at the best code
let code = best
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
alter iin -10u
tran 0.1n 100n 0 0.5n
let held = 1e99
let vin_min = 1e99
let vin_max = 1e99
meas tran held avg i(vout) from=85n to=95n
meas tran vin_min min v(iin)
meas tran vin_max max v(iin)
if held > 1e98 | vin_min > 1e98 | vin_max > 1e98
  echo "hold error: a measure failed at code $ci"
  quit 1
end
set s_held = "$&held"
set s_lo = "$&vin_min"
set s_hi = "$&vin_max"
setplot const
let offset_na = offs[$ci]
let held_ua = $s_held * 1e6
let iin_min_v = $s_lo
let iin_max_v = $s_hi
print code offset_na held_ua iin_min_v iin_max_v
.endc
.end
