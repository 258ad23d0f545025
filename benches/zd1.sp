peggain impedance into the cascode source, tuned load attached

.include ../netlist/peggain.sp

* m1 is replaced by its bias current, so only the cascode, the switch and the load remain at d1.
* both switch segments follow the mode pin, as in high and low gain.
xcascode d1 out vcas hg hg vdd 0 cascode_switch
xdivider vdd vcas 0 0 cascode_divider
xoutput out rfout vdd 0 output_network

vsupply supply 0 {vdd}
lsupply supply wiring 1n
rsupply wiring vdd 0.2

vmode mode 0 {vdd}
rmode mode hg 1k

rload rfout 0 50
ibias d1 0 dc 6.85m
iprobe 0 d1 dc 0 ac 1

.control
option numdgt=7
ac lin 1 2.5g 2.5g
let zd1_hg_re = real(v(d1))
let zd1_hg_im = imag(v(d1))
print zd1_hg_re zd1_hg_im

alter vmode dc=0
ac lin 1 2.5g 2.5g
let z_lg = v(d1)
let zd1_lg_re = real(z_lg)
let zd1_lg_im = imag(z_lg)
print zd1_lg_re zd1_lg_im
.endc

.end
