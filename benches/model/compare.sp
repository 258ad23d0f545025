peggain model against the transistors in the same coils and match, each gain state

.include signoff_header.spice
.include signoff_cells.spice
.include model_card.spice
.include committed_card.spice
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

* the model stands for the core with its source coil; cin stays, as the kit's capacitor
.subckt model rfin rfout vdd mode=1
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
nlna gate_feed g1 out 0 peggain_fit mode={mode}
xoutput out rfout vdd 0 output_network
.ends model

.subckt committed rfin rfout vdd mode=1
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
nlna gate_feed g1 out 0 peggain_committed mode={mode}
xoutput out rfout vdd 0 output_network
.ends committed

vsupply vdd 0 {vdd}
vlow low 0 0

* each circuit twice: driven at rfin, and driven at rfout. each source has 2 v of emf behind
* a noiseless 50 ohm, so s21 is the voltage at rfout and s11 the voltage at rfin less 1

vtransistor_hg_forward_in transistor_hg_forward_emf_in 0 dc 0 ac 2
rtransistor_hg_forward_in transistor_hg_forward_emf_in transistor_hg_forward_rfin 50 noisy=0
vtransistor_hg_forward_out transistor_hg_forward_emf_out 0 dc 0 ac 0
rtransistor_hg_forward_out transistor_hg_forward_emf_out transistor_hg_forward_rfout 50 noisy=0
xtransistor_hg_forward vdd low vdd transistor_hg_forward_rfin transistor_hg_forward_rfout transistors
vtransistor_hg_reverse_in transistor_hg_reverse_emf_in 0 dc 0 ac 0
rtransistor_hg_reverse_in transistor_hg_reverse_emf_in transistor_hg_reverse_rfin 50 noisy=0
vtransistor_hg_reverse_out transistor_hg_reverse_emf_out 0 dc 0 ac 2
rtransistor_hg_reverse_out transistor_hg_reverse_emf_out transistor_hg_reverse_rfout 50 noisy=0
xtransistor_hg_reverse vdd low vdd transistor_hg_reverse_rfin transistor_hg_reverse_rfout transistors

vtransistor_mg_forward_in transistor_mg_forward_emf_in 0 dc 0 ac 2
rtransistor_mg_forward_in transistor_mg_forward_emf_in transistor_mg_forward_rfin 50 noisy=0
vtransistor_mg_forward_out transistor_mg_forward_emf_out 0 dc 0 ac 0
rtransistor_mg_forward_out transistor_mg_forward_emf_out transistor_mg_forward_rfout 50 noisy=0
xtransistor_mg_forward vdd vdd vdd transistor_mg_forward_rfin transistor_mg_forward_rfout transistors
vtransistor_mg_reverse_in transistor_mg_reverse_emf_in 0 dc 0 ac 0
rtransistor_mg_reverse_in transistor_mg_reverse_emf_in transistor_mg_reverse_rfin 50 noisy=0
vtransistor_mg_reverse_out transistor_mg_reverse_emf_out 0 dc 0 ac 2
rtransistor_mg_reverse_out transistor_mg_reverse_emf_out transistor_mg_reverse_rfout 50 noisy=0
xtransistor_mg_reverse vdd vdd vdd transistor_mg_reverse_rfin transistor_mg_reverse_rfout transistors

vtransistor_lg_forward_in transistor_lg_forward_emf_in 0 dc 0 ac 2
rtransistor_lg_forward_in transistor_lg_forward_emf_in transistor_lg_forward_rfin 50 noisy=0
vtransistor_lg_forward_out transistor_lg_forward_emf_out 0 dc 0 ac 0
rtransistor_lg_forward_out transistor_lg_forward_emf_out transistor_lg_forward_rfout 50 noisy=0
xtransistor_lg_forward low low vdd transistor_lg_forward_rfin transistor_lg_forward_rfout transistors
vtransistor_lg_reverse_in transistor_lg_reverse_emf_in 0 dc 0 ac 0
rtransistor_lg_reverse_in transistor_lg_reverse_emf_in transistor_lg_reverse_rfin 50 noisy=0
vtransistor_lg_reverse_out transistor_lg_reverse_emf_out 0 dc 0 ac 2
rtransistor_lg_reverse_out transistor_lg_reverse_emf_out transistor_lg_reverse_rfout 50 noisy=0
xtransistor_lg_reverse low low vdd transistor_lg_reverse_rfin transistor_lg_reverse_rfout transistors

vmodel_hg_forward_in model_hg_forward_emf_in 0 dc 0 ac 2
rmodel_hg_forward_in model_hg_forward_emf_in model_hg_forward_rfin 50 noisy=0
vmodel_hg_forward_out model_hg_forward_emf_out 0 dc 0 ac 0
rmodel_hg_forward_out model_hg_forward_emf_out model_hg_forward_rfout 50 noisy=0
xmodel_hg_forward model_hg_forward_rfin model_hg_forward_rfout vdd model mode=1
vmodel_hg_reverse_in model_hg_reverse_emf_in 0 dc 0 ac 0
rmodel_hg_reverse_in model_hg_reverse_emf_in model_hg_reverse_rfin 50 noisy=0
vmodel_hg_reverse_out model_hg_reverse_emf_out 0 dc 0 ac 2
rmodel_hg_reverse_out model_hg_reverse_emf_out model_hg_reverse_rfout 50 noisy=0
xmodel_hg_reverse model_hg_reverse_rfin model_hg_reverse_rfout vdd model mode=1

vmodel_mg_forward_in model_mg_forward_emf_in 0 dc 0 ac 2
rmodel_mg_forward_in model_mg_forward_emf_in model_mg_forward_rfin 50 noisy=0
vmodel_mg_forward_out model_mg_forward_emf_out 0 dc 0 ac 0
rmodel_mg_forward_out model_mg_forward_emf_out model_mg_forward_rfout 50 noisy=0
xmodel_mg_forward model_mg_forward_rfin model_mg_forward_rfout vdd model mode=2
vmodel_mg_reverse_in model_mg_reverse_emf_in 0 dc 0 ac 0
rmodel_mg_reverse_in model_mg_reverse_emf_in model_mg_reverse_rfin 50 noisy=0
vmodel_mg_reverse_out model_mg_reverse_emf_out 0 dc 0 ac 2
rmodel_mg_reverse_out model_mg_reverse_emf_out model_mg_reverse_rfout 50 noisy=0
xmodel_mg_reverse model_mg_reverse_rfin model_mg_reverse_rfout vdd model mode=2

vmodel_lg_forward_in model_lg_forward_emf_in 0 dc 0 ac 2
rmodel_lg_forward_in model_lg_forward_emf_in model_lg_forward_rfin 50 noisy=0
vmodel_lg_forward_out model_lg_forward_emf_out 0 dc 0 ac 0
rmodel_lg_forward_out model_lg_forward_emf_out model_lg_forward_rfout 50 noisy=0
xmodel_lg_forward model_lg_forward_rfin model_lg_forward_rfout vdd model mode=0
vmodel_lg_reverse_in model_lg_reverse_emf_in 0 dc 0 ac 0
rmodel_lg_reverse_in model_lg_reverse_emf_in model_lg_reverse_rfin 50 noisy=0
vmodel_lg_reverse_out model_lg_reverse_emf_out 0 dc 0 ac 2
rmodel_lg_reverse_out model_lg_reverse_emf_out model_lg_reverse_rfout 50 noisy=0
xmodel_lg_reverse model_lg_reverse_rfin model_lg_reverse_rfout vdd model mode=0

vcommitted_hg_forward_in committed_hg_forward_emf_in 0 dc 0 ac 2
rcommitted_hg_forward_in committed_hg_forward_emf_in committed_hg_forward_rfin 50 noisy=0
vcommitted_hg_forward_out committed_hg_forward_emf_out 0 dc 0 ac 0
rcommitted_hg_forward_out committed_hg_forward_emf_out committed_hg_forward_rfout 50 noisy=0
xcommitted_hg_forward committed_hg_forward_rfin committed_hg_forward_rfout vdd committed mode=1
vcommitted_hg_reverse_in committed_hg_reverse_emf_in 0 dc 0 ac 0
rcommitted_hg_reverse_in committed_hg_reverse_emf_in committed_hg_reverse_rfin 50 noisy=0
vcommitted_hg_reverse_out committed_hg_reverse_emf_out 0 dc 0 ac 2
rcommitted_hg_reverse_out committed_hg_reverse_emf_out committed_hg_reverse_rfout 50 noisy=0
xcommitted_hg_reverse committed_hg_reverse_rfin committed_hg_reverse_rfout vdd committed mode=1

vcommitted_mg_forward_in committed_mg_forward_emf_in 0 dc 0 ac 2
rcommitted_mg_forward_in committed_mg_forward_emf_in committed_mg_forward_rfin 50 noisy=0
vcommitted_mg_forward_out committed_mg_forward_emf_out 0 dc 0 ac 0
rcommitted_mg_forward_out committed_mg_forward_emf_out committed_mg_forward_rfout 50 noisy=0
xcommitted_mg_forward committed_mg_forward_rfin committed_mg_forward_rfout vdd committed mode=2
vcommitted_mg_reverse_in committed_mg_reverse_emf_in 0 dc 0 ac 0
rcommitted_mg_reverse_in committed_mg_reverse_emf_in committed_mg_reverse_rfin 50 noisy=0
vcommitted_mg_reverse_out committed_mg_reverse_emf_out 0 dc 0 ac 2
rcommitted_mg_reverse_out committed_mg_reverse_emf_out committed_mg_reverse_rfout 50 noisy=0
xcommitted_mg_reverse committed_mg_reverse_rfin committed_mg_reverse_rfout vdd committed mode=2

vcommitted_lg_forward_in committed_lg_forward_emf_in 0 dc 0 ac 2
rcommitted_lg_forward_in committed_lg_forward_emf_in committed_lg_forward_rfin 50 noisy=0
vcommitted_lg_forward_out committed_lg_forward_emf_out 0 dc 0 ac 0
rcommitted_lg_forward_out committed_lg_forward_emf_out committed_lg_forward_rfout 50 noisy=0
xcommitted_lg_forward committed_lg_forward_rfin committed_lg_forward_rfout vdd committed mode=0
vcommitted_lg_reverse_in committed_lg_reverse_emf_in 0 dc 0 ac 0
rcommitted_lg_reverse_in committed_lg_reverse_emf_in committed_lg_reverse_rfin 50 noisy=0
vcommitted_lg_reverse_out committed_lg_reverse_emf_out 0 dc 0 ac 2
rcommitted_lg_reverse_out committed_lg_reverse_emf_out committed_lg_reverse_rfout 50 noisy=0
xcommitted_lg_reverse committed_lg_reverse_rfin committed_lg_reverse_rfout vdd committed mode=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 41 2.3g 2.7g
let s21_transistor_hg_db = db(v(transistor_hg_forward_rfout))
let s21_transistor_hg_deg = 180 / pi * cph(v(transistor_hg_forward_rfout))
let s11_transistor_hg_db = db(v(transistor_hg_forward_rfin) - 1)
let s12_transistor_hg_db = db(v(transistor_hg_reverse_rfin))
let s22_transistor_hg_db = db(v(transistor_hg_reverse_rfout) - 1)
let s21_transistor_mg_db = db(v(transistor_mg_forward_rfout))
let s21_transistor_mg_deg = 180 / pi * cph(v(transistor_mg_forward_rfout))
let s11_transistor_mg_db = db(v(transistor_mg_forward_rfin) - 1)
let s12_transistor_mg_db = db(v(transistor_mg_reverse_rfin))
let s22_transistor_mg_db = db(v(transistor_mg_reverse_rfout) - 1)
let s21_transistor_lg_db = db(v(transistor_lg_forward_rfout))
let s21_transistor_lg_deg = 180 / pi * cph(v(transistor_lg_forward_rfout))
let s11_transistor_lg_db = db(v(transistor_lg_forward_rfin) - 1)
let s12_transistor_lg_db = db(v(transistor_lg_reverse_rfin))
let s22_transistor_lg_db = db(v(transistor_lg_reverse_rfout) - 1)
let s21_model_hg_db = db(v(model_hg_forward_rfout))
let s21_model_hg_deg = 180 / pi * cph(v(model_hg_forward_rfout))
let s11_model_hg_db = db(v(model_hg_forward_rfin) - 1)
let s12_model_hg_db = db(v(model_hg_reverse_rfin))
let s22_model_hg_db = db(v(model_hg_reverse_rfout) - 1)
let s21_model_mg_db = db(v(model_mg_forward_rfout))
let s21_model_mg_deg = 180 / pi * cph(v(model_mg_forward_rfout))
let s11_model_mg_db = db(v(model_mg_forward_rfin) - 1)
let s12_model_mg_db = db(v(model_mg_reverse_rfin))
let s22_model_mg_db = db(v(model_mg_reverse_rfout) - 1)
let s21_model_lg_db = db(v(model_lg_forward_rfout))
let s21_model_lg_deg = 180 / pi * cph(v(model_lg_forward_rfout))
let s11_model_lg_db = db(v(model_lg_forward_rfin) - 1)
let s12_model_lg_db = db(v(model_lg_reverse_rfin))
let s22_model_lg_db = db(v(model_lg_reverse_rfout) - 1)
let s21_committed_hg_db = db(v(committed_hg_forward_rfout))
let s21_committed_hg_deg = 180 / pi * cph(v(committed_hg_forward_rfout))
let s11_committed_hg_db = db(v(committed_hg_forward_rfin) - 1)
let s12_committed_hg_db = db(v(committed_hg_reverse_rfin))
let s22_committed_hg_db = db(v(committed_hg_reverse_rfout) - 1)
let s21_committed_mg_db = db(v(committed_mg_forward_rfout))
let s21_committed_mg_deg = 180 / pi * cph(v(committed_mg_forward_rfout))
let s11_committed_mg_db = db(v(committed_mg_forward_rfin) - 1)
let s12_committed_mg_db = db(v(committed_mg_reverse_rfin))
let s22_committed_mg_db = db(v(committed_mg_reverse_rfout) - 1)
let s21_committed_lg_db = db(v(committed_lg_forward_rfout))
let s21_committed_lg_deg = 180 / pi * cph(v(committed_lg_forward_rfout))
let s11_committed_lg_db = db(v(committed_lg_forward_rfin) - 1)
let s12_committed_lg_db = db(v(committed_lg_reverse_rfin))
let s22_committed_lg_db = db(v(committed_lg_reverse_rfout) - 1)
wrdata model_sparams.txt s21_transistor_hg_db s21_transistor_hg_deg s11_transistor_hg_db s12_transistor_hg_db s22_transistor_hg_db s21_transistor_mg_db s21_transistor_mg_deg s11_transistor_mg_db s12_transistor_mg_db s22_transistor_mg_db s21_transistor_lg_db s21_transistor_lg_deg s11_transistor_lg_db s12_transistor_lg_db s22_transistor_lg_db s21_model_hg_db s21_model_hg_deg s11_model_hg_db s12_model_hg_db s22_model_hg_db s21_model_mg_db s21_model_mg_deg s11_model_mg_db s12_model_mg_db s22_model_mg_db s21_model_lg_db s21_model_lg_deg s11_model_lg_db s12_model_lg_db s22_model_lg_db s21_committed_hg_db s21_committed_hg_deg s11_committed_hg_db s12_committed_hg_db s22_committed_hg_db s21_committed_mg_db s21_committed_mg_deg s11_committed_mg_db s12_committed_mg_db s22_committed_mg_db s21_committed_lg_db s21_committed_lg_deg s11_committed_lg_db s12_committed_lg_db s22_committed_lg_db
.endc

.end
