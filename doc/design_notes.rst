Design notes
============

Each design failure met while building peggain is kept here with its cause and fix. Figures come from the schematic, in the ``signoff sim`` runs named with each note, unless a note names the extracted core or a whole sign-off run, which simulates the extracted core.

Mirror reference not connected
------------------------------

The first S-parameter run at tt (``signoff sim signoff/peggain.toml sparams --corner tt``) gave a high-gain S21 of -75 dB, and the operating point showed M1 at 81 mV of gate voltage. The bias_mirror subcircuit named its port iref, while its devices used an internal net vb, so the reference current never reached Mref. The port was renamed vb, which is the net that the architecture gives to the reference node, and M1 came up at 6.8 mA.

Input resonance above the band
------------------------------

With Lg of 8 nH and Cex of 0.15 pF the input impedance at 2.5 GHz was 49 - j57 ohm in high gain and 49 - j71 ohm in low gain, and S11 at 2.3 GHz was -3.8 dB (sparams at tt). Cgd1 of the 0.86 um fingers is about 0.5 fF/um, larger than the budget assumed, and its Miller part moves with the mode. Cex was raised to 0.28 pF, which lowers the input loop Q to about 1.5 and dilutes the Miller part, Lg went to 9.3 nH and Ls to 0.5 nH. The input impedance is now 54 + j3 ohm in high gain and 56 - j8 ohm in low gain, so the resonance lies between the two modes.

Supply wiring made low-gain mode unstable
-----------------------------------------

Once the benches fed vdd through 1 nH and 0.2 ohm, low-gain mode showed K = -0.42 at 1.09 GHz and an S21 peak of 20.5 dB at 1.13 GHz (sparams at tt). The switch then returned to vdd, with an 18 pF decap there. The decap and the wiring form a parallel resonance at 1.2 GHz, and the output current reached d1 through Lload, the supply node and the switch, which closes a loop around the cascode. The switch now sits on its own rail vsw, fed through rfeed (about 1 kohm, no DC current) and decoupled to vss by Creturn, so the steered current never passes the supply node. K in low gain is above 38 at every corner.

Supply wiring added to the tank coil
------------------------------------

Without a decap at the cold end of Lload the 1 nH of wiring added to Lload and moved the high-gain peak to 2.29 GHz. A 9.6 pF decap resonated with the wiring at 1.5 GHz and gave 16.1 dB of gain there, more than in the band. Csupply is 30 pF, so the resonance lies near 0.9 GHz, where the input match rejects, and the in-band gain is flat within 0.6 dB at tt.

Temperature sweep held at 27 C
------------------------------

The first spread run returned the same S21 at -40, 27 and 125 C. The bench set ``option temp`` before ``reset``, and the reset reloads the ``.temp`` card of the header. The option is now set after the reset, and the run log shows each temperature.

Cascode gate too low for M1 at 1.08 V
-------------------------------------

With vcas at 0.85 vdd, d1 sat at 0.26 V at 1.08 V, and the high-gain S21 fell 0.87 dB from 1.32 to 1.08 V at 27 C. The spread at tt was 2.55 dB against the 3 dB limit. The divider now sets vcas at 0.95 vdd (1 of 20 equal units above the tap), d1 is at 0.34 V or more at 1.08 V, and the spread at tt is 1.90 dB. M2 keeps at least 0.5 V across it.

Small gain step at ss_cold
--------------------------

With a 160 um switch the step was 6.6 dB at ss_cold and 9.4 dB at ff_cold (whole run). The switch was widened to 200 um, which gives 7.6 dB at ss_cold, 9.3 dB at tt and 10.2 dB at ff_cold (whole run of .ci/run), with less than 0.1 dB of extra high-gain loss.

Cascode intrinsic gain under its budget
---------------------------------------

The plan asked for gm2 ro2 of 40 or more. The operating point gives 21 for M2 at 0.25 um and 23 at 0.4 um (with the width raised to 240 um to keep gm2), because DIBL dominates these lengths at 47 uA/um. The longer device adds about 0.3 pF at d1, so M2 stays at 0.25 um. (M2 was later widened to 300 um for the headroom of M1, see below. At 300 um gm2 ro2 is 19 at tt, 16 at ss_hot and 21 at ff_cold, from the schematic's device probes at the operating point.) The switch is sized against the impedance into the cascode source measured with the load attached (zd1 bench at tt: 25.6 - j2.6 ohm in high gain, 7.5 - j2.8 ohm in low gain), and the step stays inside 6 to 12 dB at every corner and crossing.

Checks of the tools
-------------------

A lone rppd of 10 by 1 um gave 6.6 nV/sqrt(Hz) of output noise at 27 C in a ``.noise`` run, which is the thermal noise of its 2.67 kohm, so the kit's rppd model makes noise and the noise figure includes rb, rhold, rfeed and the divider.

Short supply wiring put the decap resonance in the band
-------------------------------------------------------

With Csupply connected straight to vdd, 0.14 nH of supply wiring resonated with it inside the band, in series with Lload, and the high-gain S21 minimum at tt fell from 15.5 to 13.0 dB (sparams with ``--at wiring_l=0.14n``). Lload now returns through Csupply on its own rail vload, which is fed from vdd through rdamp (about 4 ohm of rppd). The minimum holds at 15.38 to 15.52 dB from 0.1 to 1 nH, and the project's own supply-wiring rows keep the sweep at every corner.

M1 at the edge of triode at the slow corners
--------------------------------------------

An operating-point run of the first cut, taken at the end of a 200 ns transient with the schematic's device probes, showed M1 at 0.311 V of drain-source voltage against the PSP saturation voltage (vdss) of 0.294 V at ss_hot, and at 0.300 V against 0.252 V at ss_cold. d1 sits at vcas - Vgs2, and M2 at 150 um ran at 46 uA/um, well into strong inversion, while it kept 0.38 V more than it needed. M2 was widened to 300 um at the same length, and the replica cascode in the mirror to 4.28 um, so that the mirror still sees the drain voltage of M1. d1 rose by 90 mV. M1 now keeps 0.12 V above vdss at ss_hot and ss_cold, where its gm/gds rose from 6.2 to 9.8 at ss_hot, and M2 at least 0.25 V at every corner and crossing (``make headroom``, schematic). High-gain S21 at ss_hot went from 12.8 to 13.6 dB at its worst band edge, and the step at ss_cold from 7.6 to 7.0 dB (sparams, schematic).

Extraction pulled the input resonance down
------------------------------------------

The first extracted core added 45 fF at g1 in high gain at tt (core_input bench of the core's configuration: 490 fF against 445 fF on the schematic). About half is the poly of M1's gate bar and finger ends and half the metal of the g1 strap, the gate contacts and the Cex via stack. High-gain S11 at ss_hot fell from -10.4 to -8.5 dB, while low-gain S11 at ff_cold improved from -7.9 to -9.6 dB (sparams, extracted core). A first drawing put 60 fF on g1; the gate bar and strap were thinned, every other drain column got a gate contact, and src was moved away from the strap. The input was then re-centred once with the gate coil outside the core: Lg went from 9.3 to 9.1 nH, which puts the worst high-gain and low-gain S11 at -9.2 and -8.9 dB (ss_hot, and sf at 1.32 V and -40 C with bcs passives).

Magic's extraction is finger by finger
--------------------------------------

Magic writes one transistor instance per finger, 347 in all against 6 on the schematic. On that netlist the p1db bench took 76 to 108 s for each 14 ns power level at tt, about 20 minutes a corner, and a settle run had not finished after 10 minutes. The core is therefore signed off on a merged extraction (layout/merge_fingers.py), which keeps Magic's capacitors and resistors and writes one instance per transistor.

Merged fingers lost their fringe capacitance
--------------------------------------------

The first merged netlist wrote each transistor as one device with ng fingers. Its capacitance at g1 was 426 fF against 490 fF finger by finger, and low-gain S11 at tt read -8.5 dB against -12.2 dB, because the kit's model divides the outer fringe capacitance by ng, so a many-finger device carries almost none, while a one-finger instance carries it in full. The merger now writes m copies of one finger, with the junction areas and perimeters of each net shared out. The S-parameters at tt then agree with the finger-by-finger netlist to five digits, p1db takes 39 s and the settle pair 125 s at tt.

Input coupling onto d1 in the first placement
---------------------------------------------

The first placement put rfin beside the top plates of Ccouple, and Magic's extraction gave 2.4 fF from rfin to d1, a path around M1. Cin now sits beside Creturn and the vcas decap beside Ccouple, so rfin faces AC grounds.

Model output admittance measured with the source attached
---------------------------------------------------------

The first fit measured the core's output admittance with the input loop terminated as in the amplifier (Lg, Cin and 50 ohm at rfin). The model's high-gain S21 then read 0.26 to 0.32 dB below the transistors' at the five corners (model bench). The model is unilateral, and its input impedance was already measured with the tuned load attached, so the feedback through Cgd was counted twice. The output admittance is now measured with g1 held at AC ground, which makes the chain from the voltage at g1 to out exact at 2.5 GHz. The error fell to 0.024 dB or less in high gain and 0.13 dB or less in low gain.

Model intercept from the short-circuit current
----------------------------------------------

With the output shorted, the fundamental of the core's low-gain output current rose by 0.05 dB from 40 to 240 mV at g1, because M1 runs in velocity saturation, and the fitted cubic gave the model a low-gain IIP3 of +11.5 dBm at tt. A two-tone run of the transistors (``signoff sim benches/crossings.toml two_tone --corner tt``) gave +3.7 dBm, since the distortion comes from the output swing, which a linear rout cannot hold. The cubic is now fitted from the output voltage with the tuned load and L-match on out, so the output swing is lumped into gm3. The model then gives +3.3 dBm at tt.

Output short in the cubic transient
-----------------------------------

The first cubic fixture held out at AC ground through a 1 F capacitor and fed it through a 1 H choke. The transient stopped at 50 fs with a time step too small. The short-circuit fixture of the AC fit now holds out at vdd with a plain voltage source, whose current carries the signal, and the cubic fixture drives the tuned load instead (see above).

Mode of the model set per instance
----------------------------------

OpenVAF makes every parameter a model parameter unless it is marked otherwise, and ngspice refused ``mode=1`` on an instance line. The mode is declared as an instance parameter, so one model card serves both gain modes.

Wide g1 strap beside the d1 and src buses
-----------------------------------------

The first repair of the g1 path widened the gate strap to 1.9 um on Metal2 and Metal3 over M1's active and stood the landing of Lg over the d1 bus. The capacitance into g1 rose from 490 to 590 fF in high gain at tt, and the core's row c_g1_hg (at most 570 fF) failed (core_input bench of the core's configuration). Magic's extraction gave 36.5 fF from g1 to d1 and 51.2 fF from g1 to src, against 7.5 and 15.4 fF before, almost all of it beside the d1 and src buses, 0.3 um away. The strap went back to the gate zone between the active and the src bus, the landings moved below the input pair, and the landing of Lg now comes down on Metal4 over the src bus.

Metal3 and Metal4 over the gate strap
-------------------------------------

With the strap in the gate zone, doubling it on Metal3 and Metal4 (stitched with cut arrays) added 12 fF at g1, mostly to src, for 0.3 ohm less resistance. The strap stays on Metal2 alone, 0.4 um wide, fed near its middle, and it is widened to 0.7 um under the feed for two rows of cuts, which give the path 2.1 ohm against its budget of 3 ohm (layout/paths.py).

Cex fed through the end of the strap
------------------------------------

With the landing of Lg at the middle, Cex still reached g1 through the far end of the gate strap and src through the far end of the src bus. In a copy of the merged netlist at tt, 2.06 ohm in series with M1 and Cex together cost 0.14 dB of noise figure, while the same resistor in front of M1 alone cost 0.05 dB, and 1.5 ohm in front of the bottom plate of Cex cost another 0.04 dB (sparams and noise at tt on hand-edited copies of the merged netlist). Cex carries a share of the input current like the gate, so each of its plates now has its own TopMetal1 bar from its landing, about 0.15 ohm each.

Slips while drawing the landings
--------------------------------

Three slips were caught by the kit's decks and LVS (``signoff run signoff/peggain_core.toml --only drc,lvs``) before any simulation. A second Via2 array over the src bus landed on the far bus's own array (V2.a, V2.b and M3.c1 errors). The g1 and src labels were both placed at the middle of the stack, on one landing, and left the other port open. The first Metal4 riser of g1 ran over the src bus where a Metal4 strip of src lay, and shorted g1 to src.

The landings moved the input resonance
--------------------------------------

The repaired paths added 23 fF at g1 in high gain at tt (from 490 to 518 fF, core_input bench), about 17 fF of it to src. High-gain S11 at ss_hot fell from -9.2 to -8.4 dB and high-gain S21 at ss_hot from 13.1 to 12.8 dB, while low-gain S11 at ff_cold improved (sparams, extracted core, Lg of 9.1 nH). The input was re-centred once with the gate coil outside the core. Lg of 8.8 nH left the worst high-gain S11 at -9.07 dB at ss_hot, and 8.7 nH balances the two modes: -9.31 dB in high gain at ss_hot, -9.43 dB in low gain at ff_cold and -9.31 dB in low gain at the sf, 1.32 V, -40 C crossing with bcs passives.

Blocker figures at the compression bench's time step
----------------------------------------------------

The first blocker runs used the 8 ps step of the p1db bench. At tt the wanted gain then read 0.07 dB low without a blocker, and the 1 dB point at 3.5 GHz came out at -6.95 dBm against -7.40 dBm at 2 ps, since the 3.5 GHz blocker and its products have few points a period at 8 ps. The blocker bench holds 2 ps, within about 0.015 dB of a converged step, and 6 or 26 ns of settling ahead of each record changed neither figure by more than 0.003 dB. The p1db bench keeps its 8 ps step. Its error at that step was not measured, and its row has about 13 dB of margin.

Inner nets of the extracted core
--------------------------------

The first stress deck probed the switch nets as v(xdut.xcore.xcascode.nsw), and ngspice stopped with "no such vector" on the extracted core. signoff maps a schematic name of an inner net to its extracted name (xcascode_nsw) only where the deck itself instantiates peggain_core. The stress deck therefore builds the top from the core, the input coils and the output network, as peggain.sp does, and probes v(xcore.xcascode.nsw).

Reference bench fed from its own supply parameter
-------------------------------------------------

The reference bench first set its supply with a parameter of its own at 1.08 V, and ``signoff sim`` refused it, because a deck of the sign-off must take its supply from {vdd}. It now uses {vdd} and runs with ``--at vdd=1.08``.

Mid segment of 72 um
--------------------

The plan's mid segment of 72 of the 200 um gave a high-to-mid step of 6.11 dB at ff_cold against the 6 dB top of its row, with 3.49 dB at ss_cold (mid_gain runs on the schematic at ss_cold and ff_cold). The two ends of the row leave little room, because the step grows with the switch's conductance and the cascode's source impedance together. 64 um gave 3.17 and 5.65 dB and 68 um gave 3.33 and 5.89 dB. The segment is 66 um (33 fingers), which puts the two corners about 0.25 dB inside the row at each end.

A mode pin moved with alter kept its old level
----------------------------------------------

The first mid-gain probe set mg with ``alter vmid dc={vdd}`` and read a high-to-mid step of 0 dB at every corner. Braces are not evaluated in an ``alter`` of the control language, so mg stayed low without an error. The mid-gain, settle_mid and logic_levels benches set their pins through parameters, with ``alterparam`` and ``reset``.

Wake through rb alone
---------------------

With vb held at vss in standby, g1 recharges through rb (31 kohm) into Cin, Cgs1 and Cex after en rises. The output came within 0.5 dB in 463 ns at tt and 524 ns at fs_hot (standby bench on the schematic), inside the 1 us row but not the 300 ns aim. A PMOS now bypasses rb while a window after en rises is open, so that the reference charges cvb and the gate together, and it is off in operation, where it adds no noise. The window comes from enb through an RC delay into an inverter. The first window (52 kohm, 2.4 pF and a 4 um bypass) left the wake at 245 ns at ff_cold, because the window closed after about 70 ns with g1 still 120 mV short of vb. 78 kohm and an 8 um bypass gave 95 to 160 ns over the five corners. The delay now takes 156 kohm into 1.2 pF (next notes), and the wake is 86 to 147 ns.

The bypass gate at vdd in standby
---------------------------------

The first bypass was held off in standby, its gate at vdd. At the standby rated input of +5 dBm, g1 still rings 0.9 to 1.1 V below vss through Lg, and the bypass's VGD reached 2.10 V at tt and 2.28 V at ss_hot (stress bench on the schematic). Its gate now comes from an inverter of the delayed enb, so the bypass is on in standby, where vb and g1 both sit at vss and it carries no DC. The largest standby voltage fell to 1.41 V at tt and 1.51 V at ff_cold, set by M2's VDS.

Delay capacitor as a MOS gate
-----------------------------

An NMOS gate of 200 um² in place of the delay MIM gave the same wake (113 ns at tt, 131 ns at ss_cold on the schematic) in a sixth of the area, but raised the standby current at tt from 7 to 84 nA by gate leakage. A device whose drain, source and bulk all sit on vss is the kind of shorted device that the LVS setup drops, so its size would not have been compared. The delay uses a MIM of 800 um² (1.2 pF) and two straight rppd of 78 kohm in series, which keep the time constant of the 1600 um² MIM with one resistor.

Standby current not settled at a few nA
---------------------------------------

The standby post script first required the last two 0.5 us windows of the supply current to agree within 10% or 1 nA, and at ss_cold the current still moved from 4.3 to 1.7 nA (standby bench on the schematic). The floor is now 10 nA, a hundredth of the typical row, so a current still decaying near the limit fails while nA-level drift does not.

A sweep read as two parameters
------------------------------

``signoff sim ... --at wiring_l=1n,wiring_r=0.2`` sweeps wiring_l over two values, the second being the text "wiring_r=0.2", and adds a meaningless case. The residue target used that form, and its filter for the sparams line could never match. Each parameter now takes its own ``--at``.

Width of the standby shunt
--------------------------

With M1 off, the input loop through Lg and M1's gate stays near series resonance, and the shunt at gate_feed sets how far g1 rings at +5 dBm. M1's peak VGS came out at 1.36 V at tt and 1.51 V at ss_cold with 40 um, 1.09 and 1.28 V with 60 um, 0.89 and 1.10 V with 80 um, and 0.74 V at tt with 100 um (standby stress probe on the schematic). The 100 um shunt cost 0.4 dB of high-gain S11 at tt through its off capacitance at gate_feed. The shunt is 80 um. Its leakage in operation draws from g1 through rb and cost 0.1 dB of high-gain S21 at fs_hot, the hottest fast-NMOS corner.

Continuation lines in a control block
-------------------------------------

A ``wrdata`` command of the stress bench, split with a ``+`` continuation line inside ``.control``, broke, because ngspice joins continuation lines only in the netlist. The command is written on one line.

The shunt's vss bus over the Cin plate
--------------------------------------

The full via stack first drawn on the shunt's source bus would have reached the Metal5 bottom plate of Cin, which is gate_feed, and shorted vss to the input. The vss plate of the shunt and its cuts now stop 0.6 um from the Cin plate (rule M5.f).

Model fitted without the shunt's leakage
----------------------------------------

After the standby devices were drawn, the model's S21 error grew from 0.018 to 0.117 dB in high gain and from 0.13 to 0.31 dB in low gain, both at fs_hot (whole sign-off run, extracted core). The fit fixtures left gate_feed open, while in the circuit the off shunt leaks from g1 through Lg, which lowers the gate bias most at the hot fast-NMOS corner. Adding the shunt's capacitance to the model's surroundings made it worse (0.148 dB), which ruled that out. The fixtures now tie gate_feed to g1 through an ideal choke, so the shunt's leakage sets the bias as in the circuit, and the error at fs_hot is 0.011 dB in high gain and 0.094 dB in low gain (model bench at fs_hot on the extracted core).

Two fault builds at once
------------------------

With a second fault that redraws the core (mid_gate_from_rest beside mirror_units_two_fingers), the first fresh-clone CI run failed: signoff built both faults at once, and one layout script stopped with FileNotFoundError on rfnmos_code_pre.py in the temp folder. The PDK's PCell library writes and deletes that one fixed file while it loads, so two loads at once break each other. The layout script now takes an exclusive lock on a file in the temp folder around the import. With the lock, a faults run built both faults and caught each.

The path measure counted an off device
--------------------------------------

Once the rb bypass was drawn with its drain on g1, layout/paths.py read the g1 path at 2.57 ohm against 2.11 ohm before, within its 3 ohm budget. The measure took every contact of the net as a load along the strap, and the bypass's drain contacts sit at the far end, although the bypass is off in operation and carries no signal. Each strap now names the contacts that carry M1's signal (the gate contacts on g1, the active contacts on src), and g1 reads 2.11 ohm again. A test puts an off device's drain contact on a g1 strap and checks that the figure does not move.

The typical run took a small current for a unit slip
-----------------------------------------------------

``make typical`` in a fresh clone ended with exit 2 after every bench had run. At tt alone the standby current of 0.007 uA lay so far under its 10 uA row that signoff took it for a unit slip and marked the row not measured, while the whole run passed because its worst corner read 0.28 uA. The standby bench now declares its two standby currents as printed, and ``.ci/run`` runs ``make typical`` before ``make test``, in the order the README gives.

The zd1 bench left behind by the gain states
--------------------------------------------

The zd1 bench still instantiated the cascode switch and the divider with the ports they had before mid gain and standby were added, so it had failed since the states landed, and no row depends on it. It now wires both switch segments and the divider's enable as the blocks have them.

Mode pins at the logic levels
-----------------------------

With en at 0.3 vdd, hg at 0.7 vdd and mg at 0.3 vdd, standby drew 2.47 uA at tt, against 0.007 uA with the pins at the rails (standby bench on the extracted core), and 51 uA at ff, 1.32 V, 125 C. Each pin drove a plain inverter, and a pin at 0.3 or 0.7 vdd holds one of its devices near threshold, so the inverter conducts between the rails. A long, narrow input device does not help the NMOS at tt, because the halo implant gives the long channel the lower threshold: at 0.3 vdd a 0.15 by 8 um NMOS passes 113 nA against 75 nA in a 0.15 by 0.13 um one (single-device operating point at tt). Each pin now drives three minimum devices in series on either side, then a small buffer, and the standby current with the pins at the logic levels is 0.24 uA at tt and 4.2 uA at ff, 1.32 V, 125 C (standby bench, extracted core).

Ratings at a crossing
---------------------

At the sf, 1.32 V, -40 C crossing with bcs passives, M2's VDS reached 1.623 V at the high-gain rating of -10 dBm, while the worst of the five corners was 1.543 V at ff_cold (stress bench on the extracted core). That crossing binds every gain state. High gain gives 1.561 V at -11 dBm, mid gain 1.566 V at -4 dBm and 1.608 V at -3 dBm, and low gain 1.536 V at -2 dBm and 1.628 V on M1's VGB at -1 dBm (``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --at pin_mg_dbm=...``). The ratings are -11, -4 and -2 dBm.

Csupply as a MOS capacitor
--------------------------

As four MIM units, Csupply would have brought the IP to about 72,000 um², over its area goal. A thin NMOS in inversion would sit at vdd in standby, and at the kit's gate current of 4.9 nA/um² it would draw about 11 uA at ff, 1.32 V, 125 C (a figure of the review, not simulated here), so Csupply is a PMOS in inversion with its gate on vss, in 1 um fingers that put 0.72 ohm of channel in series at ss_hot (channel sheet resistance from benches/mos_capacitor.sp). Its gate current raised the standby current at the rails from 0.007 to 0.20 uA at tt and to 2.3 uA at ff, 1.32 V, 125 C (standby bench, extracted core). The extracted device carries its drawn junction areas with pre_layout=0 in place of the kit's pre-layout estimate, and gives 27.9 to 30.1 pF into vload against 28.5 to 30.7 pF on the schematic (load_rail bench). signoff's LVS compares the capacitor: with its fingers halved in the layout alone, the tuned load fails LVS on the width of xcsupply, so the row on vload's capacitance guards the netlist and layout together.

A planted fault that leaned on the core's own copies
----------------------------------------------------

Once layout/peggain_core.py drew with the shared primitives of layout/drawing.py, in place of its own copies of them, the build of fault g1_stack_one_cut stopped with NameError on CUTS, and signoff's faults check reported the fault as not caught (``signoff run signoff/peggain_drawn.toml``). The patch draws its single cuts from the kit's cut table, which the core's script no longer imports. The patch now adds the import itself, and the path measure catches the fault again at 31.65 ohm against 3.0 ohm.

Drain noise at out alone needed a negative input noise
------------------------------------------------------

The first noise fit of the second model placed M1's drain noise at out, scaled by the share, beside an input noise current, and solved the two densities from the core's output noise with a matched and with an open source at g1. At tt the input density came out at -4.6e-24 A²/Hz in high gain. With the matched source the drain noise of the transistors flows through Ls and drives the input loop, whose gm feedback removes about three quarters of its power at out, while with the open source the gate follows src and none is removed. A noise source at out sees no such loop. The drain noise now also appears in series with cgs as ls times its derivative, with ls = rgs cgs / gm1, the degeneration that makes rgs, and both densities come out positive (4.56e-22 and 2.76e-24 A²/Hz at tt, model bench run outside CI).

Switch noise counted as drain noise
-----------------------------------

With one drain density fitted in each state, the model's noise figure at tt was 0.53 dB under the transistors' in low gain and 0.24 dB under in mid gain. In those states most of the noise at out comes from the switch and its feed, which do not pass through Ls, and the fitted drain density carried it through the input loop as well. M1's drain density is now fitted in high gain only, and mid and low gain each fit an output noise current at out, which bypasses the loop, with their input noise current. The errors fell to 0.04 and 0.07 dB.

Compression fitted with the gate held by a voltage source
---------------------------------------------------------

The limit was first fitted from the loaded output with g1 driven by an ideal voltage source. In the whole circuit the model then reached 1 dB of compression 1.4 dB of input power below the transistors in low gain at tt. As M1's gm falls, the real part gm1 Ls / Cgs of the input falls with it and the input loop draws more current, which a source of zero impedance hides. The core is now driven through the conjugate of its loaded input, as the input network drives it, and the P1dB errors at tt are 0.36, 0.28 and 0.37 dB in high, mid and low gain.

A 1 F DC block in a transient
-----------------------------

The compression fit at first showed a gain 1.6 dB higher at 72 mV of drive than at 9 mV in low gain, while the AC gain of the same fixture sat between the two. The 1 F block at g1 put a conductance of C/h, about 1e12 S, into the matrix at each time step, so small signals carried large numerical errors. The transient fixture blocks DC with 100 pF, whose 0.6 ohm at 2.5 GHz is small against the source, and the fundamental at 9 mV now agrees with the AC gain within 0.2%.

Many cores in one compression transient
---------------------------------------

With all three states at seven drives in one deck (21 cores), the operating point needed source stepping and the transient then stopped with a time step too small at the wake delay node. The compression fit now simulates one core and one state a run, and steps the drive with alter. At the largest drive of 400 mV in high gain the transient also stalled, about 10 dB past the 1 dB point, so the drives are set as multiples of each state's scale, up to 1.7 times the 1 dB point at tt.

Cin driven through a DC block at its open plate
-----------------------------------------------

The first run of the feed fixture drove the kit's Cin alone through a 1 F block, which left the node between the two with no DC path. The operating point failed, ngspice went on with the AC analysis from a wrong one, and every admittance of the deck came out with M1 off. Cin is now driven directly, gate_feed reaches g1 through an ideal choke, and the model bench treats a failed source stepping as an error of the run.

Model input without gate_feed
-----------------------------

The model stood for the core from g1 on, and its deck placed the kit's Cin from rfin straight onto the gate coil. The model's S11 then differed from the transistors' by 3 dB in high gain and 15 dB in low gain at tt. The core holds about 100 fF at gate_feed beside Cin, from the off standby shunt and its wiring, which moves the input resonance. The model now has a terminal feed for gate_feed, with a capacitance fitted from the admittance there less that of the kit's Cin alone, and its S11 lies within 0.4 dB of the transistors' in high and low gain at tt.

Toggle records that end on arrival
----------------------------------

The settle and settle_mid benches place the core, the coils and the output network themselves, as the stress bench does, because signoff maps a probe of an inner net onto the extracted core only where the deck instantiates the core. The mode pin moves at 10 ns. The toggle record ends 305 ns after that, or 405 ns for the toggle to high gain, and the reference run in the destination state lasts 40 ns. The 5 ns beyond 300 cover the half-swing crossing, which lies 0.5 ns after the start of the edge. Both runs write the slow nodes beside the envelope (settle_nodes.txt and settle_final_nodes.txt), and the post scripts print a settling time only for a record that shows arrival:

========================================================  ==============================================================
Condition                                                 Rule
========================================================  ==============================================================
length of the record after the pin's half-swing crossing  at least 300 ns
envelope from the settling time to the end of the record  within 0.5 dB of the final envelope of the reference run
vsw, nsw, vcas, vb (the iref node) and vload at the end   within 2 mV of the same node at the end of the reference run
========================================================  ==============================================================

A node's level is its mean over the last 50 carrier cycles (20 ns) of a record, so the carrier ripple on nsw and vsw does not enter it. A record that fails a condition raises its MeasureError, so the row has no figure and fails. The probes are ``v(xcore.xcascode.vsw)``, ``v(xcore.xcascode.nsw)``, ``v(xcore.vcas)``, ``v(iref)`` and ``v(xoutput.vload)``, and the run logs of every corner show them resolved on the extracted core as ``xcore.xcascode_vsw``, ``xcore.xcascode_nsw``, ``xcore.vcas``, ``iref`` and ``xoutput.vload``.

The lengths were chosen on runs of both benches at ss_cold with the edge at 20 ns, a record to 420 ns and a reference run of 150 ns (``signoff sim`` with ``--at toggle_at=20n --at record_stop=420n --at final_stop=150n``, extracted core). Read at 40 ns, which averages the nodes and the envelope from 20 to 40 ns, each reference run lay within 0.045 mV and 0.0002 dB of its own values at 150 ns, so 40 ns of reference run is enough. Over the ten cycles before 9.5 ns, each record's envelope lay within 0.0003 dB and its nodes within 0.07 mV of the reference run in its start state, so the state before the edge has settled by 10 ns. The toggle to high gain is the slow one. The whole switch turns off and nsw returns through rhold alone, and 300 ns after the edge nsw was still 1.65 mV from the reference run at ss_cold. A copy of the bench with the carrier off and 1 ns steps put nsw 1.58 to 1.80 mV off at that time over the five corners, highest at ff_cold. That record therefore runs 400 ns past the edge.

Each settling time at its binding corner, with the bench before the change (edge at 100 ns, 1.05 us of record and a 150 ns reference run) and after it, from ``signoff sim signoff/peggain.toml BENCH --corner CORNER --samples 0`` on the extracted core:

===========  ========  ==========  =========  ========================
Row          Corner    Before, ns  After, ns  Largest node offset, mV
===========  ========  ==========  =========  ========================
to_lg        ss_cold   5.9841      5.9830     vcas +0.004
to_hg        ss_hot    2.8673      2.8671     nsw +1.218
hg_to_mid    ss_cold   3.3136      3.3133     nsw +0.008
mid_to_hg    ss_cold   2.2623      2.2623     nsw +0.533
mid_to_lg    ss_cold   5.8631      5.8624     nsw +0.019
lg_to_mid    ss_cold   2.4012      2.4010     nsw +0.061
===========  ========  ==========  =========  ========================

Over the five corners the toggle to high gain ends with nsw 1.22 to 1.33 mV from the reference run (1.33 mV at tt and ff_cold), the toggle from mid to high gain with nsw 0.53 to 0.68 mV, and every other toggle with every node within 0.09 mV.

Wake record kept at 1.1 us
--------------------------

The wake record could not be ended on arrival. 50 ns after en rises, nsw lies 640 mV below its awake level at ss_cold and returns through rhold into Ccouple, while wake_delay discharges through its 156 kohm into 1.2 pF. A copy of the wake with the carrier off and 1 ns steps brought each slow node within 2 mV of the awake state at these times after the edge:

========  =========  =========  ================  ==================================
Corner    nsw, ns    vsw, ns    wake_delay, ns    latest of vcas, vb and vload, ns
========  =========  =========  ================  ==================================
tt        1507       839        1215              131
ss_hot    1712       902        1474              160
ss_cold   2086       1308       1429              156
ff_cold   1229       692        992               108
fs_hot    1706       911        1473              160
========  =========  =========  ================  ==================================

A wake record that shows arrival would run about 2.1 us after the edge at ss_cold. At the 0.235 CPU-s per ns of the present record there, that is about 500 CPU-s, over the limit of 5 minutes for one run. The wake record therefore keeps its 1.1 us after the edge, with no arrival check, as before. Only its lead-in was shortened from 100 to 20 ns and its reference run from 150 to 60 ns. Before the edge the standby envelope at 19 ns equals that at 99 ns within 0.002 uV (52.197 uV at ss_cold), and the shorter reference run moves the final envelope by 0.0002 dB. From 200 ns after the edge to the end, the envelope stays within 0.008 dB of the reference run, so the recovery of nsw hardly moves the gain. The supply-current records, the run with the reference left on and the six idle runs are unchanged. They take about 10 s of the bench, and their figures are unchanged to every printed digit.

==========================  ========  ===========  ===========
Figure                      Corner    Before       After
==========================  ========  ===========  ===========
wake_ns                     ss_cold   149.788      149.787
idd_standby_ua              ff_cold   0.55109      0.55109
idd_standby_logic_ua        ff_cold   0.7845       0.7845
==========================  ========  ===========  ===========

CPU time
--------

Each run below was timed from its run folder in a ``signoff sim`` of one bench at one corner with ``-j 1``, and each total is the user and system time of that command under ``/usr/bin/time``, posts included. Two such commands ran side by side on the 8-core machine, which other jobs shared.

========  ============  =============================  ==================  =================
Corner    settle runs   settle_mid runs                Six toggles, CPU-s  standby run, s
          (to_lg,       (hg_to_mid, mid_to_hg,                             (CPU-s)
          to_hg), s     mid_to_lg, lg_to_mid), s
========  ============  =============================  ==================  =================
tt        47, 66        52, 50, 54, 54                 339                 188 (194)
ss_hot    72, 75        59, 55, 57, 57                 389                 213 (219)
ss_cold   60, 70        65, 70, 67, 65                 413                 286 (291)
ff_cold   72, 106       58, 64, 68, 81                 464                 198 (206)
fs_hot    49, 76        50, 46, 50, 66                 350                 217 (224)
========  ============  =============================  ==================  =================

Before the change, the same commands at ``-j 2`` took 939 CPU-s for settle_mid and 411 CPU-s for settle at ss_cold (1350 CPU-s for the six toggles), 465 CPU-s for settle at ss_hot, and 315 and 222 CPU-s for standby at ss_cold and ff_cold. The six toggles now take 339 to 464 CPU-s a corner, and the slowest corner is ff_cold, where the toggle to high gain is the longest run at 106 s. The standby bench still takes 194 to 291 CPU-s, since its wake record alone takes about 260 s at ss_cold.

Toggle records over their CPU time at ff_cold
---------------------------------------------

The first cut put the edge at 20 ns and ran the reference run for 50 ns. The six toggles then took 481 CPU-s at ff_cold, against 407 at tt, 430 at ss_hot, 410 at ss_cold and 369 at fs_hot (the same commands as above). The lead-in went to 10 ns and the reference run to 40 ns, which the measurements above cover, and ff_cold came to 464 CPU-s. ss_cold took 410 and 413 CPU-s in the two cuts, although the second simulates 120 ns less, so a difference of a few percent lies within the spread that the shared machine gives.

Stress states as runs of their own
----------------------------------

The stress bench ran its four states (high, mid and low gain and standby) in series in one ngspice at each corner, 208 ns each at a fixed 2 ps step, which cost about 580 CPU-seconds a corner in CI. Each stress row now sets the deck parameter stress_state with its ``at`` (1 high gain, 2 mid gain, 3 low gain, 4 standby), so signoff runs the four states as separate runs, side by side. The deck writes the state and its rated input to stress_pin.txt and the record to stress_STATE.txt (stress_hg.txt for high gain), and the post script prints the figures of that state alone. A code outside 1 to 4 makes the deck print an error and run no analysis, and the post script fails on an unknown code, on two lines of state, and on a record of another state in the run folder. Each state started from its own operating point after ``reset`` before, so the split alone moves no figure.

Truncation-error steps damped the tanks
---------------------------------------

With the fixed step lifted (``tran 100p 208n 199.6n``), ngspice took steps of 6.9 ps (median) and up to 16 ps on truncation error, and a high-gain run at ff_cold cost about a quarter of the 2 ps run. M2's VDS then read 1.4658 V against 1.4795 V at 2 ps, and 1.4657 and 1.4690 V with the step held to 20 and 10 ps (stress bench, extracted core, ``signoff sim signoff/peggain.toml stress --corner ff_cold --at stress_state=1``). The sampling was not the cause, since the records held over 50 points a period. The fundamentals of out, d1 and g1 all read 1.2% low (1.0424 V at out against 1.0548 V), which is the numerical damping of Gear's method at about 57 steps a period, acting on the output tank and the input loop. The tran command takes one maximum step for the whole run, so the record cannot be given a finer one. A 20 GHz tone on a capacitor of its own (vpace, cpace), switched on at 190 ns, now holds the step near 1.8 ps over the last 18 ns, and truncation error sets the step over the first 190 ns. A 6 GHz tone gave 1.4745 V, a 10 GHz tone 1.4774 V and the 20 GHz tone 1.4795 V, and starting it at 180 ns in place of 190 ns moved the figure by 0.08 mV (ngspice with KLU on the high-gain deck that signoff wrote for ff_cold).

The deck also selects KLU, which ran a state of the extracted core in 36 s against 70 s with the default Sparse solver (one high-gain run at ff_cold, ngspice on the deck that signoff wrote, 10 ps maximum step).

The post script refines each peak between the solver's steps. Every local maximum of the magnitude of a terminal-voltage difference is lifted to the vertex of the parabola through it and its two neighbours. On the 2 ps records of the bench before the change it moved no figure by more than 0.01 mV. Its tests use a sine whose crests fall halfway between samples 16 to a period (the samples read 1.7% low) and require the known amplitude within 0.1%.

.. list-table::
   :header-rows: 1

   * - Row
     - Binding corner
     - Fixed 2 ps, one run (V)
     - Own run, paced step (V)
     - Device
   * - stress_hg
     - ff_cold
     - 1.4795
     - 1.4795
     - M2 VDS
   * - stress_mg
     - ff_cold
     - 1.4521
     - 1.4518
     - Msw_mid VGS
   * - stress_lg
     - ss_cold
     - 1.5329
     - 1.5330
     - M1 VGB
   * - stress_standby
     - ff_cold
     - 1.4941
     - 1.4941
     - M2 VDS

Both columns come from the extracted core with ``signoff sim signoff/peggain.toml stress --corner ff_cold,ss_cold --samples 0 -j 2``, the first on the bench before the change. The two corners took 1421 CPU-seconds before and 510 CPU-seconds after, on a shared machine.

Blocker levels found by a search
--------------------------------

The blocker bench ran a fixed list of 11 levels at each of 1.9 and 3.5 GHz, each a 10.4 ns record at a fixed 2 ps step, about 229 CPU-seconds a corner in CI. The deck now searches for the 1 dB crossing in its control block. After the reference run without a blocker it runs -40 dBm, whose gain must equal the reference run's (the settling check), then a first guess (-15 dBm at 1.9 GHz, -7 dBm at 3.5 GHz, inside the spread of the corners and crossings). Each next level is the whole dBm under the crossing that the levels around it predict, found by interpolating the drop in dB on a log scale between the highest level under 1 dB and the lowest one over it. Where only one side is known, the drop is taken to rise as the blocker power to the 1.4, the middle of the slopes near 1 dB at fs_hot and ff_cold (1.1 to 2.0). The search ends when two levels 1 dB apart bracket the crossing, and the deck prints an error if eight levels have not done so. The wanted tone is measured in the deck by trapezoids over the record's last 10 ns, only to steer the search. The records are written in rising level at the end, from the plots that ngspice keeps, so the post script reads them as before and interpolates between the same two whole dBm as the fixed list did wherever that list had 1 dB steps.

The step stays at 2 ps. The fixed list had 1 dB steps from -19 to -13 dBm at 1.9 GHz and from -9 to -3 dBm at 3.5 GHz, and every corner and crossing of the last runs lies inside them, so the figures agree with it to the rounding of the solver.

.. list-table::
   :header-rows: 1

   * - Row
     - Binding corner
     - Fixed list (dBm)
     - Search (dBm)
     - Levels run by the search
   * - blocker_1g9
     - fs_hot
     - -15.917
     - -15.917
     - -40, -15, -16
   * - blocker_3g5
     - ff_cold
     - -8.4765
     - -8.4764
     - -40, -7, -9, -8

Both columns come from the extracted core with ``signoff sim signoff/peggain.toml blocker --corner fs_hot,ff_cold --samples 0 -j 2``, the first on the bench before the change. The run at fs_hot took 58 CPU-seconds (7 transients) and the one at ff_cold 72 CPU-seconds (8 transients), against about 241 each before on the same machine. KLU gains about 15% here, less than in the stress bench.

Comparisons in the control language
-----------------------------------

The first search, tried on a cubic amplifier (tests/cases/blocker_cubic.sp), read a drop of 0.33 dB at -40 dBm and stepped up to +20 dBm at 3.5 GHz. ``let inside = time > settle_time`` had written the vector to a file named settle_time, because ``>`` and ``<`` redirect output and input in ngspice's control language, so the window of the in-deck measure held garbage. Every comparison in the blocker deck now uses the word operators (gt, lt, ge, le, eq, ne), and a test runs the deck's own control block on the cubic amplifier and checks the levels and the crossing.

A rated input that --at could not reach
---------------------------------------

The first run of the stress bench with a raised input (``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --at pin_hg_dbm=-10``) stopped with "the deck of bench stress never uses {pin_hg_dbm}". signoff looks for a parameter that a row or ``--at`` sets only in braces, in the first word after an equals sign and on element lines, and the spaces of the expression that picks the state's input left the four rated inputs outside all three. The bench before the change passed the check through its .csparam lines, which the split removed. The expression is now written without spaces.

CPU time at the five corners
----------------------------

Stress and blocker were run together at the five corners (``signoff sim signoff/peggain.toml stress blocker --samples 0 -j 2``, extracted core) on a machine shared with other jobs, where the bench before the change had taken about 710 CPU-seconds of stress a corner against 580 in the last CI run. Each figure is the user and system time of one ngspice run, read from the process while it ran. The whole command took 1539 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stress hg / mg / lg / standby (s)
     - Stress total (s)
     - Blocker (s)
     - Blocker levels at 1.9 / 3.5 GHz (dBm)
   * - tt
     - 51 / 70 / 86 / 48
     - 255
     - 49
     - -40, -15, -14 / -40, -8, -7
   * - ss_hot
     - 42 / 66 / 74 / 62
     - 244
     - 46
     - -40, -16, -15 / -40, -7, -6
   * - ss_cold
     - 47 / 75 / 86 / 46
     - 255
     - 53
     - -40, -16, -15 / -40, -7, -6
   * - ff_cold
     - 51 / 74 / 75 / 52
     - 252
     - 66
     - -40, -15, -14 / -40, -9, -8, -7
   * - fs_hot
     - 44 / 69 / 66 / 52
     - 231
     - 49
     - -40, -16, -15 / -40, -7, -6

Every corner keeps stress within 300 and blocker within 120 CPU-seconds, and the longest single run is 86 s (low gain at tt). The figures of every stress and blocker row agree with those of the bench before the change at the binding corners above.

Ratings over mismatch
---------------------

Three mismatch samples at the sf, 1.32 V, -40 C crossing with bcs passives had put the largest device voltage at 1.551 to 1.598 V in high gain at -11 dBm and 1.561 to 1.591 V in mid gain at -4 dBm (they are samples 1 to 3 of the run below), which left open whether every sample holds 1.6 V. ``make ratings`` runs the stress bench there with 20 samples in each state (``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --samples 20 --at stress_state=1``, and 2 for mid gain). signoff gives sample n the seed n for ``--seed 0``, so every run draws the same samples. With ``--at stress_state`` the four stress rows all run the one state, so the three rows of the other states report no value, and the target judges the samples by their own lines. The two states took 2803 CPU-seconds (42 runs).

All 20 samples hold 1.6 V in both states, each on M2's VDS: 1.527 to 1.598 V in high gain (mean 1.560 V, sigma 19 mV) and 1.550 to 1.591 V in mid gain (mean 1.565 V, sigma 11 mV), against 1.561 and 1.566 V without mismatch (extracted core, Crossings page). The ratings stay at -11 and -4 dBm, so no stress row moved and the corners were not run again. One dB higher the run without mismatch already exceeds 1.6 V, at 1.623 V at -10 dBm in high gain and 1.608 V at -3 dBm in mid gain (``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --samples 0 --at stress_state=1,2 --at pin_hg_dbm=-10 --at pin_mg_dbm=-3``). The high-gain margin is 2.4 mV at samples 2 and 18. 1.6 V lies 2.1 sigma above the high-gain mean, so if the spread is normal about 2% of parts exceed it at -11 dBm, which 20 samples cannot rule out. Mid gain keeps 9 mV, 3.2 sigma.

Model bench in two parts
------------------------

The model bench fits the behavioural model at each corner from runs of the extracted core, then compares model and transistors in the IP's coils and match. It is split in two command benches. The bench model_card runs the small-signal and noise fit alone and compares the committed card of the corner with it (rows model_card and model_card_small_signal). The bench model runs the whole fit, with the compression of each state, and holds every other model row, including model_card_parameters over every parameter of the card. Figures below come from the extracted core and tuned load in ``signoff sim signoff/peggain.toml model --corner CORNER --samples 0`` (or ``model_card``), and CPU times are user plus system seconds of that command.

CPU time of the model bench
---------------------------

Before the cuts the bench took 298 CPU-seconds at tt and 271 at ss_hot. Most of it was the P1dB comparison (186 s at tt), which ran three transistor cores and three models at each of 13 powers from -30 to 0 dBm, and the compression fit (72 s), which ran seven drives in each state. The powers above -6 dBm took 20 to 38 s each, although only low gain needs them. At ff_cold, the decks that hold several cores and run several analyses cost most, because every analysis solves the operating point again and each solution there takes failed gmin stepping and then source stepping.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (tanh model)
     - Model bench after
     - model_card bench
   * - tt
     - 298
     - 89
     - 11
   * - ss_hot
     - 271
     - 81
     - 10
   * - ss_cold
     - not measured
     - 85
     - 12
   * - ff_cold
     - not measured
     - 131
     - 25
   * - fs_hot
     - not measured
     - 79
     - 9

The figures after are those of the cubic model in the final benches, each corner run alone with ``-j 1`` while other simulations shared the machine. The longest run is the model bench at ff_cold, at 131 s.

Compression fit searched for its 1 dB point
-------------------------------------------

The compression fit needs only the smallest drive, as the reference gain, and the two drives around the 1 dB point, which are the points that the interpolation uses. Each state now runs one drive per ngspice run from the same grid (0.05, 0.4, 0.6, 0.8, 1.0, 1.3 and 1.7 times the state's drive scale), and steps down or up one drive at a time from its starting drive until the drop is bracketed. Over the five corners the 1 dB point lay between 0.8 and 1.3 times the scale in high gain, between 1.0 and 1.3 in mid gain and between 1.0 and 1.7 in low gain, so the search starts at 1.0 in high gain and at 1.3 in the other states, and takes three runs per state. The settling of 6 ns ahead of the 10 analysed cycles is unchanged. The fitted limits at ss_hot (tanh model) were unchanged to six digits except limit_hg, which moved from 9.300815 to 9.300840 mA, because the drive is now written by the fit and echoed by the deck. The fit took 67 s at ss_hot before and 33 s after.

Transistor P1dB searched from the model's
-----------------------------------------

The comparison now runs one state a run, with one transistor core and the model in the same transient at one power of the same 13-level grid. The search for the model's 1 dB point starts at the available power of the core's 1 dB point in the compression fit, and the transistors' search starts at the model's first level past 1 dB, so the two mostly share their levels. A level is run once for both. Each P1dB is interpolated between its own two bracketing levels against its own reference at -30 dBm, exactly as the whole sweep did, and the tests check that the search returns the whole sweep's figure for a gain that falls steadily and for one that first rises. The 6 ns of settling ahead of the 20 analysed cycles is unchanged. The proof at the binding corner, ss_hot, with the tanh model of the time:

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - Whole sweep
     - Search
   * - Transistor input P1dB, high / mid / low gain (dBm)
     - -11.766 / -9.678 / -6.696
     - -11.768 / -9.681 / -6.712
   * - Model input P1dB, high / mid / low gain (dBm)
     - -11.305 / -9.069 / -5.791
     - -11.313 / -9.083 / -5.822
   * - P1dB error, high / mid / low gain (dB)
     - 0.461 / 0.609 / 0.905
     - 0.456 / 0.598 / 0.889
   * - S21 error at 2.5 GHz, high / mid / low gain (dB)
     - 0.0275 / 0.0606 / 0.0978
     - 0.0275 / 0.0606 / 0.0978

Every P1dB lies within 0.032 dB of the whole sweep's, and the S21 figures are unchanged. At tt the model's low-gain P1dB moved by 0.056 dB (from -5.435 to -5.491 dBm) and every other P1dB by 0.030 dB or less. The P1dB comparison took 164 s at ss_hot before and 36 s after.

Model P1dB run without the transistors
--------------------------------------

The first version of the search ran the model alone over all 13 levels in a deck of its own, which costs 3 s, and ran the transistors only at their bracketing levels. The model's P1dB then moved by up to 0.10 dB (low gain at ss_hot, -5.791 to -5.888 dBm). In a deck with the transistors the time step follows their truncation error (median 4 ps after the settling), while the model alone runs at the 8 ps maximum. With the maximum step cut to 2, 1 and 0.5 ps the model's low-gain P1dB at ss_hot settles at -5.94 to -5.95 dBm, so the whole sweep's model figures carry about 0.15 dB of time-step error themselves. The model now shares each transient with the transistor core of its state, as it did in the whole sweep.

Fixtures one state a run
------------------------

At ff_cold the bench took 186 CPU-seconds after the two searches, the only corner over 150. block_ac.sp solved the operating point of ten cores in one deck (22 s), block_noise.sp ran six noise analyses over six cores (34 s), and compare.sp one AC and six noise analyses over six transistor cores (40 s). Every analysis solves the operating point of every core in its deck again, and at ff_cold each solution took failed gmin stepping and then source stepping. Skipping gmin stepping (``.option gminsteps=0``) cut compare.sp to 7 s with identical S-parameters, but at ss_cold source stepping alone then failed in block_ac.sp and block_noise.sp, so it was not taken.

The fixtures now run one state a run. block_feed.sp holds the feed fixture alone, block_ac.sp the two-port and the loaded input of one state, and block_noise.sp the matched and open cores of one state. The noise comparison moved from compare.sp to compare_noise.sp, with one transistor core and the model of one state, and compare.sp keeps the AC analysis of every circuit. At ff_cold the AC run of high gain with the feed fixture took 4.3 s, against 21 s for all three states. There block_feed.sp and block_ac.sp now take 9 s, block_noise.sp 10 s, compare.sp 7 s and compare_noise.sp 5 s, and the bench 131 s, of which 96 s are the transients of the two searches. The S-parameter and P1dB figures are unchanged, and the noise figures moved by less than 0.0001 dB. The fitted parameters moved by 0.1% or less, except the low-gain input noise density at ff_cold (see below), so the cards were written again.

Small-signal bench for the committed card
-----------------------------------------

A fault reruns its row's bench at every corner, so the planted fault cex_undersized (Cex drawn and netlisted at 12 by 12 um) reran the whole model bench five times. The bench model_card runs block_feed.sp, block_ac.sp, block_noise.sp and model_noise.sp, holds the committed card's gm3 in the card it fits (no AC or noise analysis sees them), and compares the committed card with it in compare_card.sp, an AC run of both cards in the coils and match at 2.5 GHz. It prints card_error_db (row model_card, 0.05 dB) and card_parameter_change_pct over the small-signal and noise parameters (row model_card_small_signal, 1%). With cex_undersized applied and the core re-extracted (``make -B extracted``), model_card read 0.68 dB at tt and 0.54 dB at ff_cold, and model_card_small_signal 15.8% and 81.5%, so the fault fails on the small bench. The bench costs 9 to 25 CPU-seconds per corner.

Cubic gm
--------

The current into out in each state is share·gm1·v - gm3·v³, where v is the voltage across cgs through the all-pass. Past the peak of the cubic, at \|v\| = sqrt(share·gm1 / (3·gm3)), the current is held at its peak value of 2/3·share·gm1·v_peak with the sign of v, so it never folds back under a large input. The derivative is zero on both sides of the peak. gm3 replaces limit in each state (gm3_hg, gm3_mg, gm3_lg, from (0:inf)).

gm3 is fitted from the same compression runs of the core as the limit was. For v = V cos, the fundamental of the cubic is (share·gm1 - 0.75·gm3·V²)·V, so the gate amplitude V1 at the 1 dB drop gives gm3 = share·gm1·(1 - 10^(-1/20)) / (0.75·V1²). V1 is the emf at the core's 1 dB point times the gate gain behind the matched source, and it lies at 0.66 of the peak, where the cubic holds exactly. The implied intercept is A_IIP3² = 4·share·gm1 / (3·gm3) at the gate, 9.64 dB above the 1 dB point.

.. list-table::
   :header-rows: 1

   * - Parameter (A/V³)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - gm3_hg
     - 0.2334
     - 0.1433
     - 0.2050
     - 0.3665
     - 0.1765
   * - gm3_mg
     - 0.06872
     - 0.05497
     - 0.08465
     - 0.07828
     - 0.05919
   * - gm3_lg
     - 0.01706
     - 0.01619
     - 0.02627
     - 0.02066
     - 0.01525

Both models put the 1 dB point of the fit fixture at the core's, but in the coils and match the cubic follows the transistors more closely. The P1dB errors fell at both corners where the two were run with the same bench:

.. list-table::
   :header-rows: 1

   * - P1dB error, high / mid / low gain (dB)
     - tanh, search
     - cubic
   * - tt
     - 0.359 / 0.255 / 0.343
     - 0.269 / 0.197 / 0.291
   * - ss_hot
     - 0.456 / 0.598 / 0.889
     - 0.375 / 0.532 / 0.855

The S21 and noise rows are unchanged, since neither sees gm3. The model's low-gain IIP3 at tt from two tones of -30 dBm in the coils and match (stretch row iip3_lg_model) is +4.15 dBm, against +3.58 dBm with the tanh and +3.70 dBm from the transistors (``signoff sim benches/crossings.toml two_tone --corner tt --samples 0``, which runs low gain only). The bench also prints the intercept that the cubic implies at the gate, referred to the available power behind the matched source (iip3_cubic_hg_dbm and so on). At tt it is -4.61, -1.39 and +2.66 dBm in high, mid and low gain. It lies 1.5 dB below the two-tone figure at rfin because the gate coil's loss sits between rfin and g1, and the model's low-gain P1dB at rfin lies 1.44 dB above the 1 dB point of the fit fixture for the same reason.

Committed cards after the rename
--------------------------------

With limit renamed gm3 the committed cards no longer read, and the bench stops at the committed card after its fit. The cards were written by ``python3 -m measure.model_cards`` from the fitted cards of a first run at each corner, and the benches were run again with them.

A near-zero noise density in the parameter row
----------------------------------------------

The low-gain input noise density at ff_cold is fitted at 2.7e-26 A²/Hz, against 1.1e-24 to 4.2e-24 A²/Hz in every other state and corner. A change of the path to the operating point, within the solver's tolerance, moved it by 1.4% twice (the gmin trial above, and again when block_ac.sp went to one state a run) while every other parameter moved by 0.1% or less. Each time model_card_parameters and model_card_small_signal failed at their 1% until the cards were written again. Any change of the fixtures' decks can do the same.

KLU for the carrier transients
------------------------------

The toggle records still took up to 464 CPU-seconds for the six toggles at ff_cold and the standby bench 291 CPU-seconds at ss_cold, whose wake record alone was close to the limit of 5 minutes for one run. The stress bench had shown KLU to solve the extracted core in about half the time of the default Sparse solver, so settle, settle_mid, standby and p1db now select it too (``.option klu`` in the deck). KLU is not used where a deck runs ``.noise``, which it breaks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Sparse
     - KLU
   * - to_lg / to_hg (ns)
     - ss_cold
     - 5.983 / 2.4704
     - 5.983 / 2.4704
   * - hg_to_mid / mid_to_hg / mid_to_lg / lg_to_mid (ns)
     - ff_cold
     - 2.5171 / 1.9118 / 3.5502 / 2.4137
     - 2.5171 / 1.9118 / 3.5499 / 2.4137
   * - wake (ns)
     - ss_cold
     - 149.79
     - 150.16
   * - standby current, rails / logic levels (uA)
     - ff_cold
     - 0.55109 / 0.7845
     - 0.55109 / 0.7845
   * - low-gain input P1dB (dBm)
     - ss_cold
     - -6.8037
     - -6.8037
   * - settle and standby (CPU-s)
     - ss_cold
     - 449
     - 245
   * - settle_mid, standby and p1db (CPU-s)
     - ff_cold
     - 582
     - 376
   * - p1db (CPU-s)
     - ss_cold
     - 75
     - 48

Both columns come from ``signoff sim signoff/peggain.toml BENCH --corner CORNER --samples 0`` on the extracted core, the Sparse column on the benches before the change, two commands side by side. The wake moved by 0.37 ns, within the 1 ns that a cut may move a settling time, and every other figure by at most 0.0003 ns or the last printed digit. With KLU a wake record long enough to show arrival (about 2.1 us after the edge at ss_cold) would take about 250 CPU-seconds, still twice the standby bench's share, so the wake keeps its 1.1 us record.

CPU time of the whole run
-------------------------

After the cuts a fresh-clone run of ``.ci/run`` took 15 minutes 32 seconds on 8 cores and 5,297 CPU-seconds, against 55 minutes 47 seconds before (the last, after changes of the post scripts and the model bench that moved no figure, took 14 minutes 37 seconds and 4,981 CPU-seconds, and the same commit pinned to 2 cores 42 minutes 43 seconds and 4,809 CPU-seconds), and ``make typical`` run again in that clone took 781 CPU-seconds. The table gives the seconds of each bench at each corner in the whole circuit's spec check of that run, from the first and last file times of each run folder, added over the bench's runs. Each run is one ngspice thread, so these are close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - settle and settle_mid (six toggles)
     - 214
     - 216
     - 213
     - 213
     - 213
   * - standby
     - 123
     - 117
     - 122
     - 121
     - 123
   * - stress (four runs)
     - 232
     - 215
     - 240
     - 237
     - 215
   * - model and model_card
     - 78
     - 76
     - 77
     - 130
     - 73
   * - blocker
     - 46
     - 43
     - 44
     - 52
     - 44
   * - p1db
     - 42
     - 41
     - 46
     - 47
     - 42
   * - every bench
     - 768
     - 753
     - 765
     - 854
     - 734

The 20 mismatch samples of sparams and power took 117 seconds in all, and the four planted faults 39 seconds of the run's time. The standby bench stays near its share of 120 seconds only through KLU, since its wake record keeps 1.1 us (Wake record kept at 1.1 us).

CPU time on a slower machine
----------------------------

A fresh-clone run of ``.ci/run`` of commit 769e09c, which changed only documents since the run of 4c1389f, took 31 minutes 14 seconds on 8 cores and 10,728 CPU-seconds, over the aim of 30 minutes and the budget of 9,000 CPU-seconds, with rc 0 and SIGNOFF PASS. Cause: the machine. By the file times of its run folders every bench ran about twice as long as in the table above (standby 240 to 258 s a corner, blocker 85 to 105 s), and a run of commit 69b5669 on the same machine an hour earlier took 8,822 CPU-seconds. The budget was set on a machine about twice as fast, so it holds no margin for the slower machines of the workplace. Fix: none yet; ci_time is back in the pending list until the benches fit the budget on this machine.

Dummies read as MOS capacitors
------------------------------

The first version of the residue script took every MOS instance whose drain, source and bulk share one net for a capacitor, and stopped on the core's merged netlist with "no channel sheet resistance for sg13_lv_nmos". Those instances were the shorted dummy fingers beside M1, whose gate sits on vss with the rest. A capacitor is now an instance whose gate lies on another net than its drain, source and bulk, and the script takes the number of MOS capacitors that each netlist must hold (0 for the core, 1 for the tuned load), so a dummy read as a capacitor, or a capacitor missed, stops the run.
