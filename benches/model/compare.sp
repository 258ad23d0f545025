peggain model against the transistors, in the same coils and match, both gain modes

.include signoff_header.spice
.include signoff_cells.spice
.include model_card.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* the source has 2 v of emf into 50 ohm, so s21 is the voltage at rfout
.subckt transistors level vdd rfout
vsource source 0 dc 0 ac 2
rsource source rfin 50
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rmode level hg 1k
rload rfout 0 50
.ends transistors

* the model stands for the core with its source coil; cin stays, as the kit's capacitor
.subckt behavioural vdd rfout mode=1
vsource source 0 dc 0 ac 2
rsource source rfin 50
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
nlna g1 out 0 peggain_fit mode={mode}
xoutput out rfout vdd 0 output_network
rload rfout 0 50
.ends behavioural

vsupply vdd 0 {vdd}
vlow low 0 0

xtransistors_hg vdd vdd rfout_transistor_hg transistors
xtransistors_lg low vdd rfout_transistor_lg transistors
xmodel_hg vdd rfout_model_hg behavioural mode=1
xmodel_lg vdd rfout_model_lg behavioural mode=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 41 2.3g 2.7g
let s21_transistor_hg_db = db(v(rfout_transistor_hg))
let s21_model_hg_db = db(v(rfout_model_hg))
let s21_transistor_lg_db = db(v(rfout_transistor_lg))
let s21_model_lg_db = db(v(rfout_model_lg))
wrdata model_s21.txt s21_transistor_hg_db s21_model_hg_db s21_transistor_lg_db s21_model_lg_db
.endc

.end
