* current mirror for the input device

.subckt bias_mirror vb vcas g1 vss

* two units of one m1 finger each. they are drawn as one two-finger device on a shared drain at the
* centroid of m1's finger array, with floating dummy poly beside the outer fingers.
xmref_a dref vb vss vss sg13_lv_nmos w=0.86u l=0.13u ng=1
xmref_b dref vb vss vss sg13_lv_nmos w=0.86u l=0.13u ng=1

* replica cascode at the current density of m2, so that dref follows d1 over supply
xmcas vb vcas dref vss sg13_lv_nmos w=4.28u l=0.25u ng=1

xcvb vb vss cap_cmim w=30u l=30u

* 31 kohm keeps its own noise and that of the mirror under 0.2 db
xrb vb g1 vss rppd w=0.5u l=60u
.ends bias_mirror
