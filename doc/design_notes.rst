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
