* inductively degenerated common-source input device

.subckt input_stage rfin gate_feed g1 src d1 enb vss

* dc block at the pad; its 17 ohm at 2.5 ghz is tuned out with lg
xcin rfin gate_feed cap_cmim w=50u l=50u

* 140 fingers of 0.86 um, so two mirror fingers give a ratio of 70;
* 7 mA at 57 uA/um, where gm at constant current moves only 12% from -40 to 125 c
xm1 d1 g1 src vss sg13_lv_nmos w=120.4u l=0.13u ng=140

* 0.28 pf dilutes the miller part of cgd1 and sets the input loop q near 1.5
xcex g1 src cap_cmim w=13.7u l=13.7u

* standby shunt: with m1 off the input loop is near series resonance. a few ohm here holds
* m1's vgs near 0.8 v at +5 dbm of transmit leakage, against about 2.5 v without it
xmshunt gate_feed enb vss vss sg13_lv_nmos w=80u l=0.13u ng=40
.ends input_stage
