pmos capacitor: channel sheet resistance, capacitance and gate current per area

* triode resistance of two lengths at |vgs| = 1.08 v and 10 mv of vds. their difference leaves
* out the source and drain series resistance, so it is the channel alone.
vsource source 0 1.08
vdrain drain 0 1.07
xshort drain 0 source source sg13_lv_pmos w=20u l=0.5u ng=1
vdrain_long drain_long 0 1.07
xlong drain_long 0 source source sg13_lv_pmos w=20u l=1u ng=1

* 10 by 10 um in inversion at vdd, gate driven through the probe
vrail rail 0 {vdd}
vprobe probe 0 dc 0 ac 1
xcapacitor rail probe rail rail sg13_lv_pmos w=10u l=10u ng=1

.control
option numdgt=7
op
let r_short = 0.01 / i(vdrain)
let r_long = 0.01 / i(vdrain_long)
let rsq_kohm = (r_long - r_short) * 20 / 0.5 / 1000
let ig_na_per_um2 = abs(i(vprobe)) / 100 * 1e9
print rsq_kohm ig_na_per_um2
ac lin 1 2.5g 2.5g
let c_ff_per_um2 = imag(-i(vprobe)) / (2 * pi * 2.5e9) * 1e15 / 100
print c_ff_per_um2
.endc

.end
