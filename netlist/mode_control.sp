* static cmos mode gates on the core's own supply

.subckt mode_control hg mg en gate_mid gate_rest enb wake_b vdd vss

* input stages. a pin at 0.3 or 0.7 vdd holds one device of its gate near threshold, so each pin
* sees three minimum devices in series on either side, which pass about 13 nA there at tt against
* 0.5 to 1.5 uA in a plain inverter. a long channel would not help the nmos at tt: the halo implant
* gives it a lower threshold, and a 0.15 by 8 um device passes 113 nA at 0.3 vdd there against 75 nA
* in a 0.15 by 0.13 um one.
* pmos twice the nmos width puts the threshold near vdd/2.
xmhg_in_n1 hg_in_b hg hg_tail_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmhg_in_n2 hg_tail_n1 hg hg_tail_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmhg_in_n3 hg_tail_n2 hg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmhg_in_p1 hg_in_b hg hg_tail_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmhg_in_p2 hg_tail_p1 hg hg_tail_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmhg_in_p3 hg_tail_p2 hg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xmen_in_n1 en_in_b en en_tail_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmen_in_n2 en_tail_n1 en en_tail_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmen_in_n3 en_tail_n2 en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmen_in_p1 en_in_b en en_tail_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmen_in_p2 en_tail_p1 en en_tail_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmen_in_p3 en_tail_p2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

xmmg_in_n1 mg_in_b mg mg_tail_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmmg_in_n2 mg_tail_n1 mg mg_tail_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmmg_in_n3 mg_tail_n2 mg vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xmmg_in_p1 mg_in_b mg mg_tail_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmmg_in_p2 mg_tail_p1 mg mg_tail_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmmg_in_p3 mg_tail_p2 mg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* buffers back to the pins' own sense; small, since each drives one gate nearby
xmhg_buf_n hg_in hg_in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmhg_buf_p hg_in hg_in_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmen_buf_n en_in en_in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmen_buf_p en_in en_in_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1
xmmg_buf_n mg_in mg_in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmmg_buf_p mg_in mg_in_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1

* inverters after the buffers: pmos three times the nmos
xmhg_n hgb hg_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmhg_p hgb hg_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmen_n enb en_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmen_p enb en_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* rest of the switch: on in low gain only
xmrest_n gate_rest hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrest_p gate_rest hgb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* mid segment: nor of mg and hgb, so it is on when mg is high or hg is low.
* the series pmos pair is doubled to pull up as hard as one inverter
xmmid_na gate_mid mg_in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmid_nb gate_mid hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmid_pa mid_stack mg_in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmmid_pb gate_mid hgb mid_stack vdd sg13_lv_pmos w=6u l=0.13u ng=2

* rb bypass: on in standby, and after en rises until enb, slowed by 156 kohm into 1.2 pf,
* crosses the inverter's threshold about 100 ns later
xrwake_a enb wake_mid vss rppd w=0.5u l=150u
xrwake_b wake_mid wake_delay vss rppd w=0.5u l=150u
xcwake wake_delay vss cap_cmim w=20u l=40u
xmwake_n wake_b wake_delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmwake_p wake_b wake_delay vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends mode_control
