peggain model fit: two-port of the core with its source coil at 2.5 ghz, in the state of ac_state.spice

.include signoff_header.spice
.include signoff_cells.spice
.include ac_state.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* g1 to out with both ports at ac ground but for the driven one. gate_feed reaches g1 through
* an ideal choke and each port through an ideal dc block, so that rb and the leakage of the
* standby shunt set the gate bias as in the circuit
.subckt two_port hg_level mg_level vdd port_in port_out
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
vcoil src coil_top dc 0
xls coil_top 0 source_coil
lchoke out vdd 1
ireference vdd iref 100u
rhg hg_level hg 1k
rmg mg_level mg 1k
rsource rfin 0 50
lfeed gate_feed g1 1
cblock_in port_in g1 1
cblock_out port_out out 1
.ends two_port

* input impedance at g1 with the tuned load and l-match on out
.subckt loaded_input hg_level mg_level vdd probe
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rhg hg_level hg 1k
rmg mg_level mg 1k
rsource rfin 0 50
rload rfout 0 50
lfeed gate_feed g1 1
cblock probe g1 1
.ends loaded_input

* one state a run, since the operating point of all three states and the feed fixture in one
* deck took five times as long as that of one state at ff_cold
vsupply vdd 0 {vdd}
vhg hg_level 0 {hg_on*vdd}
vmg mg_level 0 {mg_on*vdd}

vg1 g1_drive 0 dc 0 ac 1
vout_g out_ground 0 dc 0 ac 0
xforward hg_level mg_level vdd g1_drive out_ground two_port
vg1_g g1_ground 0 dc 0 ac 0
vout out_drive 0 dc 0 ac 1
xreverse hg_level mg_level vdd g1_ground out_drive two_port
vload load 0 dc 0 ac 1
xloaded hg_level mg_level vdd load loaded_input

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 1 2.5g 2.5g
* currents into each port, and through the source coil, per volt of drive
let y11 = -i(vg1)
let y21 = -i(vout_g)
let y12 = -i(vg1_g)
let y22 = -i(vout)
let coil = i(v.xforward.vcoil)
let zin = -1 / i(vload)
foreach name y11 y21 y12 y22 coil zin
  let {$name}_re = real($name)
  let {$name}_im = imag($name)
end
wrdata block_ac.txt y11_re y11_im y21_re y21_im y12_re y12_im y22_re y22_im coil_re coil_im zin_re zin_im
.endc

.end
