* peggain top: core, coils off the core, tuned load

.include coil.sp
.include tuned_load.sp
.include peggain_core.sp

.subckt output_network out rfout vdd vss
* tank coil, centred near 2.5 ghz with the m2 drain and the l-match
xlload vload out coil l=4.2n
* shunt arm of the output match, also the dc path of rfout
xlout rfout vss coil l=8n

xload out rfout vdd vload vss tuned_load
.ends output_network

.subckt peggain rfin rfout hg iref vdd vss
xcore rfin gate_feed g1 src out hg iref vdd vss peggain_core

* input loop: series gate coil and source degeneration, real part near 55 ohm.
* 9.1 nh centres the extracted core between high-gain s11 at ss_hot and low-gain s11
* at the sf, 1.32 v, -40 c crossing with bcs passives
xlg gate_feed g1 coil l=9.1n
xls src vss coil l=0.5n

xoutput out rfout vdd vss output_network
.ends peggain
