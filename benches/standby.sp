peggain standby supply current, wake time and supply current in each state

.include ../netlist/peggain.sp

.param edge_at=100n
.param run=0
.param wake_at=20n
.param edge={run == 1 ? wake_at : edge_at}
.param en_from={(run == 1) || (run == 3) ? 0 : 1} en_to={(run == 0) || (run == 3) ? 0 : 1}
.param reference_from={max(en_from, run == 3)} reference_to={max(en_to, run == 3)}

* pins at the rails, or at vih 0.7 vdd and vil 0.3 vdd of the port table
.param logic=0
.param level_high={logic ? 0.7*vdd : vdd} level_low={logic ? 0.3*vdd : 0}

* gain state: 0 high, 1 mid, 2 low
.param state=0
.param hg_on={state != 2} mg_on={state == 1}
xdut rfin rfout hg mg en iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}

* run 0 enters standby, run 1 wakes up, run 2 stays awake for the final envelope, and run 3
* stays in standby with the reference left on. otherwise the modem turns the reference off with
* en, through the same 1 ns edge.
venable en 0 pwl(0 {en_from ? level_high : level_low} {edge} {en_from ? level_high : level_low} {edge+1n} {en_to ? level_high : level_low})
ireference supply iref pwl(0 {reference_from*100u} {edge} {reference_from*100u} {edge+1n} {reference_to*100u})
vmode hg 0 {hg_on ? level_high : level_low}
vmid mg 0 {mg_on ? level_high : level_low}

* small carrier, -30 dbm available, off while a supply current is taken
.param carrier=1
vsource source 0 sin(0 {carrier && (run != 0) && (run != 3) ? 20m : 0} 2.5g)
rsource source rfin 50
rload rfout 0 50

* klu solves the extracted core in about half the time of sparse
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 3 us leaves about seven time constants of the divider's discharge into cdecap
tran 1n 3.1u
let isupply = -i(vsupply)
wrdata standby.txt isupply v(en)

* the same with the pins at the logic levels, where the input gates see neither rail
alterparam logic=1
reset
tran 1n 3.1u
let isupply = -i(vsupply)
let ien = -i(venable)
let ihg = -i(vmode)
let img = -i(vmid)
wrdata standby_logic.txt isupply v(en) ien ihg img
alterparam logic=0

* the wake record keeps 1.1 us after en rises. nsw, vsw and wake_delay take 1 to 2 us to come
* within 2 mv of the awake state, so the record cannot end early on arrival.
alterparam run=1
reset
tran 10p 1.12u
wrdata wake.txt v(rfout) v(en)

alterparam run=2
reset
tran 10p 60n
wrdata wake_final.txt v(rfout)

alterparam run=3
reset
tran 1n 500n
wrdata reference_left_on.txt v(iref) v(xdut.g1)

* supply current, reference included, in each gain state with no carrier
alterparam run=2
alterparam carrier=0
foreach logic 0 1
  foreach state 0 1 2
    alterparam logic=$logic
    alterparam state=$state
    reset
    tran 1n 300n
    let isupply = -i(vsupply)
    wrdata idle_{$logic}_{$state}.txt isupply
  end
end
.endc

.end
