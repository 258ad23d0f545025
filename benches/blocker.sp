peggain high-gain compression of a wanted tone by an out-of-band blocker

.include ../netlist/peggain.sp

* settling of the tank and the bias ahead of each record; 26 ns moved neither figure by 0.01 db
.param settle=6n

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

* wanted tone of -40 dbm available and the blocker, in series behind one 50 ohm source
vwanted wanted 0 sin(0 {2*sqrt(2*50*1e-3*10^(-40/10))} 2.5g)
vblocker source wanted sin(0 0 1.9g)
rsource source rfin 50
rload rfout 0 50

.csparam settle_time = {settle}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* 10 ns records hold whole cycles of 2.5 ghz with either blocker, 1.9 ghz (25 and 19) and 3.5 ghz (25 and 35).
* the step is held at 2 ps, because at 8 ps the wanted gain reads 0.07 db low and the 3.5 ghz point 0.45 db high.
let stop = settle_time + 10n
let start = settle_time - 0.4n
let index = 0

tran 2p $&stop $&start
wrdata blocker_none.txt v(rfout)

* the lowest level checks the settling, since its gain must equal the reference run's
foreach level -40 -24 -21 -19 -18 -17 -16 -15 -14 -13 -11
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 1.9g ]
  tran 2p $&stop $&start
  wrdata blocker_1g9_{$&index}.txt v(rfout)
  echo $level >> blocker_1g9_levels.txt
  let index = index + 1
end

let index = 0
foreach level -40 -14 -11 -9 -8 -7 -6 -5 -4 -3 -1
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
  alter @vblocker[sin] = [ 0 $&amplitude 3.5g ]
  tran 2p $&stop $&start
  wrdata blocker_3g5_{$&index}.txt v(rfout)
  echo $level >> blocker_3g5_levels.txt
  let index = index + 1
end
.endc

.end
