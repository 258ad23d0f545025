* l-match capacitor and damped supply decoupling of the tuned load

.subckt tuned_load out rfout vdd vload vss

* series arm of the l-match and the dc block at rfout; 50 ohm appears as about 130 ohm at out
xcout out rfout cap_cmim w=22u l=22u

* lload returns through csupply on its own rail. about 4 ohm from vdd damps the resonance
* of csupply with any supply wiring up to 1 nh, at 27 mv of drop.
xrdamp vdd vload vss rppd w=50u l=0.5u

* pmos in inversion, gate on vss: 28.5 to 30.7 pf over the corners here, and 27.9 to 30.1 pf
* into vload as drawn. a thin nmos would draw 5 times the gate current from vdd in standby.
* the channel, at 20.8 kohm/sq at ss 125 c and 13.1 at ss -40 c with |vgs| of 1.08 v, puts
* rsq l^2 / 12a = 0.72 and 0.45 ohm in series.
xcsupply vload vss vload vload sg13_lv_pmos w=2419.2u l=1u ng=144
.ends tuned_load
