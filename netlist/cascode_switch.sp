* cascode with the pmos steering switch

.subckt cascode_switch d1 out vcas hg vdd vss

* 300 um lowers vgs2, so d1 leaves m1 0.12 v above its saturation voltage at ss_hot;
* 0.25 um: gm2 ro2 is near 20, and a longer m2 gains little while cgs2 loads d1 more
xm2 out vcas d1 vss sg13_lv_nmos w=300u l=0.25u ng=100

* low-gain path: ron near 10 ohm against 25 ohm into the cascode source gives a 9 db step at tt
* four units, since one mim device may hold at most 75 by 75 um
xccouple_1 d1 nsw cap_cmim w=65u l=65u
xccouple_2 d1 nsw cap_cmim w=65u l=65u
xccouple_3 d1 nsw cap_cmim w=65u l=65u
xccouple_4 d1 nsw cap_cmim w=65u l=65u
xmsw nsw gsw vsw vsw sg13_lv_pmos w=200u l=0.13u ng=100

* holds nsw at the switch rail, so the switch has no dc across it in either mode
xrhold nsw vsw vss rppd w=1u l=40u

* 10 kohm into 0.3 pf of switch gate, about 3 ns
xrgate hg gsw vss rppd w=1u l=40u

* the switch returns its current to vss through creturn, never through the supply wiring.
* rfeed carries no dc, so vsw sits at vdd in both modes.
xrfeed vdd vsw vss rppd w=1u l=4u
xcreturn_1 vsw vss cap_cmim w=65u l=65u
xcreturn_2 vsw vss cap_cmim w=65u l=65u
xcreturn_3 vsw vss cap_cmim w=65u l=65u
xcreturn_4 vsw vss cap_cmim w=65u l=65u
.ends cascode_switch
