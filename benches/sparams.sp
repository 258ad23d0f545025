peggain s-parameters in both gain modes

.include ../netlist/peggain.sp

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
.param hg_high={vdd}
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {hg_high}
rmode mode hg 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.csparam Rbase=50

.control
set wr_singlescale
option numdgt=7

sp lin 41 2.3g 2.7g
wrs2p hg_band.s2p

* the start puts the last point of the 400-a-decade grid exactly on 20 ghz;
* from 0.1 ghz the grid stops at 19.95 ghz
sp dec 400 99.662091meg 20g
wrs2p hg_wide.s2p

alter vmode dc=0
sp lin 41 2.3g 2.7g
wrs2p lg_band.s2p
sp dec 400 99.662091meg 20g
wrs2p lg_wide.s2p
.endc

.end
