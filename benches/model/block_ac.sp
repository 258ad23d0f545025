peggain model fit: the core with its source coil at 2.5 ghz in each gain mode

.include signoff_header.spice
.include signoff_cells.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* input impedance at g1 with the tuned load on out. gate_feed reaches g1 through an ideal choke
* and the probe through an ideal dc block, so that rb and the leakage of the standby shunt set
* the gate bias as in the circuit
.subckt input_fixture level vdd probe
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rmode level hg 1k
rsource rfin 0 50
rload rfout 0 50
lfeed gate_feed g1 1
cblock probe g1 1
.ends input_fixture

* output short-circuit current and source-coil current for the same drive at g1
.subckt short_fixture level vdd probe
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
vcoil src coil_top dc 0
xls coil_top 0 source_coil
vshort out 0 dc {vdd}
ireference vdd iref 100u
rmode level hg 1k
rsource rfin 0 50
lfeed gate_feed g1 1
cblock probe g1 1
.ends short_fixture

* output admittance with g1 held at ac ground, so that the model's unilateral chain from
* the voltage at g1 to out is exact at 2.5 ghz whatever the source and load
.subckt output_fixture level vdd probe
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xls src 0 source_coil
lchoke out vdd 1
ireference vdd iref 100u
rmode level hg 1k
rsource rfin 0 50
lfeed gate_feed g1 1
cground g1 0 1
cblock probe out 1
.ends output_fixture

vsupply vdd 0 {vdd}
vlow low 0 0

vin_hg in_hg 0 dc 0 ac 1
vin_lg in_lg 0 dc 0 ac 1
xin_hg vdd vdd in_hg input_fixture
xin_lg low vdd in_lg input_fixture

vsc_hg sc_hg 0 dc 0 ac 1
vsc_lg sc_lg 0 dc 0 ac 1
xsc_hg vdd vdd sc_hg short_fixture
xsc_lg low vdd sc_lg short_fixture

vout_hg out_hg 0 dc 0 ac 1
vout_lg out_lg 0 dc 0 ac 1
xout_hg vdd vdd out_hg output_fixture
xout_lg low vdd out_lg output_fixture

* input-referred noise in high gain, from the ideal drive at g1
xnoise vdd vdd noise_drive input_fixture
vnoise noise_drive 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 1 2.5g 2.5g
let in_hg = -i(vin_hg)
let in_lg = -i(vin_lg)
let sc_hg = i(v.xsc_hg.vshort)
let sc_lg = i(v.xsc_lg.vshort)
let coil_hg = i(v.xsc_hg.vcoil)
let coil_lg = i(v.xsc_lg.vcoil)
let gate_hg = -i(vsc_hg)
let gate_lg = -i(vsc_lg)
let out_hg = -i(vout_hg)
let out_lg = -i(vout_lg)
foreach name in_hg in_lg sc_hg sc_lg coil_hg coil_lg gate_hg gate_lg out_hg out_lg
  let {$name}_re = real($name)
  let {$name}_im = imag($name)
end
wrdata block_ac.txt in_hg_re in_hg_im in_lg_re in_lg_im sc_hg_re sc_hg_im sc_lg_re sc_lg_im coil_hg_re coil_hg_im coil_lg_re coil_lg_im gate_hg_re gate_hg_im gate_lg_re gate_lg_im out_hg_re out_hg_im out_lg_re out_lg_im

noise v(xnoise.rfout) vnoise lin 1 2.5g 2.5g
setplot noise1
wrdata block_noise.txt inoise_spectrum
.endc

.end
