* fine_sweep: held offset of the cell without its bank against the dummy width

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cell.spice
.temp 27
.param vdd=1.2
.param vtrack=0.45
.param wd=0.9u
.options method=gear klu reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 ibias si_memory_cell_no_bank
ibias ibias 0 5u

* clocks, starting in the track phase so that the operating point is a tracked state
vphi1 phi1 0 pulse({vdd} 0 43.9n 0.2n 0.2n 57.8n 100n)
vphi1a phi1a 0 pulse({vdd} 0 41.9n 0.2n 0.2n 59.8n 100n)
vphi2 phi2 0 pulse(0 {vdd} 46.9n 0.2n 0.2n 49.8n 100n)

* zero input, steered to the track voltage while phi1 is low
iin 0 src 0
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
set rndseed=1
save i(vout)

* widths in um
let wd_first = 0.6
let wd_last = 1.2
let wd_step = 0.0375

let count = floor((wd_last - wd_first) / wd_step + 0.5) + 1
let index = 0
while index < count
  let width = wd_first + index * wd_step
  let width_m = width * 1e-6
  set s_width = "$&width"
  set s_width_m = "$&width_m"
  alterparam wd = $s_width_m
  reset

  tran 0.1n 100n 0 0.5n
  let held = 1e99
  meas tran held avg i(vout) from=84.9n to=94.9n
  if held > 1e98
    echo "bench error: the held output was not measured at wd $s_width um"
    quit 1
  end
  let offset = held * 1e9
  set s_offset = "$&offset"
  destroy $curplot
  setplot const
  echo "wd $s_width um offset $s_offset nA"
  let index = index + 1
end
.endc
.end
