peggain model fit: admittance at gate_feed of the core, against the kit's cin alone, at 2.5 ghz

.include signoff_header.spice
.include signoff_cells.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* gate_feed with rfin at ac ground, against the kit's cin alone, for the capacitance beside cin.
* gate_feed takes its dc level from g1 through an ideal choke, as through the gate coil
.subckt feed_fixture vdd probe
xcore 0 gate_feed g1 src vdd vdd 0 vdd iref vdd 0 peggain_core
ireference vdd iref 100u
lfeed gate_feed g1 1
cblock probe gate_feed 1
.ends feed_fixture

vsupply vdd 0 {vdd}

vfeed feed 0 dc 0 ac 1
xfeed vdd feed feed_fixture
vcin cin 0 dc 0 ac 1
xcin 0 cin cap_cmim w=50u l=50u

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

ac lin 1 2.5g 2.5g
let y_feed = -i(vfeed)
let y_cin = -i(vcin)
foreach name y_feed y_cin
  let {$name}_re = real($name)
  let {$name}_im = imag($name)
end
wrdata block_feed.txt y_feed_re y_feed_im y_cin_re y_cin_im
.endc

.end
