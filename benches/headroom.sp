peggain headroom of the input device and the cascode

.include ../netlist/peggain.sp
.include operating_point.inc

* operating point from the end of a transient, since a failed .op falls back silently.
* the device probes need the schematic netlist.
.control
option numdgt=5
save xdut.xcore.d1 xdut.src xdut.out
+ @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vds] @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vdss]
+ @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[vdss]
tran 1n 200n
let last = length(time) - 1
let vds_m1 = @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vds][last]
let vdss_m1 = @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vdss][last]
let vds_m2 = @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[vds][last]
let vdss_m2 = @n.xdut.xcore.xcascode.xm2.nsg13_lv_nmos[vdss][last]
let margin_m1 = vds_m1 - vdss_m1
let margin_m2 = vds_m2 - vdss_m2
print vds_m1 vdss_m1 margin_m1 vds_m2 vdss_m2 margin_m2
.endc

.end
