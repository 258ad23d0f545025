peggain model against the transistors: input compression at 2.5 ghz, each gain state

.include signoff_header.spice
.include signoff_cells.spice
.include model_card.spice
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
vlow low 0 0

vtransistor_hg transistor_hg_emf 0 dc 0 sin(0 1m 2.5g)
rtransistor_hg transistor_hg_emf transistor_hg_rfin 50
rtransistor_hg_load transistor_hg_rfout 0 50
xtransistor_hg vdd low vdd transistor_hg_rfin transistor_hg_rfout transistors
vtransistor_mg transistor_mg_emf 0 dc 0 sin(0 1m 2.5g)
rtransistor_mg transistor_mg_emf transistor_mg_rfin 50
rtransistor_mg_load transistor_mg_rfout 0 50
xtransistor_mg vdd vdd vdd transistor_mg_rfin transistor_mg_rfout transistors
vtransistor_lg transistor_lg_emf 0 dc 0 sin(0 1m 2.5g)
rtransistor_lg transistor_lg_emf transistor_lg_rfin 50
rtransistor_lg_load transistor_lg_rfout 0 50
xtransistor_lg low low vdd transistor_lg_rfin transistor_lg_rfout transistors

vmodel_hg model_hg_emf 0 dc 0 sin(0 1m 2.5g)
rmodel_hg model_hg_emf model_hg_rfin 50
rmodel_hg_load model_hg_rfout 0 50
xmodel_hg model_hg_rfin model_hg_rfout vdd model mode=1
vmodel_mg model_mg_emf 0 dc 0 sin(0 1m 2.5g)
rmodel_mg model_mg_emf model_mg_rfin 50
rmodel_mg_load model_mg_rfout 0 50
xmodel_mg model_mg_rfin model_mg_rfout vdd model mode=2
vmodel_lg model_lg_emf 0 dc 0 sin(0 1m 2.5g)
rmodel_lg model_lg_emf model_lg_rfin 50
rmodel_lg_load model_lg_rfout 0 50
xmodel_lg model_lg_rfin model_lg_rfout vdd model mode=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* available power in dbm, so the emf is twice the matched port voltage. the levels span the
* 1 db points of every state at every corner; 6 ns settle before the 20 cycles analysed
let index = 0
foreach pin_dbm -30 -24 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^($pin_dbm / 10))
  alter @vtransistor_hg[sin] = [ 0 $&amplitude 2.5g ]
  alter @vtransistor_mg[sin] = [ 0 $&amplitude 2.5g ]
  alter @vtransistor_lg[sin] = [ 0 $&amplitude 2.5g ]
  alter @vmodel_hg[sin] = [ 0 $&amplitude 2.5g ]
  alter @vmodel_mg[sin] = [ 0 $&amplitude 2.5g ]
  alter @vmodel_lg[sin] = [ 0 $&amplitude 2.5g ]
  tran 8p 14n
  wrdata compare_p1db_{$&index}.txt v(transistor_hg_rfout) v(transistor_mg_rfout) v(transistor_lg_rfout) v(model_hg_rfout) v(model_mg_rfout) v(model_lg_rfout)
  echo $pin_dbm >> compare_p1db_powers.txt
  destroy all
  let index = index + 1
end
.endc

.end
