peggain supply power in high gain

.include ../netlist/peggain.sp

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* reference current is drawn from the same supply, so it is counted
vsupply vdd 0 {vdd}
ireference vdd iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

rsource rfin 0 50
rload rfout 0 50

.control
option numdgt=7
tran 0.1n 300n
meas tran supply_current avg i(vsupply) from=200n to=300n
meas tran supply_voltage avg v(vdd) from=200n to=300n
let p_hg_mw = -supply_current * supply_voltage * 1e3
print p_hg_mw
.endc

.end
