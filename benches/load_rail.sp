tuned load: capacitance into vload

xload 0 0 vdd vload 0 tuned_load
vsupply vdd 0 {vdd}

* the probe reaches vload through an ideal dc block, so that rdamp keeps vload at vdd.
* at 100 mhz the channel of csupply, under an ohm, is far below its reactance.
vprobe probe 0 dc 0 ac 1
cblock probe vload 1

.control
option numdgt=7
ac lin 1 100meg 100meg
let c_vload_pf = imag(-i(vprobe)) / (2 * pi * 100e6) * 1e12
print c_vload_pf
.endc

.end
