peggain output envelope after a toggle between mid gain and a neighbouring state

.include ../netlist/peggain.sp

* toggle_mg = 1 moves mg with hg high (high gain and mid gain);
* toggle_mg = 0 moves hg with mg high (mid gain and low gain)
.param toggle_mg=1
.param start_level=0
.param toggle_at=10n
.param record_stop={toggle_at+305n}
.param final_stop=40n
.param final_run=0
.param level_from={final_run ? 1-start_level : start_level}
.param level_to={1-start_level}
.param mg_from={toggle_mg ? level_from : 1} mg_to={toggle_mg ? level_to : 1}
.param hg_from={toggle_mg ? 1 : level_from} hg_to={toggle_mg ? 1 : level_to}
.csparam record_stop={record_stop}
.csparam final_stop={final_stop}

* the top is assembled here as in peggain.sp, so that the slow nodes of the extracted core can be probed
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

* real edges through the driver resistance
vmode mode 0 pwl(0 {hg_from*vdd} {toggle_at} {hg_from*vdd} {toggle_at+1n} {hg_to*vdd})
rmode mode hg 1k
vmid mid 0 pwl(0 {mg_from*vdd} {toggle_at} {mg_from*vdd} {toggle_at+1n} {mg_to*vdd})
rmid mid mg 1k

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
wrdata settle.txt v(rfout) v(mg) v(hg)
let vsw = v(xcore.xcascode.vsw)
let nsw = v(xcore.xcascode.nsw)
let vcas = v(xcore.vcas)
let vb = v(iref)
let vload = v(xoutput.vload)
wrdata settle_nodes.txt vsw nsw vcas vb vload

* reference run in the destination state for the final envelope and node levels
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
