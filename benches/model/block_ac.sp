peggain model fit: two-port of the core with its source coil at 2.5 ghz in each gain state

.include signoff_header.spice
.include signoff_cells.spice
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

* gate_feed with rfin at ac ground, against the kit's cin alone, for the capacitance beside cin.
* gate_feed takes its dc level from g1 through an ideal choke, as through the gate coil
.subckt feed_fixture vdd probe
xcore 0 gate_feed g1 src vdd vdd 0 vdd iref vdd 0 peggain_core
ireference vdd iref 100u
lfeed gate_feed g1 1
cblock probe gate_feed 1
.ends feed_fixture

vsupply vdd 0 {vdd}
vlow low 0 0

vfeed feed 0 dc 0 ac 1
xfeed vdd feed feed_fixture
vcin cin 0 dc 0 ac 1
xcin 0 cin cap_cmim w=50u l=50u

* each state as the levels of hg and mg: high gain 1 0, mid gain 1 1, low gain 0 0
vg1_hg g1_hg 0 dc 0 ac 1
vout_hg_g out_hg_g 0 dc 0 ac 0
xforward_hg vdd low vdd g1_hg out_hg_g two_port
vg1_hg_g g1_hg_g 0 dc 0 ac 0
vout_hg out_hg 0 dc 0 ac 1
xreverse_hg vdd low vdd g1_hg_g out_hg two_port
vload_hg load_hg 0 dc 0 ac 1
xloaded_hg vdd low vdd load_hg loaded_input

vg1_mg g1_mg 0 dc 0 ac 1
vout_mg_g out_mg_g 0 dc 0 ac 0
xforward_mg vdd vdd vdd g1_mg out_mg_g two_port
vg1_mg_g g1_mg_g 0 dc 0 ac 0
vout_mg out_mg 0 dc 0 ac 1
xreverse_mg vdd vdd vdd g1_mg_g out_mg two_port
vload_mg load_mg 0 dc 0 ac 1
xloaded_mg vdd vdd vdd load_mg loaded_input

vg1_lg g1_lg 0 dc 0 ac 1
vout_lg_g out_lg_g 0 dc 0 ac 0
xforward_lg low low vdd g1_lg out_lg_g two_port
vg1_lg_g g1_lg_g 0 dc 0 ac 0
vout_lg out_lg 0 dc 0 ac 1
xreverse_lg low low vdd g1_lg_g out_lg two_port
vload_lg load_lg 0 dc 0 ac 1
xloaded_lg low low vdd load_lg loaded_input

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 1 2.5g 2.5g
* currents into each port, and through the source coil, per volt of drive
foreach state hg mg lg
  let y11_{$state} = -i(vg1_{$state})
  let y21_{$state} = -i(vout_{$state}_g)
  let y12_{$state} = -i(vg1_{$state}_g)
  let y22_{$state} = -i(vout_{$state})
  let coil_{$state} = i(v.xforward_{$state}.vcoil)
  let zin_{$state} = -1 / i(vload_{$state})
end
let y_feed = -i(vfeed)
let y_cin = -i(vcin)
foreach name y_feed y_cin y11_hg y21_hg y12_hg y22_hg coil_hg zin_hg y11_mg y21_mg y12_mg y22_mg coil_mg zin_mg y11_lg y21_lg y12_lg y22_lg coil_lg zin_lg
  let {$name}_re = real($name)
  let {$name}_im = imag($name)
end
wrdata block_ac.txt y_feed_re y_feed_im y_cin_re y_cin_im y11_hg_re y11_hg_im y21_hg_re y21_hg_im y12_hg_re y12_hg_im y22_hg_re y22_hg_im coil_hg_re coil_hg_im zin_hg_re zin_hg_im y11_mg_re y11_mg_im y21_mg_re y21_mg_im y12_mg_re y12_mg_im y22_mg_re y22_mg_im coil_mg_re coil_mg_im zin_mg_re zin_mg_im y11_lg_re y11_lg_im y21_lg_re y21_lg_im y12_lg_re y12_lg_im y22_lg_re y22_lg_im coil_lg_re coil_lg_im zin_lg_re zin_lg_im
.endc

.end
