* cascode with the pmos steering switch

.subckt cascode_switch d1 out vcas gate_mid gate_rest vdd vss

* 300 um lowers vgs2, so d1 leaves m1 0.12 v above its saturation voltage at ss_hot;
* 0.25 um: gm2 ro2 is near 20, and a longer m2 gains little while cgs2 loads d1 more
xm2 out vcas d1 vss sg13_lv_nmos w=300u l=0.25u ng=100

* low-gain path: ron near 10 ohm against 25 ohm into the cascode source gives a 9 db step at tt
* four units, since one mim device may hold at most 75 by 75 um
xccouple_1 d1 nsw cap_cmim w=65u l=65u
xccouple_2 d1 nsw cap_cmim w=65u l=65u
xccouple_3 d1 nsw cap_cmim w=65u l=65u
xccouple_4 d1 nsw cap_cmim w=65u l=65u

* mid segment near 30 ohm, 66 of the 200 um; the rest gives the low-gain step of the whole width
xmsw_mid nsw gsw_mid vsw vsw sg13_lv_pmos w=66u l=0.13u ng=33
xmsw_rest nsw gsw_rest vsw vsw sg13_lv_pmos w=134u l=0.13u ng=67

* holds nsw at the switch rail, so the switch has no dc across it in either mode
xrhold nsw vsw vss rppd w=1u l=40u

* 10 kohm after each gate, so that at rf the switch gate follows its channel rather than
* the logic supply; about 1 ns into the mid segment and 2 ns into the rest
xrgate_mid gate_mid gsw_mid vss rppd w=1u l=40u
xrgate_rest gate_rest gsw_rest vss rppd w=1u l=40u

* the switch returns its current to vss through creturn, never through the supply wiring.
* rfeed carries no dc, so vsw sits at vdd in both modes.
xrfeed vdd vsw vss rppd w=1u l=4u
xcreturn_1 vsw vss cap_cmim w=65u l=65u
xcreturn_2 vsw vss cap_cmim w=65u l=65u
xcreturn_3 vsw vss cap_cmim w=65u l=65u
xcreturn_4 vsw vss cap_cmim w=65u l=65u
.ends cascode_switch
