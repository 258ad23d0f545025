peggain model fit: low-gain output at rising drive, 2.5 ghz

.include signoff_header.spice
.include signoff_cells.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* the tuned load and l-match on out, so that the output swing is part of the fit
.subckt load_fixture level vdd probe
xcore rfin gate_feed g1 src out hg 0 vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
ireference vdd iref 100u
rmode level hg 1k
rsource rfin 0 50
rload rfout 0 50
lfeed gate_feed g1 1
cblock probe g1 1
.ends load_fixture

vsupply vdd 0 {vdd}
vlow low 0 0

* drive amplitudes at g1, up to about 0.3 db of compression, where the output
* still bends as a cubic
vdrive0 drive0 0 dc 0 sin(0 40m 2.5g)
x0 low vdd drive0 load_fixture
vdrive1 drive1 0 dc 0 sin(0 80m 2.5g)
x1 low vdd drive1 load_fixture
vdrive2 drive2 0 dc 0 sin(0 120m 2.5g)
x2 low vdd drive2 load_fixture
vdrive3 drive3 0 dc 0 sin(0 160m 2.5g)
x3 low vdd drive3 load_fixture
vdrive4 drive4 0 dc 0 sin(0 200m 2.5g)
x4 low vdd drive4 load_fixture
vdrive5 drive5 0 dc 0 sin(0 240m 2.5g)
x5 low vdd drive5 load_fixture

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 10n
wrdata block_cubic.txt v(x0.rfout) v(x1.rfout) v(x2.rfout) v(x3.rfout) v(x4.rfout) v(x5.rfout) v(x0.g1) v(x1.g1) v(x2.g1) v(x3.g1) v(x4.g1) v(x5.g1)
.endc

.end
