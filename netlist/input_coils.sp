* coils of the input loop, outside the core

* 8.8 nh centres the extracted core with its coil landings and the standby shunt between high-gain s11 at ss_hot and low-gain s11
* at the sf, 1.32 v, -40 c crossing with bcs passives
.subckt gate_coil a b
xlg a b coil l=8.8n
.ends gate_coil

* real part of the input near 55 ohm with m1's gm
.subckt source_coil a b
xls a b coil l=0.5n
.ends source_coil
