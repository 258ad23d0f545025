peggain drain voltages of the input device and the cascode, from node voltages

.include ../netlist/peggain.sp
.include operating_point.inc

* the same operating point as the headroom bench, readable on an extracted core
.control
option numdgt=5
save xdut.xcore.d1 xdut.src xdut.out
tran 1n 200n
let last = length(time) - 1
let vds_m1 = v(xdut.xcore.d1)[last] - v(xdut.src)[last]
let vds_m2 = v(xdut.out)[last] - v(xdut.xcore.d1)[last]
print vds_m1 vds_m2
.endc

.end
