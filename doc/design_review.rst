Design review
=============

The plan of peggain was worked through by hand calculation against the requirements before any design work. Later, more sets of cases were worked through it: a second reading of the plan, a reading of the changed plan (the switch on its own rail vsw, the supply decap of the tuned load and the supply wiring in the benches) that started from the requirements and the changed plan alone, a reading of the first cut together with the drawing and model plan, a measured review of the drawn core and the model, and a measured review of the gain states together with the plan for the whole IP drawn. Each finding is listed with its failing case, its severity, the fix or the reason for none, and the run or test that covers it.

In the first three tables, unless a row says otherwise, figures come from the schematic (transistor netlists with junction areas and estimated wire loads) in ``signoff sim signoff/peggain.toml BENCH --corner CORNER --samples 0`` runs of the final first cut. A corner named alone is one of the five corners of the locked limits.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - R1
     - An input loop Q of 3 gives S11 of -7.0 dB at 2.3 GHz with perfect centring, and the Q-10 gate coil then adds 2.6 dB of noise figure at 125 C.
     - serious
     - Cex of 0.28 pF puts the input loop Q near 1.5 (Lg 9.3 nH, Ls 0.5 nH).
     - sparams: S11 at tt is -12.2 dB in high gain and -10.1 dB in low gain. The worst corners give -9.4 dB (ss_hot, high gain) and -8.0 dB (ff_cold, low gain). Rows s11_hg, s11_lg.
   * - R2
     - Low-gain mode lowers the Miller part of Cgd1 and moves the input resonance up, to -4.6 dB of low-gain S11 at 2.3 GHz at the sf crossing.
     - serious
     - Low input Q and Cex, with the resonance between the two modes. The input impedance at 2.5 GHz and tt is 54 + j3 ohm in high gain and 56 - j8 ohm in low gain. The model's input capacitance will be fitted in each mode.
     - sparams at the sf, 1.32 V, -40 C crossing (``make crossings``): low-gain S11 -9.8 dB, high-gain S11 -12.5 dB.
   * - R3
     - Taking the cascode source impedance as 1/gm2 undersizes Zd1, and the step reaches 12.2 to 15.9 dB at ff_cold.
     - serious
     - The switch is sized against Zd1 measured with the load attached. gm2 ro2 is 21, not 40, because a longer M2 gains little in this process and loads d1 (design notes). The step holds at every corner.
     - zd1 at tt: 25.6 - j2.6 ohm into d1 in high gain and 7.5 - j2.8 ohm in low gain. Step 9.3 dB at tt, 10.2 dB at ff_cold, 8.6 dB at fs_hot and 7.6 dB at ss_cold. High-gain S21 at least 15.5, 15.7 and 13.3 dB at tt, ff_cold and fs_hot. Rows gain_step, gain_hg.
   * - R4
     - The spread budget left out the supply term. The mirror moves 6 to 13% over supply, and the total reaches 2.9 to 3.6 dB against 3 dB.
     - serious
     - A replica of the cascode in the reference branch. M1 runs at 57 uA/um, where gm at constant current moves only 12% over temperature. vcas was raised to 0.95 vdd after the first run left M1 short of headroom at 1.08 V (design notes).
     - spread: 1.91 dB at tt, 2.27 dB at ss_hot, 1.88 dB at fs_hot. M1 current moves at most 2.9% over supply at any process and temperature (operating point runs at tt, ss and ff). Row gain_spread_hg.
   * - R5
     - The drawn core's configuration of kind analog has no locked limits file.
     - none
     - No change, since the lock check accepts a configuration of kind analog whose limits are its own.
     - signoff/peggain_core.toml (kind analog, corners tt, ss_hot and ff_cold) ends SIGNOFF PASS with the lock check passed.
   * - R6
     - An rb of 10 kohm adds 0.3 to 0.6 dB of noise figure.
     - minor
     - rb is 31 kohm (120 squares of rppd). The kit's rppd model was checked to make thermal noise in a ``.noise`` run.
     - noise: 1.67 dB at tt, 2.38 dB at ss_hot. Row nf_hg.
   * - R7
     - The output termination at 125 C adds to the noise figure, and a log sweep never lands on the band edges.
     - minor
     - Both port resistors are noiseless, and the post script adds the source noise at 290 K. The band sweep is linear in 10 MHz steps, and the wide sweep has 400 points a decade.
     - tests: a 6 dB pad at 125 C reads 7.1 dB, and a Touchstone case whose worst point is exactly 2.300 GHz is reported there.
   * - R8
     - The extracted settle run could take 11 to 19 minutes a corner.
     - minor
     - One toggle a run, the direction set by hg_start, so the two directions run side by side. The toggle is at 100 ns and the record ends 1.05 us after it.
     - The schematic settle run takes 27 s for both directions at one corner. On the extracted core see E5.
   * - R9
     - A coupling capacitor at a third of Ron needs about 28,000 um² of MIM.
     - minor
     - Ccouple and Creturn are 25.4 pF each, 5.1 ohm in series at 2.5 GHz, about half of the switch's Ron of 10 ohm.
     - zd1: the switch path is 10.2 - j5.1 ohm at tt.
   * - R10
     - With a tank loaded Q of 5, the 2.7 GHz edge loses 4 dB at ss_hot.
     - minor
     - The tank sees about 130 ohm against 66 ohm of Lload reactance, a loaded Q near 2, and is centred near 2.5 GHz at tt.
     - sparams: high-gain S21 at ss_hot is 12.8 dB at its worst band edge. Row gain_hg.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - S1
     - The steered current returns through vdd. With 1 nH of supply wiring, the switch impedance turns inductive and the step falls from 9 to about 4 dB, while every ideal-supply bench passes.
     - serious
     - Held, and worse than stated. With the switch on vdd, an 18 pF decap there and 1 nH of wiring, low-gain mode showed K = -0.42 at 1.09 GHz. The switch now returns through Creturn on its own rail vsw, fed from vdd through rfeed with no DC current. The tuned load has its own damped decap. Every signal bench feeds vdd through 1 nH and 0.2 ohm, the maximum given in the port table.
     - Rows gain_hg_supply_wiring, gain_step_supply_wiring and k_lg_supply_wiring run sparams at 0.1, 0.14, 0.2, 0.5 and 1 nH with 0.05 and 0.2 ohm, at every corner. At tt the step is 9.26 to 9.28 dB over that range.
   * - S2
     - A settle record that ends about 1 us after the toggle can supply its own final value, so a 500 ns gate time constant passes at about 840 ns.
     - serious
     - Held for the plan. The final envelope now comes from a separate run that starts in the destination mode with the same carrier (mean of its last 50 cycles). The record runs 1.05 us past the toggle, and the post script fails if the envelope has not settled by its end.
     - tests: a record too short to settle fails. settle: 7.8 ns to low gain and 3.6 ns to high gain at tt.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - C1
     - Csupply in parallel with a short supply wiring (0.12 to 0.16 nH) resonates in the band and sits in series with Lload. The hand model lost 7.8 dB of high-gain S21.
     - serious
     - Held. sparams at tt gave a high-gain S21 minimum of 13.0 dB at 0.14 nH against 15.5 dB at 1 nH. Lload now returns through Csupply on its own rail vload, fed from vdd through rdamp (about 4 ohm of rppd, 27 mV of drop). The minimum is now 15.38 to 15.52 dB from 0.1 to 1 nH.
     - Rows gain_hg_supply_wiring, gain_step_supply_wiring, k_lg_supply_wiring.
   * - C2
     - The replica cascode in the mirror leaves saturation at high supply, so Mref's drain no longer follows d1.
     - minor
     - Partly held. At 1.32 V the replica has 0.15 to 0.25 V across it against a saturation voltage of 0.25 to 0.40 V. The mirror still holds, because M1 current moves at most 2.9% from 1.08 to 1.32 V at any process and temperature. No change.
     - Operating point runs at tt, ss and ff, -40, 27 and 125 C. Row gain_spread_hg.
   * - C3
     - An hg high level from a 1.08 V rail with vdd at 1.32 V leaves the switch partly on in high gain.
     - minor
     - Wrong for this design. The switch keeps at least 0.4 V of threshold against 0.24 V of gate drive. With hg at 1.08 V and vdd at 1.32 V at ff_cold, high-gain S21 moves by less than 0.01 dB. The port table asks for hg at the IP's vdd.
     - sparams at ff_cold with hg_high of 1.32, 1.27, 1.22 and 1.08 V.
   * - C4
     - After extraction, ten settle runs of 1.4 us take about 24 minutes of CI on 8 cores.
     - minor
     - The toggle is at 100 ns and the record ends at 1.15 us.
     - Timed on the extracted core, see E5.
   * - C5
     - The layout list omits Creturn, rfeed, rhold, rgate and the vcas decap. Csupply stays in a schematic leaf and is not counted in the area.
     - minor
     - The core's layout contains every device of the four core blocks. The capacitors of the tuned load (Cout, Csupply) and rdamp stay beside the coils, outside the core, and the datasheet will give their area apart. rhold is 10 kohm.
     - LVS of the drawn core against netlist/peggain_core.sp in the core's configuration.

Review of the first cut and of the drawing plan
-----------------------------------------------

Figures in this table come from the extracted core (the merged extraction that the sign-off simulates, with Magic's capacitance) with the coils and the tuned load as schematics, in the whole ``signoff run`` of both configurations on 2026-12-24, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - D1
     - At ss_hot M1 sits at 0.311 V against a vdss of 0.294 V, with gm1/gds1 of 6.2 against 13.2 at tt. At ss_cold, 0.300 V against 0.252 V.
     - serious
     - Held. M2 went from 150 to 300 um at 0.25 um, which lowers Vgs2 and raises d1 by 90 mV, and the replica cascode in the mirror from 2.14 to 4.28 um.
     - ``make headroom`` (schematic device probes at the end of a 200 ns transient): M1 keeps 0.125 V above vdss at ss_hot, 0.126 V at ss_cold and at least 0.125 V at every crossing. M2 keeps at least 0.247 V. The extracted core gives the same drain voltages. Page Crossings.
   * - D2
     - With 30 fF more at g1 and src and 50 fF more at d1, high-gain S11 at ss_hot reaches -7.9 dB. At sf, 1.32 V, -40 C with bcs passives, low-gain S11 is -7.9 dB on the schematic.
     - serious
     - Held. The first extraction added 45 fF at g1, and high-gain S11 at ss_hot fell to -8.5 dB. The input was re-centred once with the gate coil outside the core (Lg from 9.3 to 9.1 nH). The window was not widened, because a lower input Q costs gain in proportion, and the worst high-gain S21 has 2.1 dB of margin at ss_hot. The sf crossing with bcs passives was added to the crossings.
     - Rows s11_hg and s11_lg: -9.18 dB (fs_hot) and -9.04 dB (ff_cold). ``make crossings``: low-gain S11 -8.9 dB at the sf, 1.32 V, -40 C, bcs crossing. Rows c_g1_hg and c_g1_lg of the core.
   * - D3
     - The wide sweep stops at 19.95 GHz, and the post script accepts 19.9 GHz as its end.
     - minor
     - Held. The wide sweep starts at 99.66 MHz, so that its 400-a-decade grid ends exactly at 20 GHz, and the post script requires a first point at or below 0.1 GHz and a last point at 20 GHz.
     - test: a wide sweep one point short of 20 GHz fails.
   * - E1
     - A model placed inside Ls returns only the output share of the drain current through Ls, and reads low-gain S21 2.1 to 2.5 dB high.
     - serious
     - The model stands for the core with Ls, and its gnd is vss. Its input, split and output are fitted on the extracted core with Ls attached.
     - Rows model_hg and model_lg (model bench): the model's S21 at 2.5 GHz lies within 0.024 dB of the transistors' in high gain and within 0.13 dB in low gain at every corner.
   * - E2
     - A short-circuit split with rout fitted in high gain only leaves low-gain S21 about 1.3 dB high.
     - serious
     - rout and cout are fitted in each mode. A first fit measured the output admittance with the input loop terminated and left high-gain S21 0.26 to 0.32 dB low, since the unilateral model then counted the feedback through Cgd twice. It is now measured with g1 at AC ground (design notes).
     - Rows model_hg and model_lg, as for E1.
   * - E3
     - A fault that patches a core netlist alone reaches no simulated figure once every run simulates the extracted core.
     - serious
     - Two circuit faults. One sits in a part that stays a schematic and patches its netlist alone: the L-match capacitor sized at 12 by 12 um in place of 22 by 22 um. The other acts through the core: the mirror's two units netlisted and drawn with two fingers each, which halves the mirror ratio. It patches the block netlist and the layout script together, and its build redraws and re-extracts the core.
     - Fault lmatch_capacitor_too_small is caught by row gain_hg (3.5 dB at ff_cold). Fault mirror_units_two_fingers is caught by row gain_hg (10.86 dB at ss_hot, a margin of only 0.14 dB, and 10.96 dB at fs_hot). With that fault the refitted model's own S21 at 2.5 GHz moves from 16.30 to 13.93 dB in high gain and from 7.73 to 3.77 dB in low gain at tt, and from 14.31 to 12.09 dB and 6.95 to 3.26 dB at ss_hot, while model_hg and model_lg still agree within 0.03 dB (model bench on a patched copy).
   * - E4
     - High-gain S11 moves 0.5 to 0.6 dB per 10 fF at g1, and a finger-by-finger extraction can add about 40 fF of gate capacitance.
     - serious
     - Held. The first extraction gave 39.2 fF of wiring on g1 (about 19.6 fF of poly in M1's gate bar and finger ends, 19.6 fF of metal), 57.1 fF on src, 118.0 fF on d1 and 60.2 fF on out. The metal meets the budget of 25 fF, the total does not, since the poly is part of the device. The input was re-centred once (D2).
     - Rows c_g1_hg and c_g1_lg of the core's configuration: 463 to 527 fF in high gain, 413 to 492 fF in low gain, within windows of 360 to 570 fF and 375 to 575 fF.
   * - E5
     - Finger by finger, about 290 PSP instances against 6 could make p1db and settle take most of the 30-minute aim.
     - serious
     - Held. On Magic's netlist (347 transistor instances) p1db took 76 to 108 s for each power level at tt, and a settle run had not finished after 10 minutes. p1db now runs 14 levels of 14 ns at 8 ps (the result moved 0.05 dB from 24 ns levels on the schematic). The core is signed off on a merged extraction with m copies of one finger per transistor and Magic's capacitance, which signoff accepts and which gives the same S-parameters at tt to five digits.
     - Merged extraction at tt: p1db 39 s, the settle pair 125 s. The last fresh-clone CI run, with both configurations, took 13 minutes 35 seconds on 8 cores.

Review of the drawn core and the model, and of the plan beyond the specification
--------------------------------------------------------------------------------

The landed core and model were measured at the limits (overdrive, blockers, the mode pin's level, the reference), and the plan's section on work beyond the specification was worked through by hand calculation. F labels are findings on the landed work, N labels on the plan. Figures come from the extracted core with the coils and the tuned load as schematics, in the whole ``signoff run`` of both configurations by ``.ci/run`` on 2026-12-24, unless a row names another run. Rows N1, N3 and F6 were closed when the standby and mid-gain states were built, with figures from the whole ``signoff run`` of 2026-12-24 on the redrawn core. Rows N4 and F7 were closed with the second model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - F1
     - g1 reached M1's gate through one cut on each of Via2 to TopVia1 and a 0.29 um Metal2 strap fed from one end, about 40 ohm that capacitance-only extraction never sees. Inserted in series in the merged netlist at tt, 39.5 ohm cost 0.55 dB of noise figure and 0.46 dB of high-gain S21.
     - serious
     - Held. The landing of Lg is a TopMetal2 pad below the input pair with cut arrays on every level, and it feeds the gate strap near its middle. The strap stays on Metal2 in the gate zone, 0.4 um wide, since a wider or stacked strap beside the d1 and src buses added 12 to 100 fF at g1 (design notes). Each plate of Cex has its own TopMetal1 bar from its landing. The project's own measure, layout/paths.py, counts the cuts of each net on every level and adds the strap as a distributed load, against budgets of 3 ohm on g1 and 0.5 ohm on src. The repair added 23 fF at g1, and the input was re-centred once (Lg from 9.1 to 8.7 nH).
     - ``make rules``: g1 2.11 ohm, src 0.38 ohm. Fault g1_stack_one_cut (one cut a level on the g1 path) is caught by the measure at 31.7 ohm. ``make residue`` (outside CI, the measured 2.11 and 0.38 ohm in series with M1 in a copy of the merged netlist): noise figure 1.64 to 1.68 dB at tt and 2.30 to 2.36 dB at ss_hot, high-gain S21 15.23 to 15.07 dB at tt and 12.94 to 12.80 dB at ss_hot. tests/test_paths.py.
   * - F2
     - Ls had no defined landing on src: about 0.25 ohm from the Metal3 label and about 4 ohm from the Metal5 end.
     - minor
     - Held. Lg and Ls land on drawn TopMetal2 pads (gate_feed, g1 and src) with full cut arrays, which carry the port labels. The datasheet gives their positions, sizes and path resistances.
     - ``make rules``: src 0.38 ohm from its pad to M1's source contacts. LVS of the core with the labels on the pads.
   * - F3
     - The mirror is one two-finger device with 2.2 um gaps and no poly beside it, so its edges differ from M1's inner fingers, while its netlist said "placed apart in common centroid".
     - minor
     - Held. Floating dummy poly stands 0.54 um beside each outer finger, as close to M1's 0.51 um pitch as the poly-to-active spacing allows. bias_mirror.sp and the layout script say what is drawn.
     - DRC and LVS of the core's configuration. The mirror fault, redrawn on the new script, is still caught by row gain_hg (10.66 dB at ss_hot).
   * - F4
     - From about -9 dBm of input in high gain, M2's VDS passes the PDK's 1.6 V limit at ff_cold, and at +5 dBm M1's VGS reaches 2.4 to 2.7 V. No maximum input was stated.
     - serious
     - Held. A stress bench takes the peak of all six terminal voltages of every transistor of the core over settled cycles at each state's rated input, at every corner. The ratings are the highest whole dBm that every corner allows: -10 dBm in high gain (M2's VDS at ff_cold) and -2 dBm in low gain (M1's VGB at ss_cold). The datasheet gives them as absolute maximum ratings with their basis.
     - Rows stress_hg and stress_lg: 1.545 V at ff_cold and 1.540 V at ss_cold. One dB more gives 1.605 V (ff_cold, high gain) and 1.636 V (ss_cold, low gain) (``signoff sim ... stress --at pin_hg_dbm=-9`` and ``pin_lg_dbm=-1``). tests/test_stress.py.
   * - F5
     - A 0 dBm blocker at 1.9 GHz took 13.8 dB of high-gain gain at tt, and nothing stated the blocker levels.
     - minor
     - Held. A blocker bench raises a blocker at 1.9 and at 3.5 GHz against a -40 dBm wanted tone in high gain and interpolates the level of 1 dB of gain drop. The bench holds a 2 ps step, because at 8 ps the wanted gain read 0.07 dB low and the 3.5 GHz point moved by 0.45 dB. The datasheet states the pre-selection that the levels call for.
     - Rows blocker_1g9 and blocker_3g5 (at least -20 dBm): -16.3 dBm at fs_hot and -8.6 dBm at ff_cold. tests/test_blocker.py.
   * - F6
     - The gain moves over hg = 0 to 0.9 V, and 45 mV on the low level of hg costs 0.32 dB of step at ss_cold.
     - serious
     - Held. netlist/mode_control.sp holds static CMOS gates on vdd between the pins and the switch segments' gate resistors: a buffer for hg, a NOR of mg and the inverse of hg for the mid segment, and an inverter for en. The port table gives VIL 0.3 vdd and VIH 0.7 vdd, and an own row runs the gain step and high-gain S21 with the pins at those levels at every corner.
     - Rows gain_hg_logic_levels and gain_step_logic_levels (logic_levels bench): 12.86 dB at ss_hot and 7.02 dB at ss_cold, within 0.01 dB of the figures with the pins at the rails (12.85 and 7.02 dB).
   * - F7
     - The model holds S21 magnitude at 2.5 GHz only: its noise figure, compression, phase and S12 are off, its input has no DC path, and mode = 2 crashes ngspice.
     - serious
     - Held. The second model fits every state from the core's two-port, noise and loaded compression, with a feed terminal, a 1 Gohm path from in to gnd, mode 2 for mid gain and a stop with a message for any other value. Per-corner cards are committed and compared with each run's fit (Review of the second model).
     - Rows model_s21_band_*, model_nf_* and model_p1db_* in each state at every corner; at tt the model's noise figure is 1.71, 2.99 and 5.09 dB against 1.71, 3.03 and 5.16 dB, its high-gain P1dB -12.46 against -12.82 dBm, and its S21 phase within 0.96° at every corner. ``make views``: the example deck's operating point solves and mode = 5 stops. Fault cex_undersized (Cex drawn and netlisted at 12 by 12 um) is caught by row model_card with 0.54 to 0.86 dB against 0.05 dB.
   * - F8
     - A fresh clone had no ordered path: `make` did not install the Python packages, `make test` printed no figures and an empty pending list as a blank line, and the lock showed as not applicable with no word why.
     - minor
     - Held. The README opens with the two commands in order. Both install requirements.txt through a stamp file before they run, `make test` ends with each configuration's table of results and the pending list, printed as "none" when it is empty, and the README says why a plain clone shows the lock check as not applicable.
     - ``.ci/run`` in a fresh clone with an empty HOME.
   * - F9
     - The reference pin's compliance, the recovery after the reference returns and the supply current under drive were not stated.
     - minor
     - Held. The stress bench prints the supply current at the rated inputs in each state, and a reference bench outside CI gives the iref pin's voltage at 1.08 V and the recovery time. The datasheet states all three.
     - Stress bench: 7.87 and 14.69 mA at tt in high and low gain, 17.66 mA in low gain at ff_cold. Reference bench at 1.08 V, outside CI: the iref pin at 0.837 V at ss_cold, recovery in 533 ns at ss_cold, 461 ns at tt and 369 ns at ff_cold. tests/test_reference.py.
   * - N1
     - In standby, with M1 off, +5 dBm at rfin puts about 2.5 V on M1's gate.
     - serious
     - Held. In standby an 80 um NMOS shunts gate_feed to vss, the iref node is pulled to vss, a PMOS header opens the cascode divider, and the rb bypass is on. The shunt's off capacitance moved the worst S11, and the input was re-centred once (Lg from 8.7 to 8.8 nH). A shunt of 40 um left M1's VGS at 1.51 V at ss_cold on the schematic (design notes).
     - Row stress_standby at +5 dBm: 1.495 V at ff_cold (M2's VDS), with M1's VGS at 0.80 V at tt and 0.81 V at ss_cold. Rows standby_current_typical and standby_current: 7 nA at tt, 0.28 uA at fs_hot. Rows wake and wake_stretch: 88 to 149 ns. tests/test_stress.py and tests/test_modes.py.
   * - N2
     - A 0 dBm low-gain rating overdrives M1 at ss_cold, where g1 sits at 0.88 V and VGS1 reaches 1.6 V near -3 dBm.
     - serious
     - Partly held. The low-gain rating comes from the stress run at every corner, and it is -2 dBm: M1's VGB binds at ss_cold, where g1 sits at 0.84 V, and reaches 1.636 V at -1 dBm.
     - Row stress_lg: 1.540 V at ss_cold at -2 dBm.
   * - N3
     - A mid-gain segment of a third of the switch gives under 3 dB of high-to-mid step at ss_cold.
     - serious
     - Held. The switch is split into a mid segment and the rest on the same Ccouple, nsw and vsw. The plan's 72 um gave 6.11 dB at ff_cold on the schematic, over the row, so the segment is 66 um (33 of the 100 fingers).
     - Rows step_hg_mid (3 to 6 dB): 3.11 dB at ss_cold, 5.62 dB at ff_cold; step_mid_lg (at least 2 dB): 3.90 dB at ss_cold; s11_mid: -10.1 dB at ss_hot; k_mid: 12.3 at ss_cold; nf_mid: 3.80 dB at fs_hot; the four settle_mid rows: at most 4.87 ns. Fault mid_gate_from_rest (the mid segment's gate resistor netlisted and drawn from gate_rest) is caught by row step_hg_mid.
   * - N4
     - A cubic fitted on the short-circuit current cannot meet a row on the model's P1dB.
     - serious
     - Held. A smooth limit (tanh) on the current into out is fitted in each state from the core's loaded output, driven behind the conjugate of its loaded input, and the phase comes from a first-order all-pass built with ddt. The tanh was later replaced by the cubic gm that the specification names, fitted from the same runs (I2).
     - Rows model_p1db_hg, model_p1db_mg and model_p1db_lg: at most 0.46, 0.61 and 0.90 dB (all at ss_hot) against 1 dB.
   * - N5
     - Rows on VGS, VGD and VDS alone would pass while M2's VDB exceeds 1.6 V from about -20 dBm at ff_cold.
     - serious
     - Held. The stress bench measures all six quantities. The rows hold VGS, VGD, VGB and VDS at 1.6 V, and VDB and VSB are printed beside them. The datasheet states the basis: the PDK's 3.3 V devices carry the same 1.6 V VDB limit with a VDS limit of 3.0 V, and its junction breakdown parameters are 10 V.
     - Stress bench: M2's VDB 2.42 V in high gain at ff_cold and 2.07 V at tt, at -10 dBm (printed, not judged).

Review of the modes, and of the plan for the whole IP
-----------------------------------------------------

The landed gain states were measured at the corners, at the crossings of the ranges and with the mode pins at the logic levels, and the plan's section on the whole IP drawn was worked through by hand calculation. G labels are findings on the landed modes, H labels on the plan. Figures come from the extracted core and the extracted tuned load with the coils as schematics, in the whole ``signoff run`` of both configurations by ``.ci/run`` on 2026-12-24 (47 minutes 41 seconds on 8 cores), unless a row names another run. Crossing figures come from the ``make crossings`` run recorded on the Crossings page. H4 and H5 were closed with the second model and the integrator's views (Review of the second model).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - G1
     - With en at 0.3 vdd, hg at 0.7 vdd and mg at 0.3 vdd, standby drew 2.47 uA at tt and 6.9 uA at fs_hot, because the mode gates' inputs conduct between the rails at those levels.
     - serious
     - Held. Each pin drives three minimum devices in series on either side, then a small buffer. Long, narrow input NMOS did not help at tt, where the halo implant gives the long channel the lower threshold (design notes). The standby bench runs the pins at the rails and at the logic levels, and prints the pins' own current and the supply current in each gain state at both.
     - Rows standby_current_logic_levels_typical and standby_current_logic_levels: 0.24 uA at tt and at most 0.78 uA at ff_cold, against 2.47 uA at tt before the fix, and 4.18 uA at ff, 1.32 V, 125 C, the worst crossing. tests/test_modes.py.
   * - G2
     - At the sf, 1.32 V, -40 C crossing with bcs passives, M2's VDS reached 1.623 V at the high-gain rating of -10 dBm. The stress, blocker, mid-gain, standby and settle_mid benches had not been run at the crossings.
     - serious
     - Held by the ratings. Those five benches run at every crossing, ff at 1.32 V and 125 C among them (``make crossings``). Each rating is the highest whole dBm that every corner and crossing allows: -11 dBm in high gain, -4 dBm in mid gain, -2 dBm in low gain and +5 dBm in standby. No design change was made to restore -10 dBm.
     - Row stress_hg: 1.28 V at tt and at most 1.479 V (ff_cold) at the corners, 1.561 V at the binding crossing, and 1.623 V there at -10 dBm (stress bench with the input raised, design notes). Crossings page.
   * - G3
     - The stress bench held mg low in every state, so no rating covered mid gain.
     - minor
     - Held. The stress bench has a mid-gain case at its own rated input, -4 dBm, with row stress_mg at 1.6 V.
     - Row stress_mg: 1.37 V at tt and at most 1.452 V (ff_cold) at the corners, 1.566 V at sf, 1.32 V, -40 C with bcs passives, 1.608 V there at -3 dBm. tests/test_stress.py.
   * - G4
     - The high-to-mid step came within 0.38 dB of its 6 dB bound at ff_cold, and the mid-gain bench had not been run where the fast process meets high supply.
     - minor
     - Held. The mid-gain bench runs at every crossing. No crossing misses, so none is kept as a row.
     - Row step_hg_mid: 3.12 dB at ss_cold to 5.64 dB at ff_cold at the corners, 5.69 dB at ff, 1.32 V, 125 C, the largest of the crossings, where mid-gain NF is also closest at 4.46 dB against 4.5 dB. Crossings page.
   * - G5
     - ``make typical`` in a fresh clone ended with exit 2: at tt alone the standby current of 0.007 uA lay so far under its 10 uA row that signoff took it for a unit slip.
     - serious
     - Held. The standby bench declares both standby currents as printed, and ``.ci/run`` runs ``make typical`` and then ``make test``, in the README's order.
     - ``.ci/run`` in a fresh clone with an empty HOME: ``make typical`` and ``make test`` both pass.
   * - G6
     - The lock's reason for no Liberty said that the IP has no logic pins.
     - minor
     - Held. signoff/peggain.limits.toml is the locked copy, unchanged, whose reason names the three static CMOS mode pins.
     - signoff's lock check in the whole run: 2 of 2 items passed.
   * - H1
     - As thin NMOS in inversion, Csupply and Creturn would sit at vdd in standby and draw 1.72 uA at tt against the 1 uA row, and Csupply alone about 11 uA at ff, 1.32 V, 125 C.
     - serious
     - Held. Csupply is a PMOS in inversion with its gate on vss. Creturn, the vcas decap and Cvb stay MIM, since the IP meets its area goal without them.
     - Rows standby_current_typical and standby_current: 0.20 uA at tt and at most 0.55 uA (ff_cold) with the pins at the rails, and 2.27 uA at ff, 1.32 V, 125 C. Gate current and crossover together: 0.24 uA at tt with the pins at the logic levels (aim 0.5 uA).
   * - H2
     - In a configuration of kind models, an area goal over both blocks ends SIGNOFF FAIL and a LEF there is never judged.
     - serious
     - Held. The drawn blocks' configuration, of kind analog, lists peggain_core and tuned_load, each with its own row (c_g1_hg and c_g1_lg on the core, c_vload on the tuned load), names both LEF abstracts and holds the goal ip_area_um2 at 60,000 um².
     - Whole run of the drawn blocks' configuration: lef 6 of 6 items, lvs 2 of 2, drc 2 of 2, goal ip_area_um2 = 56,882 um². Faults csupply_halved (row c_vload) and out_landing_one_cut (path measure, 1.20 ohm against 0.5 ohm).
   * - H3
     - Long MOS fingers put Rsq L² / (12 A) of channel in series: with 10 um NMOS fingers about 17 ohm in Csupply at ss_hot and 8.5 ohm in Creturn at ss_cold.
     - serious
     - Held. Csupply's PMOS fingers are 1 um long, 0.72 ohm at ss_hot and 0.45 ohm at ss_cold from the channel sheet resistance of benches/mos_capacitor.sp. Creturn stays MIM. The kit's quasi-static model leaves the channel resistance out of the simulated tank, and it costs about 0.15 dB of high-gain S21 at ss_hot by hand estimate.
     - Row gain_hg: 12.86 dB at ss_hot, against 12.9 dB with Csupply as MIM. Row c_vload: 27.9 to 30.1 pF.
   * - H4
     - One feedback capacitance cannot give S12 in every state, and with the input fitted with the load attached its Miller part is counted twice.
     - minor
     - Held. cf is fitted from y12 in each state, and the input branch and output from y11 + y12 and y22 + y12 with the other port at AC ground.
     - Model bench: S12 at tt -39.1, -43.2 and -47.4 dB against -38.6, -42.8 and -47.1 dB, and S11 within 1.7 dB in each state.
   * - H5
     - A symbol of the subcircuit peggain would hold the coils as ideal elements and hide the landings that the integrator wires.
     - minor
     - Held. views/xschem holds symbols of peggain_core (eleven pins) and tuned_load (five pins) and a testbench that places both with the coil model, the strap, 50 ohm ports and the supply wiring. The README and the datasheet label peggain a simulation wrapper.
     - ``make views`` in ``make test``: S21 at 2.5 GHz of the xschem testbench equals its plain deck's within 0.000001 dB in every gain state, and every element line of the xschem netlist equals the plain deck's.

Departures from the plan in the standby and mid-gain states
-----------------------------------------------------------

The states follow the Modes section of the plan with four departures, each with its run in the design notes. The mid segment is 66 um rather than about 72 um, to keep the high-to-mid step inside its row at ff_cold. The faster path for the wake that the plan asks for is a PMOS across rb, opened by a window of about 100 ns from enb through an RC delay and an inverter. The same PMOS stays on in standby, since with its gate at vdd a transmit leakage on g1 gave it 2.1 to 2.3 V of VGD. The model bench's fixtures tie gate_feed to g1 through an ideal choke, so that the standby shunt's leakage sets the fitted bias. None of these changes a block's role or the plan's ports, so the plan was not read again by a fresh reviewer. The mid gain is not a mode value of the behavioural model, which the plan gives to the second model.

Review of the second model
--------------------------

The plan's model and views sections were changed: the model got a feed terminal for gate_feed, M1's drain noise entered the input loop through the degeneration, the switch got an output noise current of its own, and the compression is fitted behind the conjugate of the loaded input. A fresh reviewer was given only the specification and the changed plan, and worked failing cases through it by hand calculation and on a small circuit of its own making. J labels are its findings. Figures come from the model bench in the whole ``signoff run`` of ``.ci/run`` that the README names, on the extracted core and tuned load, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - J1
     - The limit sat on M1's drain current, yet share times limit came out near 10 mA in every state at tt while the limit itself moved by 2.4 times, so the compression lies at out and not in M1. A load of another impedance at rfout would move the transistors' P1dB and not the model's.
     - serious
     - Held in part. The limit now acts on the current into out, which gives the same figures and a limit of 9.7 to 10.5 mA in every state at tt. It is still fitted in the IP's own load, and the datasheet says that the model's compression holds in that load only. A limit on the voltage at out was not built.
     - Rows model_p1db_*: at most 0.90 dB (low gain, ss_hot). The committed cards' limits lie between 8.9 and 10.8 mA over the states and corners.
   * - J2
     - The mode check calls $finish, which the reviewer read as ignored by ngspice's OSDI code, so mode = 5 would run on.
     - serious
     - None needed. With ngspice 45 and OpenVAF the $finish at the first time point aborts the operating point, and with it any analysis that follows, with a non-zero exit and the model's message. The mode numbering is the plan's (1 high, 2 mid, 0 low).
     - ``make views``: the example deck with mode = 5 stops, and the run's log holds "peggain_lna: mode = 5".
   * - J3
     - The noise fit has no guard, and is checked at 2.5 GHz only. On the reviewer's own circuit the white input noise current gave 0.08 to 0.22 dB of error at the band edges, and a large gate resistance made the drain density negative.
     - minor
     - Held in part. The fit holds no density below zero (non-negative least squares) and names any density held at zero in the bench's notes. The noise figure of model and transistors is now compared over 2.3 to 2.7 GHz and printed. No series noise voltage was added, since the band-edge error stays small.
     - Figures nf_band_error_*: at most 0.11, 0.10 and 0.17 dB over the band in high, mid and low gain (fs_hot, ff_cold, ff_cold). The low-gain input density at ff_cold is 2.7e-26 A²/Hz, close to its bound.
   * - J4
     - The model's IIP3 follows from its limit and lies 9 dB above its P1dB, so the stretch row on the model's IIP3 repeats the P1dB fit.
     - minor
     - None. The locked row asks for the model's IIP3, and a tanh is the smooth limit that the plan asks for. The datasheet states the relation and gives the transistors' IIP3 beside the model's. With the cubic of I2 the intercept lies 9.6 dB above the 1 dB point.
     - Row iip3_lg_model: +3.58 dBm at tt, against +4.1 dBm from a two-tone run of the transistors outside CI.
   * - J5
     - The committed-card row compared S21 only, so a card with the limits of two states swapped would pass.
     - minor
     - Held. A second row compares every parameter of the committed card with the fitted one.
     - Row model_card_parameters (1% max): at most 0.00005%. Before the cards were written again for the limit on the current into out, it read 50.8 to 59.6% and missed at every corner (model bench at the five corners, a run outside CI).
   * - J6
     - The testbench compares two hand-written copies, so an error that both share passes, and a pin swap that moves S21 by under 0.01 dB, such as vdd and vload of the tuned load, would not be seen.
     - minor
     - Held. The runner checks each block's X line against the port order of its subcircuit in netlist/ and compares every element line of the xschem netlist with the plain deck, so a swapped pin fails before any simulation. The two copies also restate the coils, so the runner checks each coil's inductance and Q against the coils in netlist/ that the sign-off simulates, a check added when the change was read again after the review.
     - ``make views``: two pins of the core swapped in its symbol failed with the X line named, in a trial run of the runner outside CI. A gate coil of 9 nH in place of 8.8 nH fails the coil check (tests/test_views.py).
   * - J7
     - An integrator misses a standby state, the supply current of each state, cards between the corners, and a comparison outside the band.
     - minor
     - None. The model serves system simulation in the band. The datasheet states these limits and gives the supply current, the standby figures and the wide-band S-parameters of the transistors.
     - Datasheet, Behavioural model.

The reviewer found sound: the all-pass's group delay over the band (flat within 0.6 ps), the feed capacitance against Cin, the drive range of the P1dB sweep, the 6 ns of settling before the analysed cycles, the reach of the mode check in .op, .ac and .noise, the noise structure at the deck's own source impedance, and the strap's resistance.

Review of the whole IP, and of the plan for CI time and the cubic model
-----------------------------------------------------------------------

The whole IP was measured on the landed main from a fresh clone, with the project's benches, their run folders and decks of its own outside the project (I labels). The changed plan (a CPU budget for CI, the cubic gm, the core shrunk) was then given with the specification alone to a fresh reviewer, who worked failing cases through it (K labels). K2 belongs to the shrinking of the core, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Label
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - I1
     - CI would not finish on a machine of 2 cores: a fresh-clone run took 55 to 69 minutes on 8 cores and near 300 CPU-minutes, and pinned to 2 cores it was stopped at CI's limit of 120 minutes with the whole circuit's spec check at 145 of its 173 runs.
     - serious
     - Held on the machine where the budget was set, open on a slower one (ci_time in the pending list). A budget of 9,000 CPU-seconds for the whole run and 1,200 for ``make typical``. Toggle records end on a proven arrival, stress runs one state a run with a paced step, the blocker and the model's compression and P1dB search their crossing, the model's fixtures run one state a run, the planted model fault acts on a small-signal bench, and the carrier transients use KLU. Each cut was proven at its binding corner against the bench before it (Design notes). The wake record cannot end on arrival and keeps its 1.1 us, so the standby bench comes to its share of the budget only through KLU.
     - The fresh-clone run of ``.ci/run`` of commit 4c1389f on 2026-12-25: 14 minutes 37 seconds on 8 cores and 4,981 CPU-seconds, SIGNOFF PASS on both configurations. Pinned to 2 cores (``taskset -c 0,1``), a fresh-clone run of the same commit passed in 42 minutes 43 seconds and 4,809 CPU-seconds. On a slower machine, fresh-clone runs of commits 69b5669 and 769e09c, which changed only documents, passed in 25 minutes 50 seconds and 8,822 CPU-seconds, then 31 minutes 14 seconds and 10,728 CPU-seconds, over the budget; ci_time is pending again. In an earlier fresh-clone run (15 minutes 32 seconds, 5,297 CPU-seconds, the same figures), ``make typical`` took 781 CPU-seconds when run again, and by the times of its run folders each corner took 734 to 854 seconds of single-thread runs: the six toggles 211 to 216, standby 117 to 123, stress 215 to 240, the model bench 68 to 112 and blocker 43 to 52 (Design notes).
   * - I2
     - The model's nonlinearity was limit · tanh(x / limit), while the specification names a cubic gm.
     - serious
     - Held. share · gm1 · v - gm3 · v³ into out in each state, held at its peak beyond v_peak = sqrt(share · gm1 / (3 · gm3)), with gm3 fitted from the core's 1 dB point behind the matched source.
     - Rows model_p1db_hg, _mg, _lg: at most 0.38, 0.53 and 0.85 dB (fs_hot, ss_hot, ss_hot) in that run. Row iip3_lg_model (stretch): +4.15 dBm at tt, against +3.70 dBm from a two-tone run of the transistors outside CI. tests/test_model_fit.py compiles the model and checks the cubic, its held peak and the fit against a known answer.
   * - I3
     - Csupply's channel resistance is in no simulated figure, because the kit's PSP model is quasi-static.
     - minor
     - Held. ``make residue`` inserts Rsq L² / (12 A) of every MOS capacitor (0.72 ohm for Csupply, with the sheet resistance of ss at 125 C at every corner) beside the g1 and src paths, in a copy of both merged netlists.
     - ``make residue`` on commit 883c694, outside CI: high-gain S21 falls by 0.28 to 0.32 dB and the noise figure rises by at most 0.06 dB at tt, ss_hot, ss_cold and fs_hot, and every step moves by under 0.02 dB (datasheet, Resistance that extraction does not see). tests/test_residue_netlist.py.
   * - I4
     - The ratings were single tones, and the datasheet did not say which power they are.
     - minor
     - Held. The datasheet states each rating as peak envelope power and gives the average that a crest factor of 10 dB allows (-21 dBm in high gain).
     - Datasheet, Absolute maximum ratings.
   * - I5
     - At the binding crossing three mismatch seeds put M2's VDS at up to 1.598 V in high gain at -11 dBm, so about one part in ten might pass 1.6 V.
     - serious
     - Held. ``make ratings`` runs stress with 20 fixed mismatch samples in high and mid gain at sf, 1.32 V, -40 C with bcs passives. Every sample holds 1.6 V, so the ratings stay at -11 and -4 dBm. The high-gain margin is 2.4 mV, 2.1 standard deviations, which the datasheet states.
     - ``make ratings``, outside CI: 1.527 to 1.598 V in high gain and 1.550 to 1.591 V in mid gain (Crossings page).
   * - I6
     - The documents gave the 150 ns wake unconditionally, and no ground return for the ports.
     - minor
     - Held. The wake holds after a long standby with the reference on en's edge; the ports' grounds return to vss.
     - README, datasheet.
   * - K1
     - The carrier transients already run at the step that the truncation error sets, so a larger maximum step cannot bring the toggles within their budget.
     - serious
     - Held. The step and the tolerances of the carrier transients were left as they were. The lever is the record, which ends 300 ns after the edge (400 ns to high gain) once every slow node lies within 2 mV of the reference run in the destination state, and KLU. A record that cannot show arrival fails its row.
     - Rows settle_to_lg, settle_to_hg and the four settle_mid rows: at most 5.98 ns (ss_cold) in that run, each within 0.001 ns of the 1.05 us records at its binding corner. tests/test_arrival.py.
   * - K2
     - The area goal rested on a saving that the bounding box does not contain, since Cin, Cvb and the vcas decap stand in one column over the core's whole height.
     - serious
     - Open. It belongs to the shrinking of the core, which is not built yet.
     - None yet.
   * - K3
     - The residue run missed the corners where the steps bind and could not give Csupply its resistance.
     - minor
     - Held. The residue run covers mid_gain and the corners ss_cold and fs_hot beside tt and ss_hot, and a variable of the sign-off configuration points the tuned load at its copy.
     - ``make residue``: the high-to-mid step at ss_cold reads 3.12 dB without and 3.13 dB with the resistances, and the gain step 7.02 and 7.04 dB.
