series 75 ohm resistor as the mid path
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
r1 rfin rfout 75
.control
set num_threads=1
sp lin 41 2.3g 2.7g
let Rbase = 50
wrs2p mid_band.s2p
sp dec 400 99.662091meg 20g
let Rbase = 50
wrs2p mid_wide.s2p
.endc
.end
