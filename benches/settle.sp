peggain output envelope after a mode-pin toggle

.include ../netlist/peggain.sp

.param hg_start=1
.param toggle_at=100n
.param final_run=0
.param mode_from={final_run ? 1-hg_start : hg_start}
.param mode_to={1-hg_start}

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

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

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* toggle run: 1.05 us after the edge
tran 10p 1.15u
wrdata settle.txt v(rfout) v(hg)

* reference run in the destination mode for the final envelope
alterparam final_run=1
reset
tran 10p 150n
wrdata settle_final.txt v(rfout)
.endc

.end
