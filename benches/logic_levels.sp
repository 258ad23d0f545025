peggain gain and step with the mode pins at the port table's input levels

.include ../netlist/peggain.sp

* vil 0.3 vdd, vih 0.7 vdd: a high pin sits at vih and a low pin at vil
.param level_high={0.7*vdd} level_low={0.3*vdd}
.param hg_on=1
xdut rfin rfout hg mg en iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {hg_on ? level_high : level_low}
rmode mode hg 1k
vmid mg 0 {level_low}
venable en 0 {level_high}

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

.control
set wr_singlescale
option numdgt=7

sp lin 41 2.3g 2.7g
wrs2p hg_band.s2p

alterparam hg_on=0
reset
sp lin 41 2.3g 2.7g
wrs2p lg_band.s2p
.endc

.end
