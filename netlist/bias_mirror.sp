* current mirror for the input device

.subckt bias_mirror vb vcas g1 enb wake_b vdd vss

* two units of one m1 finger each. they are drawn as one two-finger device on a shared drain at the
* centroid of m1's finger array, with floating dummy poly beside the outer fingers.
xmref_a dref vb vss vss sg13_lv_nmos w=0.86u l=0.13u ng=1
xmref_b dref vb vss vss sg13_lv_nmos w=0.86u l=0.13u ng=1

* replica cascode at the current density of m2, so that dref follows d1 over supply
xmcas vb vcas dref vss sg13_lv_nmos w=4.28u l=0.25u ng=1

xcvb vb vss cap_cmim w=30u l=30u

* standby: holds vb, and through rb g1, at vss. a reference left on holds it at 26 to 52 mv
xmvb_off vb enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* 31 kohm keeps its own noise and that of the mirror under 0.2 db
xrb vb g1 vss rppd w=0.5u l=60u

* bypasses rb on waking while the reference charges cvb and the gate together. it stays on in
* standby, where its gate at vss keeps a transmit leakage on g1 off its gate oxide
xmwake g1 wake_b vb vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends bias_mirror
