peggain datasheet
=================

peggain is a low-noise amplifier with three gain states and a standby state for the 2.3 to 2.7 GHz receive path of a TDD modem, built in IHP SG13G2 with the 1.2 V sg13_lv devices. An inductively degenerated common-source device (M1) drives an NMOS cascode (M2) into a tuned load, and an L-match brings the output to 50 ohm. Two static CMOS pins (hg and mg) select high, mid or low gain, and a third (en) puts the IP into standby. In the lower gain states a PMOS switch in triode, AC-coupled from the cascode source, takes part of the signal current while the cascode stays on. The switch is split into a mid segment (Msw_mid) and the rest (Msw_rest), so every state shares one input match and the input device does not see the state change. The IP works from 1.08 to 1.32 V and from -40 to 125 C, and draws 8.3 mW in high gain and 7 nA in standby at the typical corner.

Block diagram
-------------

::

   rfin ─ Cin ─ Lg ─┬─ M1 ── d1 ── M2 ── out ─┬─ Cout ─┬─ rfout
                    │ g1   │src    │ vcas     │        │
                 rb ┤     Ls       │       Lload      Lout
                    │              │      to vload   to vss
          bias mirror ◄ iref   cascode divider
                            d1 ─ Ccouple ─ nsw ─┬─ Msw_mid ──┬─ vsw ─ Creturn to vss
                                                └─ Msw_rest ─┘ rfeed to vdd
                    hg, mg, en ─ mode gates ─ rgate_mid, rgate_rest; enb to the standby devices

The drawn core holds Cin, M1, Cex, the cascode and switch with Ccouple and Creturn, the bias mirror, the cascode divider, the mode gates and the standby devices. The coils Lg, Ls, Lload and Lout and the tuned load's capacitors (Cout, Csupply) and rdamp stand outside the core, beside it. The switch returns its signal current to vss through Creturn on a local rail (vsw), and Lload returns through Csupply on a second local rail (vload), so neither the gain step nor the tank depends on the supply wiring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, DC-blocked inside the IP
   * - rfout
     - output
     - RF output, 50 ohm, DC-blocked by the L-match capacitor
   * - hg
     - input
     - gain select, CMOS input: high selects high or mid gain, low selects low gain
   * - mg
     - input
     - gain select, CMOS input: high selects mid gain while hg is high
   * - en
     - input
     - enable, CMOS input: low selects standby
   * - iref
     - input
     - 100 uA bias reference, sunk into the IP, to be turned off with en
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and return

Logic levels
~~~~~~~~~~~~

The mode pins drive static CMOS gates on the IP's own vdd and draw no DC current. They must be driven, never left floating.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Input high voltage VIH
     - 0.7 vdd
     - vdd
     - V
   * - Input low voltage VIL
     - 0
     - 0.3 vdd
     - V

The levels hold at every corner: with hg and en at 0.7 vdd and mg at 0.3 vdd, and hg at 0.3 vdd for low gain, the high-gain S21 is at least 12.86 dB (ss_hot) and the gain step at least 7.02 dB (ss_cold), within 0.01 dB of the figures with the pins at the rails (logic_levels bench on the extracted core in the whole sign-off run, rows gain_hg_logic_levels and gain_step_logic_levels).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Supply wiring to vdd
     -
     -
     - 1 nH, 0.2 ohm
     -
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference current into iref
     -
     - 100
     -
     - uA
   * - Source and load impedance
     -
     - 50
     -
     - ohm

The characteristics hold over the five corners below, with the supply fed through the wiring given above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.08
     - 125
     - wcs
   * - ss_cold
     - slow
     - 1.08
     - -40
     - wcs
   * - ff_cold
     - fast
     - 1.32
     - -40
     - bcs
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.08
     - 125
     - wcs

Electrical characteristics
--------------------------

Every figure comes from the whole sign-off run of ``.ci/run`` on 2026-12-24. The core is simulated as extracted from its layout (Magic's capacitance, one instance per transistor), and the coils and the tuned load as schematics. Min and max are over the five corners, and the corner that sets each is named. Typ is at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - High-gain S21, worst over 2.3 to 2.7 GHz
     - 12.9 (ss_hot)
     - 15.2
     - 16.7 (ff_cold)
     - dB
     - 11 min
   * - Gain step at 2.5 GHz
     - 7.0 (ss_cold)
     - 8.7
     - 9.9 (ff_cold)
     - dB
     - 6 to 12
   * - High-gain noise figure at 2.5 GHz, 290 K source
     - 1.32 (ff_cold)
     - 1.70
     - 2.38 (ss_hot)
     - dB
     - 4.5 max
   * - High-gain S11, worst over the band
     - -12.5 (ff_cold)
     - -11.4
     - -9.1 (fs_hot)
     - dB
     - -7 max
   * - Low-gain S11, worst over the band
     - -11.8 (ss_cold)
     - -11.8
     - -9.4 (ff_cold)
     - dB
     - -7 max
   * - Low-gain input P1dB at 2.5 GHz
     - -6.8 (ss_cold)
     - -5.9
     - -5.9 (tt)
     - dBm
     - -20 min
   * - High-gain S21 spread over 1.08 to 1.32 V and -40 to 125 C
     - 1.77 (tt)
     - 1.77
     - 1.88 (ss_hot)
     - dB
     - 3 max
   * - Supply power in high gain, reference included
     - 7.01 (mismatch)
     - 8.27
     - 9.45 (mismatch)
     - mW
     - 13 max at tt
   * - Rollett K, 0.1 to 20 GHz, high gain
     - 4.08 (ff_cold)
     - 4.64
     - 
     - 
     - above 1
   * - Rollett K, 0.1 to 20 GHz, low gain
     - 37.2 (ss_cold)
     - 46.8
     - 
     - 
     - above 1
   * - Settling after a toggle to low gain, within 0.5 dB
     - 3.2 (ff_cold)
     - 4.0
     - 5.0 (ss_cold)
     - ns
     - 1000 max
   * - Settling after a toggle to high gain, within 0.5 dB
     - 1.9 (ss_cold)
     - 2.3
     - 2.4 (ff_cold)
     - ns
     - 1000 max
   * - Low-gain IIP3, two tones 10 MHz apart at 2.5 GHz
     - 
     - 3.4 (model), 4.1 (transistors)
     - 
     - dBm
     - -10 min (stretch, model)
   * - Mid-gain S21 at 2.5 GHz
     - 10.7 (fs_hot)
     - 12.0
     - 12.6 (ss_cold)
     - dB
     - 
   * - Step from high gain to mid gain at 2.5 GHz
     - 3.11 (ss_cold)
     - 4.23
     - 5.62 (ff_cold)
     - dB
     - 3 to 6 (own row)
   * - Step from mid gain to low gain at 2.5 GHz
     - 3.90 (ss_cold)
     - 4.46
     - 4.46 (tt)
     - dB
     - 2 min (own row)
   * - Mid-gain S11, worst over the band
     - -13.1 (tt)
     - -13.1
     - -10.1 (ss_hot)
     - dB
     - -7 max (own row)
   * - Mid-gain noise figure at 2.5 GHz, 290 K source
     - 2.32 (ss_cold)
     - 3.02
     - 3.80 (fs_hot)
     - dB
     - 4.5 max (own row)
   * - Rollett K, 0.1 to 20 GHz, mid gain
     - 12.3 (ss_cold)
     - 15.3
     - 
     - 
     - above 1 (own row)
   * - Settling after a toggle between neighbouring states, within 0.5 dB
     - 1.13 (ss_cold, mid to high)
     - 1.22 to 3.91
     - 4.87 (ss_cold, mid to low)
     - ns
     - 1000 max (own rows)
   * - Supply current in standby, reference off
     - 0.002 (ss_cold)
     - 0.007
     - 0.28 (fs_hot)
     - uA
     - 1 max at tt, 10 max (own rows)
   * - Wake time, en rising to within 0.5 dB of the final output
     - 87.7 (ff_cold)
     - 114
     - 149 (ss_cold)
     - ns
     - 1000 max, aim 300 (own rows)

The power range comes from the 20 fixed mismatch samples at tt. The magnitude of Δ = S11 S22 - S12 S21 is at most 0.976 in high gain and 0.948 in low gain from 0.1 to 20 GHz at every corner. The high-gain S21 holds at least 12.73 dB at ss_hot with any supply wiring from 0.1 to 1 nH (0.05 to 0.2 ohm). Rows marked as own rows are the project's, beyond the specification. The transistor-level IIP3 comes from ``signoff sim benches/crossings.toml two_tone --corner tt`` on the extracted core, a run outside CI.

.. image:: images/s21.png

.. image:: images/s11.png

.. image:: images/s21_wide.png

.. image:: images/noise_figure.png

.. image:: images/compression.png

.. image:: images/mid_gain.png

States
------

.. list-table::
   :header-rows: 1

   * - en
     - hg
     - mg
     - State
     - Switch segments
     - S21 at 2.5 GHz, tt
   * - 1
     - 1
     - 0
     - high gain
     - both off
     - 16.2 dB
   * - 1
     - 1
     - 1
     - mid gain
     - Msw_mid on (66 of the 200 um)
     - 12.0 dB
   * - 1
     - 0
     - x
     - low gain
     - both on
     - 7.5 dB
   * - 0
     - x
     - x
     - standby
     - no current anywhere
     -

The S21 column and the figures of this section come from the extracted core in the same whole sign-off run, unless a run is named. The mode gates buffer hg, form the mid segment's gate as the NOR of mg and the inverse of hg, and invert en into enb for the standby devices. Each segment's gate follows its logic output through about 10 kohm of rppd, so that at RF the large switch gate follows its channel rather than the gate's supply. nsw and vsw sit at vdd in every gain state, so no node has to recharge a large capacitor after a toggle. The output envelope settles within 0.5 dB in at most 5.0 ns after any toggle between neighbouring states, in either direction, at every corner (settle and settle_mid benches, toggles through 1 kohm with 1 ns edges). The figure below shows the toggles between high and low gain at tt.

.. image:: images/settling.png

Standby
~~~~~~~

With en low, an NMOS holds the iref node, and through rb M1's gate, at vss, a PMOS header opens the cascode divider so that vcas and M2 turn off, and an 80 um NMOS from gate_feed to vss shunts the input. The shunt keeps a transmit leakage in a TDD modem off M1's gate: at +5 dBm available at rfin, M1's peak VGS is 0.80 V at tt and 0.81 V at ss_cold (stress bench), against about 2.5 V that the design review estimated without the shunt. The shunt's off capacitance at gate_feed is part of the input match, which was centred once more with it (Lg of 8.8 nH). The supply then draws leakage only: 7 nA at tt and 0.28 uA at fs_hot (standby bench, after 3 us in standby).

The modem must turn the reference off with en. A reference left on flows into the pull-down on the iref node, which then sits at 34 mV at tt and at most 52 mV at ss_hot while M1's gate stays at vss (standby bench), so the reference current is the only cost.

On waking, rb is bypassed by a PMOS until enb, delayed through 156 kohm into 1.2 pF, crosses an inverter's threshold about 100 ns later. The reference then charges the mirror's capacitor and M1's gate together instead of through rb, whose time constant is about 140 ns. The bypass is off in operation, and it stays on in standby, where it carries no DC. The output comes within 0.5 dB of its final value in 88 to 149 ns after en rises with a 1 ns edge (standby bench, with a -30 dBm carrier and the reference switched with en).

.. image:: images/standby.png

Behavioural model
-----------------

model/peggain_lna.va is a Verilog-A model of the core together with its source coil Ls. It is compiled by OpenVAF (``make model`` writes build/model/peggain_lna.osdi) and has the ports in (g1), out and gnd (vss) and the instance parameter mode (1 for high gain, 0 for low gain). It has no mid-gain or standby state.

.. list-table::
   :header-rows: 1

   * - Part
     - Form
     - Parameters
     - Fitted at tt
   * - Input
     - rgs in series with cgs from in to gnd
     - rgs_hg, cgs_hg, rgs_lg, cgs_lg
     - 34.9 ohm, 575 fF; 37.1 ohm, 525 fF
   * - Transconductance
     - i = gm1 v + gm3 v³ on the voltage v across cgs
     - gm1, gm3
     - 44.2 mS, -47.9 mA/V³
   * - Current split
     - share · i flows into out
     - share_hg, share_lg
     - 0.969, 0.425
   * - Output
     - rout in parallel with cout from out to gnd
     - rout_hg, cout_hg, rout_lg, cout_lg
     - 5.03 kohm, 266 fF; 417 ohm, 275 fF
   * - Noise
     - white voltage noise in series with cgs
     - noise_density
     - 3.28e-19 V²/Hz

The model bench (``python3 -m measure.model_bench``, the bench model of the sign-off) fits every parameter at each corner from runs of the extracted core with Ls: the input impedance at g1 with the tuned load attached, the output short-circuit current and the current through Ls (each with gate_feed on g1 through an ideal choke, so that the standby shunt's leakage sets the gate bias as in the circuit), the output admittance with g1 at AC ground, a 10 ns transient at six drive amplitudes from 40 to 240 mV at g1 with the tuned load on out (gm3), and the input-referred noise of ``.noise``. It then places the model in the same Cin, gate coil, tuned load and L-match as the transistors and compares the two at 2.5 GHz. The fit never sees the whole circuit's S21. Over the five corners the model's S21 lies within 0.024 dB of the transistors' in high gain and within 0.18 dB in low gain (limit 0.5 dB). The figure compares the two over the band at tt.

.. image:: images/model.png

An instance is written as ``nlna g1 out 0 peggain_fit mode=1`` with a ``.model peggain_fit peggain_lna`` card, which the model bench writes for each corner (model_card.spice in its run folder), and ``osdi build/model/peggain_lna.osdi`` in the simulator's start-up file. The model holds at 2.5 GHz and close to it, since every part is fitted there. The cubic holds only over the fitted drive range, and the current folds back above about 0.55 V across cgs. The noise source is fitted in high gain and serves both modes. The model has no supply, bias or mode-switch transient, and ngspice makes its noise source silent in a transient.

Layout
------

.. image:: images/peggain_core_layout.png

The core measures 336.7 by 154.6 um, and the lvs check gives an area of 52,054 um², of which the MIM capacitors take 83%. Ccouple and Creturn form two rows of four 65 by 65 um units, with the active band between them. M1 is drawn in two halves of 70 fingers with the two mirror fingers at its centroid and a shorted dummy at each end, so the mirror is common centroid. The mirror is one two-finger device on a shared drain, with floating dummy poly 0.54 um beside each outer finger, as close to M1's 0.51 um pitch as the poly-to-active spacing allows. M2 sits above M1 on a straight d1 bus, and a substrate-tie ring surrounds them. The switch stands on the left in its own NWell, one row of 100 fingers whose left 33 form the mid segment, each segment with its own gate strap and gate resistor. The mode gates sit at the left end of the active band, with hg, mg and en reaching the core's left edge on Metal2, and the wake capacitor lies over them. Cex, the divider with its header and the bias devices with the pull-down and the rb bypass sit on the right, beside Cin, Cvb and the vcas decap, and the standby shunt stands on the Cin bottom plate above the gate_feed landing with its own vss plate. The wake resistors and the enb and wake_b lines run under the Creturn row. layout/peggain_core.py draws the core with the PDK's PCells. It passes the PDK's DRC decks with no error and matches netlist/peggain_core.sp in LVS, and layout/rules.py finds no LU.b or wide-metal spacing violation. The extraction adds 68.0 fF on g1, 88.3 fF on src, 121.1 fF on d1, 60.5 fF on out and 56.8 fF on gate_feed, where the shunt's wiring accounts for most of the rise from 37.5 fF.

Coil landings
~~~~~~~~~~~~~

The three coils of the input loop connect to drawn landing pads on TopMetal2, which carry the port labels. TopMetal2 over the core holds nothing else, so the coils' leads may cross the MIM rows on it. The resistance from each pad to M1 comes from layout/paths.py, which counts the cuts of the net on every via level between the pad and the device at the PDK's typical via resistances and adds the strap along M1 as a distributed load. Positions are from the core's lower left corner.

.. list-table::
   :header-rows: 1

   * - Pad
     - Coil end
     - Centre (um)
     - Size (um)
     - Path to M1
   * - gate_feed
     - Lg, at the Cin side
     - 324.0, 25.5
     - 12.0 by 15.0
     - Cin bottom plate
   * - g1
     - Lg, at the gate side
     - 158.0, 70.2
     - 8.5 by 6.0
     - 2.11 ohm to M1's gate (budget 3 ohm)
   * - src
     - Ls
     - 143.9, 71.3
     - 14.8 by 6.2
     - 0.38 ohm to M1's source (budget 0.5 ohm)

The g1 pad feeds M1's gate strap near its middle, and each plate of Cex has its own TopMetal1 bar from the g1 and src pads, because Cex carries a share of the input current like the gate. The figures above include the landing pads and nothing of the coils' own leads, which the integrator adds. Capacitance-only extraction does not see these resistances. Inserted in series with M1 in a copy of the merged netlist (``make residue``), they move the noise figure from 1.64 to 1.68 dB at tt and from 2.30 to 2.36 dB at ss_hot, and the worst high-gain S21 from 15.23 to 15.07 dB at tt and from 12.94 to 12.80 dB at ss_hot.

Large signals
-------------

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Max
     - Unit
     - Set by
   * - Available input power at rfin, high gain
     - -10
     - dBm
     - VDS of M2 at ff_cold: 1.543 V at -10 dBm, 1.604 V at -9 dBm
   * - Available input power at rfin, low gain
     - -2
     - dBm
     - VGB of M1 at ss_cold: 1.532 V at -2 dBm, 1.594 V at -1 dBm
   * - Available input power at rfin, standby
     - +5
     - dBm
     - VDS of M2 at ff_cold: 1.495 V at +5 dBm, 1.502 V at +6 dBm
   * - Supply voltage vdd
     - 1.32
     - V
     - the top of the operating range; no run goes above it

The limit is 1.6 V of VGS, VGD, VGB or VDS on any transistor of the core at any of the five corners, which is the safe-operating limit that the PDK's MOS parameter library gives the sg13_lv devices. The figures at the ratings come from the stress bench on the extracted core in the whole sign-off run of ``.ci/run`` (benches/stress.sp: a 2.5 GHz tone at the rated input, 1 nH and 0.2 ohm of supply wiring, peaks over 20 settled periods), whose rows stress_hg, stress_lg and stress_standby hold every corner at 1.6 V or less. The figures one dB higher come from the same bench at every corner, outside CI (``signoff sim signoff/peggain.toml stress --at pin_hg_dbm=-9 --at pin_lg_dbm=-1 --at pin_sb_dbm=6``). High gain is rated at the highest whole dBm that every corner allows. Low gain stays at -2 dBm although -1 dBm passes, by 6 mV at ss_cold, to keep a margin for mismatch and the crossings of the ranges, which the stress bench does not run. In low gain the steered current leaves M1's gate swing as in high gain, and M1's gate rises highest at ss_cold. The standby rating is the transmit leakage that a TDD modem puts on rfin. In standby the largest voltage is M2's VDS, with out near vdd, and M1's gate stays under 0.81 V of VGS.

VDB and VSB are printed beside the rows but do not set a rating. The output sits near vdd, so M2's VDB reaches 2.42 V in high gain at ff_cold at -10 dBm and 2.06 V at tt, and the bypass of rb, whose well sits at vdd, reaches 2.07 V of VDB in standby at ff_cold. The PDK gives its 3.3 V devices the same 1.6 V VDB limit while their VDS limit is 3.0 V, and its junction breakdown parameters are 10 V, so 1.6 V of VDB is not a junction limit. Taken as one, it would bind M2 near -20 dBm in high gain at ff_cold.

Supply current under drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

The current drawn from the supply, reference included, rises with drive because M1 rectifies. The figures come from the stress bench in the same sign-off run. At tt the IP draws 6.9 mA without signal. In standby at +5 dBm the reference is off and the supply current stays under 0.1 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain at -10 dBm (mA)
     - Low gain at -2 dBm (mA)
     - Standby at +5 dBm (mA)
   * - tt
     - 7.86
     - 14.63
     - 0.016
   * - ss_hot
     - 7.33
     - 10.77
     - 0.035
   * - ss_cold
     - 7.57
     - 12.36
     - 0.011
   * - ff_cold
     - 8.14
     - 17.59
     - 0.010
   * - fs_hot
     - 7.34
     - 11.94
     - 0.078

Blockers
~~~~~~~~

With a -40 dBm wanted tone at 2.5 GHz in high gain, a blocker below or above the band takes 1 dB of the wanted gain at the levels below (available power at rfin, blocker bench on the extracted core in the same sign-off run, rows blocker_1g9 and blocker_3g5 at -20 dBm or more). Low gain does not raise these levels, because M1 itself compresses in either mode.

.. list-table::
   :header-rows: 1

   * - Blocker
     - tt
     - Worst
     - Unit
   * - 1.9 GHz
     - -14.7
     - -16.0 (fs_hot)
     - dBm
   * - 3.5 GHz
     - -7.1
     - -8.4 (ff_cold)
     - dBm

The pre-selection filter ahead of rfin must hold a blocker at 1.9 GHz below -16.0 dBm and one at 3.5 GHz below -8.4 dBm at rfin, less the desensitisation margin of the receiver's own budget. The ratings above were found with a tone at 2.5 GHz and were not run with tones outside the band.

Bias reference
~~~~~~~~~~~~~~

The iref pin sinks the 100 uA reference into Mref through the replica cascode. With a 1.08 V supply the pin sits at 0.838 V at ss_cold, 0.753 V at tt and 0.715 V at ff_cold, so the reference source must work with 0.24 V across it at ss_cold. If the reference drops out and returns with a 10 ns edge while en stays high, the high-gain output comes within 0.5 dB of its final value in 541 ns at ss_cold, 486 ns at tt and 379 ns at ff_cold, because g1 then recharges through rb into Cin and M1's gate with a time constant of about 130 ns. The rb bypass acts only when en rises, which is why the reference should be switched with en. These figures come from the reference bench on the extracted core (``signoff sim signoff/peggain.toml reference --corner ss_cold,tt,ff_cold --at vdd=1.08``), a run outside CI.

Open items
----------

Every row of the specification is met on the extracted core at every corner, and both sign-off configurations end SIGNOFF PASS. The pending list of the sign-off is empty. The plan's budget of gm2 ro2 of 40 was not reached (19 at tt and 16 to 21 at ss_hot and ff_cold, from the schematic's device probes at the operating point), and the wiring on g1 is 68.0 fF against the plan's 25 fF, of which about 20 fF is the poly of M1's gate and about 17 fF lies between the landings and src. Neither moves a row of the specification out of its limits. The behavioural model holds S21 at 2.5 GHz only in high and low gain. It has no mid-gain or standby state, and its noise figure, compression, phase and reverse transmission are not fitted.
