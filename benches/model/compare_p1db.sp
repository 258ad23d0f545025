peggain model against the transistors: output of both at one available power at 2.5 ghz, in the state and power of compare_p1db_level.spice

.include signoff_header.spice
.include signoff_cells.spice
.include model_card.spice
.include compare_p1db_level.spice
.csparam pin_dbm={pin_dbm}
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

.subckt transistors hg_level mg_level vdd rfin rfout
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rhg hg_level hg 1k
rmg mg_level mg 1k
.ends transistors

.subckt model rfin rfout vdd mode=1
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
nlna gate_feed g1 out 0 peggain_fit mode={mode}
xoutput out rfout vdd 0 output_network
.ends model

vsupply vdd 0 {vdd}
vhg hg_level 0 {hg_on*vdd}
vmg mg_level 0 {mg_on*vdd}

vtransistor transistor_emf 0 dc 0 sin(0 1m 2.5g)
rtransistor transistor_emf transistor_rfin 50
rtransistor_load transistor_rfout 0 50
xtransistor hg_level mg_level vdd transistor_rfin transistor_rfout transistors

vmodel model_emf 0 dc 0 sin(0 1m 2.5g)
rmodel model_emf model_rfin 50
rmodel_load model_rfout 0 50
xmodel model_rfin model_rfout vdd model mode={mode}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* available power in dbm, so the emf is twice the matched port voltage; 6 ns settle before the
* 20 cycles analysed. the model shares the transient with the transistors, whose time steps are
* finer than its own would be
let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^(pin_dbm / 10))
alter @vtransistor[sin] = [ 0 $&amplitude 2.5g ]
alter @vmodel[sin] = [ 0 $&amplitude 2.5g ]
tran 8p 14n
wrdata compare_p1db.txt v(transistor_rfout) v(model_rfout)
echo $&pin_dbm > compare_p1db_power.txt
.endc

.end
