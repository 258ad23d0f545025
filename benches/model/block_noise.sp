peggain model fit: output noise of the core with its source coil from a matched and from an open source, each gain state

.include signoff_header.spice
.include signoff_cells.spice
.include matched_sources.spice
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

vsupply vdd 0 {vdd}
vlow low 0 0

xcore_hg_matched vdd low vdd g1_hg_matched rfout_hg_matched loaded_core
xsource_hg g1_hg_matched matched_source r_source={r_match_hg} l_source={l_match_hg}
xcore_hg_open vdd low vdd g1_hg_open rfout_hg_open loaded_core
iopen_hg 0 g1_hg_open dc 0 ac 1

xcore_mg_matched vdd vdd vdd g1_mg_matched rfout_mg_matched loaded_core
xsource_mg g1_mg_matched matched_source r_source={r_match_mg} l_source={l_match_mg}
xcore_mg_open vdd vdd vdd g1_mg_open rfout_mg_open loaded_core
iopen_mg 0 g1_mg_open dc 0 ac 1

xcore_lg_matched low low vdd g1_lg_matched rfout_lg_matched loaded_core
xsource_lg g1_lg_matched matched_source r_source={r_match_lg} l_source={l_match_lg}
xcore_lg_open low low vdd g1_lg_open rfout_lg_open loaded_core
iopen_lg 0 g1_lg_open dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach state hg mg lg
  noise v(rfout_{$state}_matched) v.xsource_{$state}.vdrive lin 1 2.5g 2.5g
  setplot noise1
  wrdata noise_{$state}_matched.txt onoise_spectrum
  destroy all
  noise v(rfout_{$state}_open) iopen_{$state} lin 1 2.5g 2.5g
  setplot noise1
  wrdata noise_{$state}_open.txt onoise_spectrum
  destroy all
end
.endc

.end
