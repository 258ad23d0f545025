peggain mid gain beside its neighbouring states

.include ../netlist/peggain.sp

.param hg_on=1 mg_on=0
xdut rfin rfout hg mg vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {hg_on*vdd}
rmode mode hg 1k
vmid mid 0 {mg_on*vdd}
rmid mid mg 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

.control
set wr_singlescale
option numdgt=7

sp lin 41 2.3g 2.7g
wrs2p hg_band.s2p

alterparam mg_on=1
reset
sp lin 41 2.3g 2.7g
wrs2p mid_band.s2p
sp dec 400 99.662091meg 20g
wrs2p mid_wide.s2p

alterparam hg_on=0
reset
sp lin 41 2.3g 2.7g
wrs2p lg_band.s2p
.endc

.end
