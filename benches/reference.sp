peggain reference pin compliance and recovery after the reference returns

.include ../netlist/peggain.sp

* run at the lowest supply of the specification (--at vdd=1.08), where the reference source has the least room
.param step_at=20n
.param final_run=0

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}

* the operating point is taken with the reference off, which stands for an off time long enough
* to empty cvb. the reference returns to 100 ua over 10 ns, and the final run holds it on throughout.
vstep step 0 pwl(0 {final_run} {step_at} {final_run} {step_at+10n} 1)
greference supply iref step 0 100u

vmode mode 0 {vdd}
rmode mode hg 1k

* small carrier, -30 dbm available
vsource source 0 sin(0 20m 2.5g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* g1 follows vb through rb into cin and the gate, about 130 ns a time constant, so the run is long
tran 10p 1.2u
wrdata reference.txt v(rfout) v(step)

alterparam final_run=1
reset
tran 10p 150n
wrdata reference_final.txt v(rfout) v(iref) v(supply)
.endc

.end
