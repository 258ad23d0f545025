peggain terminal voltages of the core's transistors at the rated input

.include ../netlist/peggain.sp

* rated inputs: the highest whole dbm at which no vgs, vgd, vgb or vds of the core passes 1.6 v at any
* corner of the limits. m2 vds sets high gain at ff_cold, and m1 vgb sets low gain at ss_hot and ss_cold.
.param pin_hg_dbm=-10
.param pin_lg_dbm=-2
.param hg_on=1

* the top is assembled here as in peggain.sp, because signoff maps a schematic probe such as
* xcore.xcascode.nsw onto the extracted core only where the deck itself instantiates the core
xcore rfin gate_feed g1 src out hg iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {hg_on*vdd}
rmode mode hg 1k

* available power, so the source amplitude is twice the matched port voltage
vsource source 0 sin(0 {2*sqrt(2*50*1e-3*10^((hg_on ? pin_hg_dbm : pin_lg_dbm)/10))} 2.5g)
rsource source rfin 50
rload rfout 0 50

.csparam pin_hg = {pin_hg_dbm}
.csparam pin_lg = {pin_lg_dbm}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

echo "pin_hg_dbm pin_lg_dbm" > stress_pin.txt
echo $&pin_hg $&pin_lg >> stress_pin.txt

* vdb and vsb are printed only. the pdk gives its 3.3 v devices the same 1.6 v vdb_max with a 3.0 v vds_max
* and sets junction breakdown at 10 v, so 1.6 v is not a junction limit, and m2 passes it early with out near vdd.

* 200 ns of settling, because in low gain vsw and nsw recover from the turn-on step through rfeed
* into creturn and ccouple (about 50 ns). the 2 ps step keeps a sampled peak within 0.02%.
foreach hg_on 1 0
  alterparam hg_on=$hg_on
  reset
  set mode = lg
  if $hg_on = 1
    set mode = hg
  end
  tran 2p 208n 199.6n 2p

  let d1 = v(xcore.d1)
  let g1 = v(g1)
  let src = v(src)
  let out = v(out)
  let vcas = v(xcore.vcas)
  let nsw = v(xcore.xcascode.nsw)
  let gsw = v(xcore.xcascode.gsw)
  let vsw = v(xcore.xcascode.vsw)
  let vb = v(iref)
  let dref = v(xcore.xbias.dref)
  let isupply = -i(vsupply)
  wrdata stress_{$mode}.txt d1 g1 src out vcas nsw gsw vsw vb dref isupply
end
.endc

.end
