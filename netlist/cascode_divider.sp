* cascode gate divider

.subckt cascode_divider vdd vcas enb vss

* 1 of 20 equal units above the tap puts vcas at 0.95 vdd, so that m1 keeps its headroom at 1.08 v;
* 20 units of 2.7 kohm draw 22 ua at 1.2 v
xrtop divider_top vcas vss rppd w=1u l=10u

* standby header: near 150 ohm on, 3 mv off the tap
xmheader divider_top enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4

xrbot1 vcas b1 vss rppd w=1u l=10u
xrbot2 b1 b2 vss rppd w=1u l=10u
xrbot3 b2 b3 vss rppd w=1u l=10u
xrbot4 b3 b4 vss rppd w=1u l=10u
xrbot5 b4 b5 vss rppd w=1u l=10u
xrbot6 b5 b6 vss rppd w=1u l=10u
xrbot7 b6 b7 vss rppd w=1u l=10u
xrbot8 b7 b8 vss rppd w=1u l=10u
xrbot9 b8 b9 vss rppd w=1u l=10u
xrbot10 b9 b10 vss rppd w=1u l=10u
xrbot11 b10 b11 vss rppd w=1u l=10u
xrbot12 b11 b12 vss rppd w=1u l=10u
xrbot13 b12 b13 vss rppd w=1u l=10u
xrbot14 b13 b14 vss rppd w=1u l=10u
xrbot15 b14 b15 vss rppd w=1u l=10u
xrbot16 b15 b16 vss rppd w=1u l=10u
xrbot17 b16 b17 vss rppd w=1u l=10u
xrbot18 b17 b18 vss rppd w=1u l=10u
xrbot19 b18 vss vss rppd w=1u l=10u

* 7.3 pf, 9.4 ohm at 2.3 ghz
xcdecap vcas vss cap_cmim w=70u l=70u
.ends cascode_divider
