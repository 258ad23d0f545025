peggain model against the transistors: input-referred noise in the same coils and match, in the state of compare_noise_state.spice

.include signoff_header.spice
.include signoff_cells.spice
.include model_card.spice
.include compare_noise_state.spice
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

* one state a run, since each noise analysis solves the operating point of every core in the
* deck again, and at the cold corners that takes source stepping
vsupply vdd 0 {vdd}
vhg hg_level 0 {hg_on*vdd}
vmg mg_level 0 {mg_on*vdd}

* 2 v of emf behind a noiseless 50 ohm at rfin, and a noiseless 50 ohm at rfout
vtransistor_in transistor_emf 0 dc 0 ac 2
rtransistor_in transistor_emf transistor_rfin 50 noisy=0
rtransistor_out transistor_rfout 0 50 noisy=0
xtransistor hg_level mg_level vdd transistor_rfin transistor_rfout transistors

vmodel_in model_emf 0 dc 0 ac 2
rmodel_in model_emf model_rfin 50 noisy=0
rmodel_out model_rfout 0 50 noisy=0
xmodel model_rfin model_rfout vdd model mode={mode}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

noise v(transistor_rfout) vtransistor_in lin 41 2.3g 2.7g
setplot noise1
wrdata noise_transistor.txt inoise_spectrum
destroy all
noise v(model_rfout) vmodel_in lin 41 2.3g 2.7g
setplot noise1
wrdata noise_model.txt inoise_spectrum
destroy all
.endc

.end
