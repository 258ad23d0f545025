peggain noise figure in high gain or mid gain

.include ../netlist/peggain.sp

xdut rfin rfout hg mg vdd iref vdd 0 peggain

* supply wiring of the modem chip, at most 1 nh and 0.2 ohm
.param wiring_l=1n wiring_r=0.2
vsupply supply 0 {vdd}
lsupply supply wiring {wiring_l}
rsupply wiring vdd {wiring_r}
ireference supply iref 100u

vmode mode 0 {vdd}
rmode mode hg 1k

.param mg_on=0
vmid mid 0 {mg_on*vdd}
rmid mid mg 1k
.csparam state_mid = {mg_on}

* both port resistors are noiseless, so the source noise is added at 290 k by the post script
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

noise v(rfout) vsource lin 41 2.3g 2.7g
setplot noise1
if $&state_mid = 1
  wrdata noise_mid.txt inoise_spectrum
else
  wrdata noise_hg.txt inoise_spectrum
end
.endc

.end
