peggain standby supply current and wake time

.include ../netlist/peggain.sp

.param edge_at=100n
.param run=0
.param en_from={(run == 1) || (run == 3) ? 0 : 1} en_to={(run == 0) || (run == 3) ? 0 : 1}
.param reference_from={max(en_from, run == 3)} reference_to={max(en_to, run == 3)}
xdut rfin rfout hg 0 en iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}

* run 0 enters standby, run 1 wakes up, run 2 stays awake for the final envelope, and run 3
* stays in standby with the reference left on. otherwise the modem turns the reference off with
* en, through the same 1 ns edge.
venable en 0 pwl(0 {en_from*vdd} {edge_at} {en_from*vdd} {edge_at+1n} {en_to*vdd})
ireference supply iref pwl(0 {reference_from*100u} {edge_at} {reference_from*100u} {edge_at+1n} {reference_to*100u})
vmode hg 0 {vdd}

* small carrier, -30 dbm available, off while the standby current is taken
vsource source 0 sin(0 {(run == 0) || (run == 3) ? 0 : 20m} 2.5g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 3 us leaves about seven time constants of the divider's discharge into cdecap
tran 1n 3.1u
let isupply = -i(vsupply)
wrdata standby.txt isupply v(en)

alterparam run=1
reset
tran 10p 1.2u
wrdata wake.txt v(rfout) v(en)

alterparam run=2
reset
tran 10p 150n
wrdata wake_final.txt v(rfout)

alterparam run=3
reset
tran 1n 500n
wrdata reference_left_on.txt v(iref) v(xdut.g1)
.endc

.end
