peggain core: capacitance at g1 in each gain mode

.include ../netlist/peggain.sp

xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network

vsupply vdd 0 {vdd}
ireference vdd iref 100u
vmode mode 0 {vdd}
rmode mode hg 1k

rsource rfin 0 50
rload rfout 0 50
rfeed_end gate_feed 0 1g

* the probe reaches g1 through an ideal dc block, so that rb keeps setting the gate bias
vprobe probe 0 dc 0 ac 1
cblock probe g1 1

.control
option numdgt=7
ac lin 1 2.5g 2.5g
alter vmode dc=0
ac lin 1 2.5g 2.5g
let c_g1_hg_ff = imag(-ac1.i(vprobe)) / (2 * pi * 2.5e9) * 1e15
let c_g1_lg_ff = imag(-ac2.i(vprobe)) / (2 * pi * 2.5e9) * 1e15
print c_g1_hg_ff c_g1_lg_ff
.endc

.end
