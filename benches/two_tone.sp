peggain low-gain two-tone intermodulation at 2.5 ghz on the transistors, tones 10 mhz apart

.include ../netlist/peggain.sp

xdut rfin rfout hg 0 vdd iref vdd 0 peggain

vsupply vdd 0 {vdd}
ireference vdd iref 100u

vmode mode 0 0
rmode mode hg 1k

vtone_low source mid dc 0 sin(0 1m 2.495g)
vtone_high mid 0 dc 0 sin(0 1m 2.505g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* available power of each tone in dbm, so the emf is twice the matched port voltage
let tone_dbm = -30
let emf = 2 * sqrt(2 * 50 * 1e-3 * 10^(tone_dbm / 10))
alter @vtone_low[sin] = [ 0 $&emf 2.495g ]
alter @vtone_high[sin] = [ 0 $&emf 2.505g ]
tran 10p 300n
wrdata iip3.txt v(rfout)
echo $&tone_dbm > iip3_tone_dbm.txt
.endc

.end
