peggain model fit: loaded output of the core with its source coil at one drive, in the state and drive of compression_state.spice

.include signoff_header.spice
.include signoff_cells.spice
.include compression_state.spice
.csparam drive={drive}
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

* the tuned load and l-match on out, since the output swing sets the compression in high gain,
* and the conjugate of the loaded input as the source, since m1's own compression moves the
* real part of the input in low gain. one core and one state a run, since the operating point
* of many cores in one deck needed source stepping and the transient then stalled
xcore rfin gate_feed g1 src out hg mg vdd iref vdd 0 peggain_core
xls src 0 source_coil
xoutput out rfout vdd 0 output_network
vsupply vdd 0 {vdd}
ireference vdd iref 100u
vhg hg_level 0 {hg_on*vdd}
rhg hg_level hg 1k
vmg mg_level 0 {mg_on*vdd}
rmg mg_level mg 1k
rsource rfin 0 50
rload rfout 0 50
lfeed gate_feed g1 1

vdrive emf 0 dc 0 sin(0 1m 2.5g)
rmatch emf series {r_source}
lmatch series block {l_source}
* 100 pf blocks dc in the transient, where 1 f makes the matrix ill-conditioned
cblock block g1 100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alter @vdrive[sin] = [ 0 $&drive 2.5g ]
tran 5p 10n
wrdata block_compression.txt v(rfout)
echo $&drive > block_compression_drive.txt
.endc

.end
