peggain terminal voltages of the core's transistors at the rated input

.include ../netlist/peggain.sp

* rated inputs: in each state the highest whole dbm at which no vgs, vgd, vgb or vds of the core
* passes 1.6 v at any corner or crossing. high and mid gain are set by m2 vds at the sf, 1.32 v,
* -40 c crossing with bcs passives, which reaches 1.62 v at -10 dbm in high gain and 1.61 v at
* -3 dbm in mid gain, and low gain by m1 vgb there, at 1.63 v at -1 dbm. high and mid gain hold
* 1.6 v there in each of the 20 mismatch samples of make ratings too, high gain by 2.4 mv. the
* standby input is the modem's own transmit leakage in tdd, +5 dbm available at 2.5 ghz.
.param pin_hg_dbm=-11
.param pin_mg_dbm=-4
.param pin_lg_dbm=-2
.param pin_sb_dbm=5

* one state a run, chosen by stress_state: 1 high gain, 2 mid gain, 3 low gain, 4 standby.
* any other value runs no analysis, so a row without its state fails.
.param stress_state=0
.param hg_on={stress_state == 3 ? 0 : 1}
.param mg_on={stress_state == 2 ? 1 : 0}
.param en_on={stress_state == 4 ? 0 : 1}
* written without spaces, because signoff takes a parameter set by --at as used only where it
* stands in braces or in the first word after an equals sign
.param pin_dbm={stress_state==1?pin_hg_dbm:(stress_state==2?pin_mg_dbm:(stress_state==3?pin_lg_dbm:pin_sb_dbm))}

* the top is assembled here as in peggain.sp, because signoff maps a schematic probe such as
* xcore.xcascode.nsw onto the extracted core only where the deck itself instantiates the core
xcore rfin gate_feed g1 src out hg mg en iref vdd 0 peggain_core
xlg gate_feed g1 gate_coil
xls src 0 source_coil
xoutput out rfout vdd 0 output_network

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}

* the modem turns the reference off with en
ireference supply iref {en_on*100u}
venable en 0 {en_on*vdd}

* mode pins, mg high in mid gain alone
vmode mode 0 {hg_on*vdd}
rmode mode hg 1k
vmid mid 0 {mg_on*vdd}
rmid mid mg 1k

* available power, so the source amplitude is twice the matched port voltage
vsource source 0 sin(0 {2*sqrt(2*50*1e-3*10^(pin_dbm/10))} 2.5g)
rsource source rfin 50
rload rfout 0 50

* the solver's step follows the truncation error, about 7 ps in high gain, where gear's damping
* reads the tanks 1% low. this 20 ghz tone on a capacitor of its own holds the step near 2 ps from
* 190 ns on, so the recorded peaks agree with those of a fixed 2 ps step.
vpace pace 0 sin(0 1 20g 190n)
cpace pace 0 1p

* klu solves the extracted core in half the time of sparse
.option klu

.csparam state = {stress_state}
.csparam pin = {pin_dbm}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

set mode = none
if state = 1
  set mode = hg
end
if state = 2
  set mode = mg
end
if state = 3
  set mode = lg
end
if state = 4
  set mode = standby
end
strcmp unknown $mode none
if $unknown = 0
  echo "error: stress_state is $&state, which names no state"
else
  echo "stress_state pin_dbm" > stress_pin.txt
  echo $&state $&pin >> stress_pin.txt

  * vdb and vsb are printed only. the pdk gives its 3.3 v devices the same 1.6 v vdb_max with a 3.0 v vds_max
  * and sets junction breakdown at 10 v, so 1.6 v is not a junction limit, and m2 passes it early with out near vdd.

  * 200 ns of settling, because in low gain vsw and nsw recover from the turn-on step through rfeed
  * into creturn and ccouple (about 50 ns). standby starts from its own operating point with en low.
  * the leakage there pumps d1 about 0.1 v below vss, and nsw follows through ccouple and returns
  * through rhold over about 1 us. the record is kept short anyway, because only the switch peaks
  * move (0.21 v at 200 ns, 0.12 v at 1.2 us).
  * the post script refines each peak between the solver's steps
  tran 100p 208n 199.6n

  * core nets
  let d1 = v(xcore.d1)
  let g1 = v(g1)
  let src = v(src)
  let out = v(out)
  let vcas = v(xcore.vcas)
  let gate_feed = v(gate_feed)
  let vb = v(iref)
  let dref = v(xcore.xbias.dref)
  let divider_top = v(xcore.xdivider.divider_top)

  * switch
  let nsw = v(xcore.xcascode.nsw)
  let gsw_mid = v(xcore.xcascode.gsw_mid)
  let gsw_rest = v(xcore.xcascode.gsw_rest)
  let vsw = v(xcore.xcascode.vsw)

  * mode gates
  let vdd = v(vdd)
  let hg = v(hg)
  let mg = v(mg)
  let en = v(en)
  let enb = v(xcore.enb)
  let hgb = v(xcore.xmode.hgb)
  let mid_stack = v(xcore.xmode.mid_stack)
  let gate_mid = v(xcore.gate_mid)
  let gate_rest = v(xcore.gate_rest)

  * wake window
  let wake_b = v(xcore.wake_b)
  let wake_delay = v(xcore.xmode.wake_delay)

  * input stages of the pins
  let hg_in_b = v(xcore.xmode.hg_in_b)
  let hg_in = v(xcore.xmode.hg_in)
  let hg_tail_n1 = v(xcore.xmode.hg_tail_n1)
  let hg_tail_n2 = v(xcore.xmode.hg_tail_n2)
  let hg_tail_p1 = v(xcore.xmode.hg_tail_p1)
  let hg_tail_p2 = v(xcore.xmode.hg_tail_p2)
  let en_in_b = v(xcore.xmode.en_in_b)
  let en_in = v(xcore.xmode.en_in)
  let en_tail_n1 = v(xcore.xmode.en_tail_n1)
  let en_tail_n2 = v(xcore.xmode.en_tail_n2)
  let en_tail_p1 = v(xcore.xmode.en_tail_p1)
  let en_tail_p2 = v(xcore.xmode.en_tail_p2)
  let mg_in_b = v(xcore.xmode.mg_in_b)
  let mg_in = v(xcore.xmode.mg_in)
  let mg_tail_n1 = v(xcore.xmode.mg_tail_n1)
  let mg_tail_n2 = v(xcore.xmode.mg_tail_n2)
  let mg_tail_p1 = v(xcore.xmode.mg_tail_p1)
  let mg_tail_p2 = v(xcore.xmode.mg_tail_p2)

  let isupply = -i(vsupply)
  wrdata stress_{$mode}.txt d1 g1 src out vcas gate_feed vb dref divider_top nsw gsw_mid gsw_rest vsw vdd hg mg en enb hgb mid_stack gate_mid gate_rest wake_b wake_delay hg_in_b hg_in hg_tail_n1 hg_tail_n2 hg_tail_p1 hg_tail_p2 en_in_b en_in en_tail_n1 en_tail_n2 en_tail_p1 en_tail_p2 mg_in_b mg_in mg_tail_n1 mg_tail_n2 mg_tail_p1 mg_tail_p2 isupply
end
.endc

.end
