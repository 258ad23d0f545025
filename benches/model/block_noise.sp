peggain model fit: output noise of the core with its source coil from a matched and from an open source, in the state of noise_state.spice

.include signoff_header.spice
.include signoff_cells.spice
.include noise_state.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* the tuned load and l-match on out, the load and rfin's termination noiseless, so that the
* output noise is the core's and the coils'
.subckt loaded_core hg_level mg_level vdd g1 rfout
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rhg hg_level hg 1k
rmg mg_level mg 1k
rsource rfin 0 50 noisy=0
rload rfout 0 50 noisy=0
lfeed gate_feed g1 1
.ends loaded_core

* matched: a noiseless resistor and an inductor, the conjugate of the input with its load.
* open: an ideal current source, so that only the input noise current reaches the gate
.subckt matched_source g1 r_source=50 l_source=1n
vdrive drive 0 dc 0 ac 1
rmatch drive series {r_source} noisy=0
lmatch series block {l_source}
cblock block g1 1
.ends matched_source

* one state a run, since each noise analysis solves the operating point of every core in the
* deck again, and at the cold corners that takes source stepping
vsupply vdd 0 {vdd}
vhg hg_level 0 {hg_on*vdd}
vmg mg_level 0 {mg_on*vdd}

xcore_matched hg_level mg_level vdd g1_matched rfout_matched loaded_core
xsource g1_matched matched_source r_source={r_source} l_source={l_source}
xcore_open hg_level mg_level vdd g1_open rfout_open loaded_core
iopen 0 g1_open dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

noise v(rfout_matched) v.xsource.vdrive lin 1 2.5g 2.5g
setplot noise1
wrdata noise_matched.txt onoise_spectrum
destroy all
noise v(rfout_open) iopen lin 1 2.5g 2.5g
setplot noise1
wrdata noise_open.txt onoise_spectrum
destroy all
.endc

.end
