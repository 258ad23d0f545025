peggain model: low-gain two-tone intermodulation at 2.5 ghz, tones 10 mhz apart

.include signoff_header.spice
.include model_card.spice
.include ../../netlist/coil.sp
.include ../../netlist/tuned_load.sp
.include ../../netlist/input_coils.sp
.include ../../netlist/output_network.sp

vtone_low source mid dc 0 sin(0 1m 2.495g)
vtone_high mid 0 dc 0 sin(0 1m 2.505g)
rsource source rfin 50
xcin rfin gate_feed cap_cmim w=50u l=50u
xlg gate_feed g1 gate_coil
nlna gate_feed g1 out 0 peggain_fit mode=0
xoutput out rfout vdd 0 output_network
rload rfout 0 50
vsupply vdd 0 {vdd}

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
