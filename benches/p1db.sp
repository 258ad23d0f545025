peggain low-gain input compression at 2.5 ghz

.include ../netlist/peggain.sp

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 0
rmode mode hg 1k

vsource source 0 sin(0 1m 2.5g)
rsource source rfin 50
rload rfout 0 50

* klu solves the extracted core in about half the time of sparse
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* available power in dbm, so the source amplitude is twice the matched port voltage.
* 6 ns lets the tank and the gate bias settle before the 20 cycles that are analysed;
* 24 ns a level moved the result by 0.05 db.
let index = 0
foreach pin_dbm -36 -20 -14 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^($pin_dbm / 10))
  alter @vsource[sin] = [ 0 $&amplitude 2.5g ]
  tran 8p 14n
  wrdata p1db_{$&index}.txt v(rfout)
  echo $pin_dbm >> p1db_powers.txt
  let index = index + 1
end
.endc

.end
