peggain datasheet
=================

peggain is a dual-gain-mode low-noise amplifier for the 2.3 to 2.7 GHz receive path, built in IHP SG13G2 with the 1.2 V sg13_lv devices. An inductively degenerated common-source device (M1) drives an NMOS cascode (M2) into a tuned load, and an L-match brings the output to 50 ohm. A static mode pin selects the gain range. In low-gain mode a PMOS switch in triode (Msw), AC-coupled from the cascode source, takes part of the signal current while the cascode stays on, so both ranges share one input match and the input device does not see the mode change. The IP works from 1.08 to 1.32 V and from -40 to 125 C and draws 8.3 mW at the typical corner.

Block diagram
-------------

::

   rfin ─ Cin ─ Lg ─┬─ M1 ── d1 ── M2 ── out ─┬─ Cout ─┬─ rfout
                    │ g1   │src    │ vcas     │        │
                 rb ┤     Ls       │       Lload      Lout
                    │              │      to vload   to vss
          bias mirror ◄ iref   cascode divider
                            d1 ─ Ccouple ─ nsw ─ Msw ─ vsw ─ Creturn to vss
                                                   │ gsw    rfeed to vdd
                                          hg ─ rgate

The drawn core holds Cin, M1, Cex, the cascode and switch with Ccouple and Creturn, the bias mirror and the cascode divider. The coils Lg, Ls, Lload and Lout and the tuned load's capacitors (Cout, Csupply) and rdamp stand outside the core, beside it. The switch returns its signal current to vss through Creturn on a local rail (vsw), and Lload returns through Csupply on a second local rail (vload), so neither the gain step nor the tank depends on the supply wiring.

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
     - gain mode, static CMOS level at vdd: high selects high gain, low selects low gain
   * - iref
     - input
     - 100 uA bias reference, sunk into the IP
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - ground
     - substrate and return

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
     - 1.26 (ff_cold)
     - 1.64
     - 2.30 (ss_hot)
     - dB
     - 4.5 max
   * - High-gain S11, worst over the band
     - -12.5 (ff_cold)
     - -11.6
     - -9.3 (ss_hot)
     - dB
     - -7 max
   * - Low-gain S11, worst over the band
     - -12.1 (ss_cold)
     - -11.7
     - -9.4 (ff_cold)
     - dB
     - -7 max
   * - Low-gain input P1dB at 2.5 GHz
     - -6.9 (ss_cold)
     - -6.0
     - -6.0 (tt)
     - dBm
     - -20 min
   * - High-gain S21 spread over 1.08 to 1.32 V and -40 to 125 C
     - 1.66 (ff_cold)
     - 1.72
     - 1.87 (ss_hot)
     - dB
     - 3 max
   * - Supply power in high gain, reference included
     - 7.48 (mismatch)
     - 8.27
     - 9.04 (mismatch)
     - mW
     - 13 max at tt
   * - Rollett K, 0.1 to 20 GHz, high gain
     - 3.25 (ss_cold)
     - 4.45
     -
     -
     - above 1
   * - Rollett K, 0.1 to 20 GHz, low gain
     - 15.4 (ss_cold)
     - 23.6
     -
     -
     - above 1
   * - Settling after a toggle to low gain, within 0.5 dB
     - 5.3 (ff_cold)
     - 6.5
     - 7.7 (ss_cold)
     - ns
     - 1000 max
   * - Settling after a toggle to high gain, within 0.5 dB
     - 2.1 (ss_cold)
     - 3.0
     - 3.3 (ff_cold)
     - ns
     - 1000 max
   * - Low-gain IIP3, two tones 10 MHz apart at 2.5 GHz
     -
     - 3.4 (model), 4.0 (transistors)
     -
     - dBm
     - -10 min (stretch, model)

The power range comes from the 20 fixed mismatch samples at tt. The magnitude of Δ = S11 S22 - S12 S21 is at most 0.981 in high gain and 0.952 in low gain from 0.1 to 20 GHz at every corner. The high-gain S21 holds at least 12.82 dB at ss_hot with any supply wiring from 0.1 to 1 nH (0.05 to 0.2 ohm). The transistor-level IIP3 comes from ``signoff sim benches/crossings.toml two_tone --corner tt``, a run outside CI.

.. image:: images/s21.png

.. image:: images/s11.png

.. image:: images/s21_wide.png

.. image:: images/noise_figure.png

.. image:: images/compression.png

Gain modes
----------

.. list-table::
   :header-rows: 1

   * - hg
     - Mode
     - Msw
     - S21 at 2.5 GHz, tt
   * - vdd
     - high gain
     - off, gate at vdd through rgate
     - 16.1 dB
   * - vss
     - low gain
     - in triode, gate at vss through rgate
     - 7.4 dB

The mode pin is static. It drives the switch gate through about 10 kohm of rppd, and nsw and vsw sit at vdd in both modes, so no node has to recharge a large capacitor after a toggle. The output envelope settles within 0.5 dB in under 8 ns in either direction at every corner. The figure below shows both directions at tt, from a run that toggles hg once with 1 ns edges through 1 kohm.

.. image:: images/settling.png

Behavioural model
-----------------

model/peggain_lna.va is a Verilog-A model of the core together with its source coil Ls. It is compiled by OpenVAF (``make model`` writes build/model/peggain_lna.osdi) and has the ports in (g1), out and gnd (vss) and the instance parameter mode (1 for high gain, 0 for low gain).

.. list-table::
   :header-rows: 1

   * - Part
     - Form
     - Parameters
     - Fitted at tt
   * - Input
     - rgs in series with cgs from in to gnd
     - rgs_hg, cgs_hg, rgs_lg, cgs_lg
     - 35.5 ohm, 571 fF; 37.8 ohm, 520 fF
   * - Transconductance
     - i = gm1 v + gm3 v³ on the voltage v across cgs
     - gm1, gm3
     - 44.2 mS, -48.6 mA/V³
   * - Current split
     - share · i flows into out
     - share_hg, share_lg
     - 0.970, 0.426
   * - Output
     - rout in parallel with cout from out to gnd
     - rout_hg, cout_hg, rout_lg, cout_lg
     - 5.06 kohm, 266 fF; 416 ohm, 275 fF
   * - Noise
     - white voltage noise in series with cgs
     - noise_density
     - 3.28e-19 V²/Hz

The model bench (``python3 -m measure.model_bench``, the bench model of the sign-off) fits every parameter at each corner from runs of the extracted core with Ls: the input impedance at g1 with the tuned load attached, the output short-circuit current and the current through Ls, the output admittance with g1 at AC ground, a 10 ns transient at six drive amplitudes from 40 to 240 mV at g1 with the tuned load on out (gm3), and the input-referred noise of ``.noise``. It then places the model in the same Cin, gate coil, tuned load and L-match as the transistors and compares the two at 2.5 GHz. The fit never sees the whole circuit's S21. Over the five corners the model's S21 lies within 0.018 dB of the transistors' in high gain and within 0.13 dB in low gain (limit 0.5 dB). The figure compares the two over the band at tt.

.. image:: images/model.png

An instance is written as ``nlna g1 out 0 peggain_fit mode=1`` with a ``.model peggain_fit peggain_lna`` card, which the model bench writes for each corner (model_card.spice in its run folder), and ``osdi build/model/peggain_lna.osdi`` in the simulator's start-up file. The model holds at 2.5 GHz and close to it, since every part is fitted there. The cubic holds only over the fitted drive range, and the current folds back above about 0.55 V across cgs. The noise source is fitted in high gain and serves both modes. The model has no supply, bias or mode-switch transient, and ngspice makes its noise source silent in a transient.

Layout
------

.. image:: images/peggain_core_layout.png

The core measures 336.4 by 154.6 um, and the lvs check gives an area of 52,007 um², of which the MIM capacitors take 81%. Ccouple and Creturn form two rows of four 65 by 65 um units, with the active band between them. M1 is drawn in two halves of 70 fingers with the two mirror fingers at its centroid and a shorted dummy at each end, so the mirror is common centroid. The mirror is one two-finger device on a shared drain, with floating dummy poly 0.54 um beside each outer finger, as close to M1's 0.51 um pitch as the poly-to-active spacing allows. M2 sits above M1 on a straight d1 bus, and a substrate-tie ring surrounds them. The switch stands on the left in its own NWell, and Cex, the divider and the bias devices on the right, beside Cin, Cvb and the vcas decap. layout/peggain_core.py draws the core with the PDK's PCells. It passes the PDK's DRC decks with no error and matches netlist/peggain_core.sp in LVS, and layout/rules.py finds no LU.b or wide-metal spacing violation. The extraction adds 66.8 fF on g1, 88.0 fF on src, 120.5 fF on d1, 60.5 fF on out and 37.5 fF on gate_feed.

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
     - VDS of M2 at ff_cold: 1.545 V at -10 dBm, 1.605 V at -9 dBm
   * - Available input power at rfin, low gain
     - -2
     - dBm
     - VGB of M1 at ss_cold: 1.540 V at -2 dBm, 1.636 V at -1 dBm
   * - Supply voltage vdd
     - 1.32
     - V
     - the top of the operating range; no run goes above it

The ratings are the highest whole dBm at which no transistor of the core has more than 1.6 V of VGS, VGD, VGB or VDS at any of the five corners, which is the safe-operating limit that the PDK's MOS parameter library gives the sg13_lv devices. They come from the stress bench on the extracted core in the whole sign-off run of ``.ci/run`` (benches/stress.sp: a 2.5 GHz tone at the rated input, 1 nH and 0.2 ohm of supply wiring, peaks over 20 settled periods), whose rows stress_hg and stress_lg hold every corner at 1.6 V or less. In low gain the steered current leaves M1's gate swing as in high gain, and M1's gate rises highest at ss_cold, where g1 sits at 0.84 V.

VDB and VSB are printed beside the rows but do not set a rating. The output sits near vdd, so M2's VDB reaches 2.42 V in high gain at ff_cold at -10 dBm and 2.07 V at tt. The PDK gives its 3.3 V devices the same 1.6 V VDB limit while their VDS limit is 3.0 V, and its junction breakdown parameters are 10 V, so 1.6 V of VDB is not a junction limit. Taken as one, it would bind M2 near -20 dBm in high gain at ff_cold.

Supply current under drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

The current drawn from the supply, reference included, rises with drive because M1 rectifies. The figures come from the stress bench in the same sign-off run. At tt the IP draws 6.9 mA without signal.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain at -10 dBm (mA)
     - Low gain at -2 dBm (mA)
   * - tt
     - 7.87
     - 14.69
   * - ss_hot
     - 7.35
     - 11.27
   * - ss_cold
     - 7.58
     - 12.49
   * - ff_cold
     - 8.15
     - 17.66
   * - fs_hot
     - 7.55
     - 12.23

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
     - -14.8
     - -16.3 (fs_hot)
     - dBm
   * - 3.5 GHz
     - -7.3
     - -8.6 (ff_cold)
     - dBm

The pre-selection filter ahead of rfin must hold a blocker at 1.9 GHz below -16.3 dBm and one at 3.5 GHz below -8.6 dBm at rfin, less the desensitisation margin of the receiver's own budget. The ratings above were found with a tone at 2.5 GHz and were not run with tones outside the band.

Bias reference
~~~~~~~~~~~~~~

The iref pin sinks the 100 uA reference into Mref through the replica cascode. With a 1.08 V supply the pin sits at 0.837 V at ss_cold, 0.752 V at tt and 0.715 V at ff_cold, so the reference source must work with 0.24 V across it at ss_cold. After the reference returns from off with a 10 ns edge, the high-gain output comes within 0.5 dB of its final value in 533 ns at ss_cold, 461 ns at tt and 369 ns at ff_cold, because g1 recharges through rb into Cin and M1's gate with a time constant of about 130 ns. These figures come from the reference bench on the extracted core (``signoff sim signoff/peggain.toml reference --corner ss_cold,tt,ff_cold --at vdd=1.08``), a run outside CI.

Open items
----------

Every row of the specification is met on the extracted core at every corner, and both sign-off configurations end SIGNOFF PASS. The pending list of the sign-off is empty. The plan's budget of gm2 ro2 of 40 was not reached (19 at tt and 16 to 21 at ss_hot and ff_cold, from the schematic's device probes at the operating point), and the wiring on g1 is 66.8 fF against the plan's 25 fF, of which about 20 fF is the poly of M1's gate and about 17 fF lies between the landings and src. Neither moves a row of the specification out of its limits. The mode pin still acts as an analog control: 45 mV on its low level costs 0.32 dB of step at ss_cold, so hg must be driven to the rails. The behavioural model holds S21 at 2.5 GHz only, and its noise figure, compression, phase and reverse transmission are not fitted.
