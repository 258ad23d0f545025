* static cmos mode gates on the core's own supply

.subckt mode_control hg mg en gate_mid gate_rest enb wake_b vdd vss

* input inverters: pmos three times the nmos puts the threshold near vdd/2
xmhg_n hgb hg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmhg_p hgb hg vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xmen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmen_p enb en vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* rest of the switch: on in low gain only
xmrest_n gate_rest hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmrest_p gate_rest hgb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* mid segment: nor of mg and hgb, so it is on when mg is high or hg is low.
* the series pmos pair is doubled to keep mg's threshold near vdd/2
xmmid_na gate_mid mg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmid_nb gate_mid hgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmid_pa mid_stack mg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmmid_pb gate_mid hgb mid_stack vdd sg13_lv_pmos w=6u l=0.13u ng=2

* rb bypass: on in standby, and after en rises until enb, slowed by 156 kohm into 1.2 pf,
* crosses the inverter's threshold about 100 ns later
xrwake_a enb wake_mid vss rppd w=0.5u l=150u
xrwake_b wake_mid wake_delay vss rppd w=0.5u l=150u
xcwake wake_delay vss cap_cmim w=20u l=40u
xmwake_n wake_b wake_delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmwake_p wake_b wake_delay vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends mode_control
