peggain model: the committed card against the card fitted in the run, s21 at 2.5 ghz in the coils and match, each gain state

.include signoff_header.spice
.include model_card.spice
.include committed_card.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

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

* 2 v of emf behind a noiseless 50 ohm at rfin and 50 ohm at rfout, so s21 is the voltage at rfout
vmodel_hg model_hg_emf 0 dc 0 ac 2
rmodel_hg model_hg_emf model_hg_rfin 50 noisy=0
rmodel_hg_load model_hg_rfout 0 50 noisy=0
xmodel_hg model_hg_rfin model_hg_rfout vdd model mode=1
vmodel_mg model_mg_emf 0 dc 0 ac 2
rmodel_mg model_mg_emf model_mg_rfin 50 noisy=0
rmodel_mg_load model_mg_rfout 0 50 noisy=0
xmodel_mg model_mg_rfin model_mg_rfout vdd model mode=2
vmodel_lg model_lg_emf 0 dc 0 ac 2
rmodel_lg model_lg_emf model_lg_rfin 50 noisy=0
rmodel_lg_load model_lg_rfout 0 50 noisy=0
xmodel_lg model_lg_rfin model_lg_rfout vdd model mode=0

vcommitted_hg committed_hg_emf 0 dc 0 ac 2
rcommitted_hg committed_hg_emf committed_hg_rfin 50 noisy=0
rcommitted_hg_load committed_hg_rfout 0 50 noisy=0
xcommitted_hg committed_hg_rfin committed_hg_rfout vdd committed mode=1
vcommitted_mg committed_mg_emf 0 dc 0 ac 2
rcommitted_mg committed_mg_emf committed_mg_rfin 50 noisy=0
rcommitted_mg_load committed_mg_rfout 0 50 noisy=0
xcommitted_mg committed_mg_rfin committed_mg_rfout vdd committed mode=2
vcommitted_lg committed_lg_emf 0 dc 0 ac 2
rcommitted_lg committed_lg_emf committed_lg_rfin 50 noisy=0
rcommitted_lg_load committed_lg_rfout 0 50 noisy=0
xcommitted_lg committed_lg_rfin committed_lg_rfout vdd committed mode=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 1 2.5g 2.5g
foreach kind model committed
  foreach state hg mg lg
    let s21_{$kind}_{$state}_db = db(v({$kind}_{$state}_rfout))
  end
end
wrdata card_sparams.txt s21_model_hg_db s21_model_mg_db s21_model_lg_db s21_committed_hg_db s21_committed_mg_db s21_committed_lg_db
.endc

.end
