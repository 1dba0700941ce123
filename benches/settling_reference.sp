* settling_reference: the long-track reference of cell_trim against a 400 ns track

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

vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* input: full-scale steps
iin 0 src pwl(0 -10u 1n -10u)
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

* code 5, steps up and down from a tracked operating point
* the operating point reference reads at 44.9 ns in a 60 ns output phase; the
* 400 ns reference tracks the step from 71.9 ns and reads 38 ns into the next output phase
set s_vdd = "$&vsup"
alter @vphi1[pulse] = [ $s_vdd 0 3.9n 0.2n 0.2n 67.8n 468n ]
alter @vphi1a[pulse] = [ $s_vdd 0 1.9n 0.2n 0.2n 69.8n 468n ]
alter @vphi2[pulse] = [ 0 $s_vdd 6.9n 0.2n 0.2n 59.8n 468n ]

let refs = vector(2)
let longs = vector(2)
let direction = 0
while direction < 2
  if direction = 0
    alter @iin[pwl] = [ 0 -10u 68.8n -10u 69n 10u ]
  else
    alter @iin[pwl] = [ 0 10u 68.8n 10u 69n -10u ]
  end
  tran 0.1n 523n 0 0.5n
  let ref = 1e99
  let long = 1e99
  meas tran ref avg i(vout) from=44.9n to=54.9n
  meas tran long avg i(vout) from=512.9n to=522.9n
  if ref > 1e98 | long > 1e98
    echo "bench error: a measure failed"
    quit 1
  end
  set s_ref = "$&ref"
  set s_long = "$&long"
  set s_dir = "$&direction"
  destroy $curplot
  setplot const
  let refs[$s_dir] = $s_ref
  let longs[$s_dir] = $s_long
  let direction = direction + 1
end

* direction 0 holds minus 10 uA first and plus 10 uA after the long track
let reference_gap_plus_pct = abs(longs[0] - refs[1]) / 20u * 100
let reference_gap_minus_pct = abs(longs[1] - refs[0]) / 20u * 100
print reference_gap_plus_pct reference_gap_minus_pct
.endc
.end
