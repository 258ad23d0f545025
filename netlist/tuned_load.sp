* l-match capacitor and damped supply decoupling of the tuned load

.subckt tuned_load out rfout vdd vload vss

* series arm of the l-match and the dc block at rfout; 50 ohm appears as about 130 ohm at out
xcout out rfout cap_cmim w=22u l=22u

* lload returns through csupply on its own rail. about 4 ohm from vdd damps the resonance
* of csupply with any supply wiring up to 1 nh, at 27 mv of drop.
xrdamp vdd vload vss rppd w=50u l=0.5u
xcsupply_1 vload vss cap_cmim w=70u l=70u
xcsupply_2 vload vss cap_cmim w=70u l=70u
xcsupply_3 vload vss cap_cmim w=70u l=70u
xcsupply_4 vload vss cap_cmim w=70u l=70u

xcw_out rfout vss cparasitic c=15f
.ends tuned_load
