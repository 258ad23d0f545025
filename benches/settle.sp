peggain output envelope after a mode-pin toggle

.include ../netlist/peggain.sp

.param hg_start=1
.param toggle_at=10n
.param final_stop=40n
* to high gain the whole switch turns off and nsw returns through rhold alone, so that record
* runs 400 ns past the edge, which brings nsw well inside 2 mv of the reference run
.param record_stop={toggle_at + (hg_start ? 305n : 405n)}
.param final_run=0
.param mode_from={final_run ? 1-hg_start : hg_start}
.param mode_to={1-hg_start}
.csparam record_stop={record_stop}
.csparam final_stop={final_stop}

* the top is assembled here as in peggain.sp, so that the slow nodes of the extracted core can be probed
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

* real edge through the driver resistance
vmode mode 0 pwl(0 {mode_from*vdd} {toggle_at} {mode_from*vdd} {toggle_at+1n} {mode_to*vdd})
rmode mode hg 1k

* small carrier, -30 dbm available
vsource source 0 sin(0 20m 2.5g)
rsource source rfin 50
rload rfout 0 50

* klu solves the extracted core in about half the time of sparse
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* toggle run, ended once the post script can show arrival
tran 10p $&record_stop
wrdata settle.txt v(rfout) v(hg)
let vsw = v(xcore.xcascode.vsw)
let nsw = v(xcore.xcascode.nsw)
let vcas = v(xcore.vcas)
let vb = v(iref)
let vload = v(xoutput.vload)
wrdata settle_nodes.txt vsw nsw vcas vb vload

* reference run in the destination mode for the final envelope and node levels
alterparam final_run=1
reset
tran 10p $&final_stop
wrdata settle_final.txt v(rfout)
let vsw = v(xcore.xcascode.vsw)
let nsw = v(xcore.xcascode.nsw)
let vcas = v(xcore.vcas)
let vb = v(iref)
let vload = v(xoutput.vload)
wrdata settle_final_nodes.txt vsw nsw vcas vb vload
.endc

.end
