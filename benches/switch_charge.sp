* switch_charge: charge that the memory switch, the fixed dummy and one bank unit move onto g

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/si_memory_cell.spice
.param vdd=1.2
.param vtrack=0.45
.csparam vsup={vdd}

* the cell tracking zero input sets the storage node voltage
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss iin iout phi1 phi1a phi2 trim0 trim1 trim2 trim3 ibias si_memory_cell
ibias ibias 0 5u
vphi1 phi1 0 {vdd}
vphi1a phi1a 0 {vdd}
vphi2 phi2 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
iin 0 iin 0
vout iout load 0
iload vload load 20u
vload vload 0 {vdd}
xload load load vss vss sg13_lv_nmos w=4.4u l=1.25u ng=1

* copies of S1 and of one unit with both ends at the storage node, gate on and gate off
vnode node 0 {vtrack}
von on 0 {vdd}
voff off 0 0
xswitch_on node on node vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xswitch_off node off node vss sg13_lv_nmos w=1.8u l=0.13u ng=1
xunit_on node on node vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xunit_off node off node vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* a bank unit whose NOR2 lifts its gate only to the rail
vrailgate railgate 0 {vdd}
xunit_rail node railgate node vss sg13_lv_nmos w=0.15u l=0.13u ng=1

.control
set num_threads=1
op

* ngspice goes on after a probe of a missing net, so each probe starts at -1 and a value left there stops the run
let g_v = -1
let g_v = v(xdut.g)
if g_v <= 0 or g_v >= vsup
  echo "bench error: the storage node reads $&g_v V"
  quit 1
end
let tracked_rail = -1
let tracked_rail = v(xdut.vrail)
if tracked_rail <= 0 or tracked_rail > vsup
  echo "bench error: the bank rail reads $&tracked_rail V"
  quit 1
end

set s_node = "$&g_v"
alter vnode $s_node
set s_rail = "$&tracked_rail"
alter vrailgate $s_rail
op
let node_v = v(node)
let rail_v = v(railgate)

* channel capacitance and overdrive in the on state and at the rail, overlap per side in the off state
let switch_channel = @n.xswitch_on.nsg13_lv_nmos[cgg]
let switch_overdrive = @n.xswitch_on.nsg13_lv_nmos[vgt]
let switch_overlap = @n.xswitch_off.nsg13_lv_nmos[cgsol]
let unit_channel = @n.xunit_on.nsg13_lv_nmos[cgg]
let unit_overdrive = @n.xunit_on.nsg13_lv_nmos[vgt]
let unit_overlap = @n.xunit_off.nsg13_lv_nmos[cgsol]
let rail_channel = @n.xunit_rail.nsg13_lv_nmos[cgg]
let rail_overdrive = @n.xunit_rail.nsg13_lv_nmos[vgt]

* storage capacitance and gm of M1, for the step of one unit
let m1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm]
let storage = @c.xdut.xcs.c1[capacitance] + @n.xdut.xm1.nsg13_lv_nmos[cgg] + @n.xdut.xm1.nsg13_lv_nmos[cgsol] + @n.xdut.xm1.nsg13_lv_nmos[cgdol]

* half the switch channel and one overlap reach g; a unit takes back all of its channel and two overlaps
let q_switch_fc = (0.5 * switch_channel * switch_overdrive + switch_overlap * vsup) * 1e15
let q_unit_fc = (unit_channel * unit_overdrive + 2 * unit_overlap * vsup) * 1e15
let dummy_units = q_switch_fc / q_unit_fc
let step_na = q_unit_fc * 1e-15 * m1_gm / storage * 1e9

* a unit at the rail keeps only the channel that its overdrive forms, and the fixed dummy swings fully
let fixed_units = 2
let rail_inversion = (rail_overdrive + abs(rail_overdrive)) / 2
let unit_rail_charge_fc = (rail_channel * rail_inversion + 2 * unit_overlap * rail_v) * 1e15
let crossing_code = (q_switch_fc - fixed_units * q_unit_fc) / unit_rail_charge_fc
let rail_step_na = unit_rail_charge_fc * 1e-15 * m1_gm / storage * 1e9

let storage_ff = storage * 1e15
let m1_gm_us = m1_gm * 1e6
let switch_channel_ff = switch_channel * 1e15
let switch_overlap_ff = switch_overlap * 1e15
let unit_channel_ff = unit_channel * 1e15
let unit_overlap_ff = unit_overlap * 1e15
let rail_channel_ff = rail_channel * 1e15
print node_v switch_channel_ff switch_overdrive switch_overlap_ff unit_channel_ff unit_overdrive unit_overlap_ff q_switch_fc q_unit_fc dummy_units storage_ff m1_gm_us step_na
print rail_v rail_channel_ff rail_overdrive unit_rail_charge_fc crossing_code rail_step_na
.endc
.end
