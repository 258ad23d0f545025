* peggain top: core, coils off the core, tuned load

.include coil.sp
.include tuned_load.sp
.include input_coils.sp
.include output_network.sp
.include peggain_core.sp

.subckt peggain rfin rfout hg mg en iref vdd vss
xcore rfin gate_feed g1 src out hg mg en iref vdd vss peggain_core

* input loop: series gate coil and source degeneration
xlg gate_feed g1 gate_coil
xls src vss source_coil

xoutput out rfout vdd vss output_network
.ends peggain
