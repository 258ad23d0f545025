peggain behavioural model in its coils and match, each gain state

.include ../build/views/models_tt.spice
.include ../model/peggain_lna_tt.spice
.include ../netlist/coil.sp
.include ../netlist/input_coils.sp
.include ../netlist/tuned_load.sp
.include ../netlist/output_network.sp

* cin of the core as the kit's capacitor, the gate coil, and the model, which stands for the
* rest of the core with its source coil
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
.param mode=1
nlna gate_feed g1 out 0 peggain mode={mode}

* tuned load with lload, and the l-match with lout
xoutput out rfout vdd 0 output_network

* supply wiring
vsupply supply 0 {vdd}
lsupply supply wiring 1n
rsupply wiring vdd 0.2

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set numdgt=6
op
print v(g1) v(out) v(xoutput.vload)

* 1 is high gain, 2 mid gain and 0 low gain
foreach state 1 2 0
  alterparam mode=$state
  reset
  sp lin 41 2.3g 2.7g
  let s21_db = db(s_2_1[20])
  let s11_db = db(s_1_1[20])
  echo "mode $state: s21 $&s21_db db, s11 $&s11_db db at 2.5 ghz"
  wrs2p model_example_mode{$state}.s2p
end
.endc

.end
