peggain datasheet
=================

peggain is a low-noise amplifier with three gain states and a standby state for the 2.3 to 2.7 GHz receive path of a TDD modem, built in IHP SG13G2 with the 1.2 V sg13_lv devices. An inductively degenerated common-source device (M1) drives an NMOS cascode (M2) into a tuned load, and an L-match brings the output to 50 ohm. Two static CMOS pins (hg and mg) select high, mid or low gain, and a third (en) puts the IP into standby. In the lower gain states a PMOS switch in triode, AC-coupled from the cascode source, takes part of the signal current while the cascode stays on. The switch is split into a mid segment (Msw_mid) and the rest (Msw_rest), so every state shares one input match and the input device does not see the state change. The IP works from 1.08 to 1.32 V and from -40 to 125 C, and draws 8.3 mW in high gain and 0.20 uA in standby at the typical corner.

Block diagram
-------------

::

   peggain_core (drawn)                                                tuned_load (drawn)
   rfin ─ Cin ─ gate_feed ═Lg═ g1 ─┬─ M1 ── d1 ── M2 ── out ── strap ── out ─┬─ Cout ── rfout ─┬─ rfout
                                   │ src═Ls═vss     │ vcas                 Lload             Lout
                                rb ┤                │                      vload ─ Csupply   to vss
          bias mirror ◄ iref      cascode divider                           rdamp to vdd
          d1 ─ Ccouple ─ nsw ─┬─ Msw_mid ──┬─ vsw ─ Creturn to vss
                              └─ Msw_rest ─┘ rfeed to vdd
          hg, mg, en ─ mode gates ─ rgate_mid, rgate_rest; enb to the standby devices

Two blocks are drawn. The core (peggain_core) holds Cin, M1, Cex, the cascode and switch with Ccouple and Creturn, the bias mirror, the cascode divider, the mode gates and the standby devices. The tuned load (tuned_load) holds Cout, Csupply and rdamp. The coils Lg, Ls, Lload and Lout (═ above) stand outside both blocks and land on their TopMetal2 pads, and a TopMetal2 strap joins the two out pads (Layout). The switch returns its signal current to vss through Creturn on a local rail (vsw), and Lload returns through Csupply on a second local rail (vload), so neither the gain step nor the tank depends on the supply wiring.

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
     - substrate and return; the grounds of the source at rfin and of the load at rfout return to vss at the IP (Integration)

These are the ports of the IP with its coils. An integrator places the two drawn blocks and wires the coils and the strap to their landing pads, which are listed with their positions under Integration.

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

Each pin drives three minimum devices in series on either side, so a pin held at a logic level costs little. With en and mg at 0.3 vdd and hg at 0.7 vdd in standby, no pin draws more than 0.007 nA (ff_cold), and the supply draws 0.24 uA at tt and at most 0.78 uA at the corners (ff_cold), against 0.20 and 0.55 uA with the pins at the rails (standby bench, rows standby_current_logic_levels_typical and standby_current_logic_levels). In the gain states the logic levels add under 0.3 uA to the supply current. The table gives the supply current without signal, with the pins at the rails and at the logic levels (standby bench, after 200 ns in each gain state and 3 us in standby). The switch carries no DC current, so the three gain states draw the same current to the fourth digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Any gain state, rails (mA)
     - Any gain state, logic levels (mA)
     - Standby, rails (uA)
     - Standby, logic levels (uA)
   * - tt
     - 6.889
     - 6.889
     - 0.20
     - 0.24
   * - ss_hot
     - 6.884
     - 6.884
     - 0.088
     - 0.110
   * - ss_cold
     - 6.829
     - 6.829
     - 0.033
     - 0.033
   * - ff_cold
     - 6.965
     - 6.965
     - 0.55
     - 0.78
   * - fs_hot
     - 6.671
     - 6.672
     - 0.39
     - 0.63

The reference is on in the gain states and off in standby. At the crossing of ff, 1.32 V and 125 C, where leakage is largest, standby draws 2.27 uA with the pins at the rails and 4.18 uA at the logic levels (Crossings page). Most of the standby current at the rails is the gate current of Csupply, a PMOS in inversion at vdd.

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

Every figure comes from the whole sign-off run of ``.ci/run`` on 2026-12-24 that the README names. The core and the tuned load are simulated as extracted from their layouts (Magic's capacitance, one instance per transistor), and the coils as schematics. Min and max are over the five corners, and the corner that sets each is named. Typ is at tt.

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
     - 1.71
     - 2.39 (ss_hot)
     - dB
     - 4.5 max
   * - High-gain S11, worst over the band
     - -12.6 (ff_cold)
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
     - 1.78 (tt)
     - 1.78
     - 1.88 (ss_hot)
     - dB
     - 3 max
   * - Supply power in high gain, reference included
     - 7.45 (mismatch)
     - 8.27
     - 9.31 (mismatch)
     - mW
     - 13 max at tt
   * - Rollett K, 0.1 to 20 GHz, high gain
     - 2.09 (ss_cold)
     - 4.39
     - 
     - 
     - above 1
   * - Rollett K, 0.1 to 20 GHz, low gain
     - 30.7 (ss_cold)
     - 46.2
     - 
     - 
     - above 1
   * - Settling after a toggle to low gain, within 0.5 dB
     - 3.7 (ff_cold)
     - 4.7
     - 6.0 (ss_cold)
     - ns
     - 1000 max
   * - Settling after a toggle to high gain, within 0.5 dB
     - 2.5 (ss_cold)
     - 2.7
     - 2.9 (ss_hot)
     - ns
     - 1000 max
   * - Low-gain IIP3, two tones 10 MHz apart at 2.5 GHz
     - 
     - 3.6 (model), 4.1 (transistors)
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
     - 3.12 (ss_cold)
     - 4.24
     - 5.64 (ff_cold)
     - dB
     - 3 to 6 (own row)
   * - Step from mid gain to low gain at 2.5 GHz
     - 3.90 (ss_cold)
     - 4.47
     - 4.47 (tt)
     - dB
     - 2 min (own row)
   * - Mid-gain S11, worst over the band
     - -13.1 (tt)
     - -13.1
     - -10.1 (ss_hot)
     - dB
     - -7 max (own row)
   * - Mid-gain noise figure at 2.5 GHz, 290 K source
     - 2.33 (ss_cold)
     - 3.03
     - 3.82 (fs_hot)
     - dB
     - 4.5 max (own row)
   * - Rollett K, 0.1 to 20 GHz, mid gain
     - 8.66 (ss_cold)
     - 14.9
     - 
     - 
     - above 1 (own row)
   * - Settling after a toggle between neighbouring states, within 0.5 dB
     - 1.91 (ff_cold, mid to high)
     - 2.00 to 4.56
     - 5.86 (ss_cold, mid to low)
     - ns
     - 1000 max (own rows)
   * - Supply current in standby, reference off, pins at the rails
     - 0.033 (ss_cold)
     - 0.20
     - 0.55 (ff_cold)
     - uA
     - 1 max at tt, 10 max (own rows)
   * - Supply current in standby, reference off, pins at the logic levels
     - 0.033 (ss_cold)
     - 0.24
     - 0.78 (ff_cold)
     - uA
     - 1 max at tt, 10 max (own rows)
   * - Wake time from the settled standby state, en and the reference rising on one edge, to within 0.5 dB of the final output
     - 88.0 (ff_cold)
     - 114
     - 150 (ss_cold)
     - ns
     - 1000 max, aim 300 (own rows)

The power range comes from the 20 fixed mismatch samples at tt. The magnitude of Δ = S11 S22 - S12 S21 is at most 0.988 in high gain and 0.959 in low gain from 0.1 to 20 GHz at every corner. The high-gain S21 holds at least 12.69 dB at ss_hot with any supply wiring from 0.1 to 1 nH (0.05 to 0.2 ohm). Rows marked as own rows are the project's, beyond the specification. The transistor-level IIP3 comes from ``signoff sim benches/crossings.toml two_tone --corner tt`` on the extracted core, a run outside CI.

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
     - 16.1 dB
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
     - 7.4 dB
   * - 0
     - x
     - x
     - standby
     - no current anywhere
     -

The S21 column and the figures of this section come from the extracted core in the same whole sign-off run, unless a run is named. Each pin enters through a stacked input stage and a buffer (Logic levels). The mode gates then form the mid segment's gate as the NOR of mg and the inverse of hg, and invert en into enb for the standby devices. Each segment's gate follows its logic output through about 10 kohm of rppd, so that at RF the large switch gate follows its channel rather than the gate's supply. nsw and vsw sit at vdd in every gain state, so no node has to recharge a large capacitor after a toggle. The output envelope settles within 0.5 dB in at most 6.0 ns after any toggle between neighbouring states, in either direction, at every corner (settle and settle_mid benches, toggles through 1 kohm with 1 ns edges). The figure below shows the toggles between high and low gain at tt.

.. image:: images/settling.png

Standby
~~~~~~~

With en low, an NMOS holds the iref node, and through rb M1's gate, at vss, a PMOS header opens the cascode divider so that vcas and M2 turn off, and an 80 um NMOS from gate_feed to vss shunts the input. The shunt keeps a transmit leakage in a TDD modem off M1's gate: at +5 dBm available at rfin, M1's peak VGS is 0.80 V at tt and at most 0.89 V at ss_hot (stress bench), against about 2.5 V that the design review estimated without the shunt. The shunt's off capacitance at gate_feed is part of the input match, which was centred once more with it (Lg of 8.8 nH). The supply then draws leakage only, mostly the gate current of Csupply: 0.20 uA at tt and at most 0.55 uA at ff_cold with the pins at the rails, and 0.24 and 0.78 uA with the pins at the logic levels (standby bench, after 3 us in standby).

The modem must turn the reference off with en. A reference left on flows into the pull-down on the iref node, which then sits at 34 mV at tt and at most 52 mV at ss_hot while M1's gate stays at vss (standby bench), so the reference current is the only cost.

On waking, rb is bypassed by a PMOS until enb, delayed through 156 kohm into 1.2 pF, crosses an inverter's threshold about 100 ns later. The reference then charges the mirror's capacitor and M1's gate together instead of through rb, whose time constant is about 140 ns. The bypass is off in operation, and it stays on in standby, where it carries no DC. The output comes within 0.5 dB of its final value in 88 to 150 ns after en rises with a 1 ns edge (standby bench, with a -30 dBm carrier, from the settled standby state of its operating point with en low). After a standby too short for the delayed enb to turn the bypass on, g1 recharges through rb, and the wake takes longer than 150 ns. The wake time holds with the reference reaching 100 uA on the same edge as en. A reference that arrives later recharges g1 through rb, and the wake then takes longer than 150 ns.

.. image:: images/standby.png

Behavioural model
-----------------

model/peggain_lna.va is a Verilog-A model of the core together with its source coil Ls, for system simulation at and near 2.5 GHz. It is compiled by OpenVAF (``make model`` writes build/model/peggain_lna.osdi). Its terminals are feed (gate_feed), in (g1), out and gnd (vss), and its instance parameter mode selects the state: 1 high gain, 2 mid gain, 0 low gain. Any other value prints a message and stops the simulation. The integrator's deck places Cin as the kit's MIM capacitor from rfin to gate_feed, the gate coil from gate_feed to g1, and the tuned load with its coils on out, as the drawn blocks are placed.

.. list-table::
   :header-rows: 1

   * - Part
     - Form
     - Parameters
   * - Feed
     - cfeed from feed to gnd, the off standby shunt and the wiring beside Cin
     - cfeed
   * - Input
     - rgs in series with cgs from in to gnd, and 1 Gohm from in to gnd for the operating point
     - rgs, cgs
   * - Reverse path
     - cf from out to in
     - cf
   * - Forward path
     - share · gm1 · v - gm3 · v³ into out, where v is the voltage across cgs through the all-pass (1 - s·lag) / (1 + s·lag), held at its peak of 2/3 · share · gm1 · v_peak beyond v_peak = sqrt(share · gm1 / (3 · gm3)), so that it never folds back
     - gm1, share, lag, gm3
   * - Output
     - rout in parallel with cout from out to gnd
     - rout, cout
   * - Noise
     - M1's drain noise, into out scaled by share and in series with cgs through the degeneration (rgs · cgs / gm1 times its derivative); an input noise current at in; an output noise current at out for the switch and its feed
     - drain_noise, input_noise, output_noise

Every parameter but gm1, cfeed and drain_noise is fitted in each state and carries the state's suffix (rgs_hg, rgs_mg, rgs_lg, and so on). The table gives the committed card at tt and the range over the five corners' cards.

.. list-table::
   :header-rows: 1

   * - Parameter
     - High gain
     - Mid gain
     - Low gain
     - Range over the corners
   * - gm1, cfeed
     - 44.1 mS, 100 fF
     -
     -
     - 36.7 to 48.1 mS, 99.6 to 100.4 fF
   * - rgs
     - 36.1 ohm
     - 36.2 ohm
     - 37.2 ohm
     - 29.3 (ss_hot) to 42.7 ohm (ff_cold)
   * - cgs
     - 546 fF
     - 530 fF
     - 519 fF
     - 488 to 582 fF
   * - cf
     - 4.53 fF
     - 3.10 fF
     - 2.05 fF
     - 1.88 to 5.12 fF
   * - share
     - 0.967
     - 0.656
     - 0.425
     - 0.958 to 0.971, 0.600 to 0.722, 0.404 to 0.492
   * - lag
     - 11.2 ps
     - 11.3 ps
     - 16.8 ps
     - 10.6 to 21.8 ps
   * - gm3
     - 0.233 A/V³
     - 0.0687 A/V³
     - 0.0171 A/V³
     - 0.143 to 0.367, 0.0550 to 0.0847, 0.0153 to 0.0263 A/V³
   * - rout
     - 5.68 kohm
     - 703 ohm
     - 420 ohm
     - 4.00 to 6.80 kohm, 549 to 918 ohm, 356 to 508 ohm
   * - cout
     - 266 fF
     - 264 fF
     - 282 fF
     - 262 to 299 fF
   * - drain_noise
     - 4.56e-22 A²/Hz
     -
     -
     - 3.62e-22 (ff_cold) to 5.78e-22 A²/Hz (ss_hot)
   * - input_noise
     - 2.76e-24 A²/Hz
     - 2.18e-24 A²/Hz
     - 1.11e-24 A²/Hz
     - 2.7e-26 (ff_cold, low gain) to 4.22e-24 A²/Hz
   * - output_noise
     - 0
     - 4.93e-22 A²/Hz
     - 7.12e-22 A²/Hz
     - 3.53e-22 to 7.68e-22 A²/Hz

The model bench (``python3 -m measure.model_bench``, the bench model of the sign-off) fits every parameter at each corner from runs of the extracted core with Ls, in each state. The two-port from g1 to out, each port at AC ground while the other is driven, gives the input branch from y11 + y12, cf from y12, the output from y22 + y12, and share and lag from (y21 - y12) over the gate voltage, so that the Miller part of cf is counted once. gm1 comes from the current through Ls less the current into g1 in high gain, and cfeed from the admittance at gate_feed with rfin at AC ground, less that of the kit's Cin alone. The noise densities come from ``.noise`` of the core with the tuned load on out, driven from a matched source (the conjugate of the loaded input, noiseless) and from an open one, against the model's own output noise per unit density in the same two fixtures. M1's drain noise and the input noise are fitted in high gain, the output and input noise of the other states with M1's drain noise held, by a least-squares fit that holds no density below zero. gm3 puts the model's 1 dB point at the core's, from the loaded output driven behind the matched source: with V1 the gate amplitude at the core's 1 dB point, gm3 = share · gm1 · (1 - 10^(-1/20)) / (0.75 · V1²). The drive is searched on a fixed grid until the 1 dB drop is bracketed, three runs a state. The fit never sees the whole circuit.

The bench then places the model and the transistors in the same Cin, gate coil, tuned load and L-match between 50 ohm ports and compares them in each state. The table gives the largest error over the five corners, from the model bench in the whole sign-off run of ``.ci/run`` (the run that the README names), on the extracted core and tuned load. Own rows hold S21 over the band, the noise figure and the P1dB of each state, and the committed cards.

.. list-table::
   :header-rows: 1

   * - Model less transistors, largest over the corners
     - High gain
     - Mid gain
     - Low gain
     - Row
   * - S21 at 2.5 GHz
     - 0.044 dB (fs_hot)
     - 0.089 dB (ff_cold)
     - 0.14 dB (ff_cold)
     - model_hg, model_mg, model_lg, 0.5 dB
   * - S21 over 2.3 to 2.7 GHz
     - 0.081 dB (fs_hot)
     - 0.096 dB (ff_cold)
     - 0.31 dB (ff_cold)
     - model_s21_band_hg, _mg, _lg, 0.5 dB
   * - Noise figure at 2.5 GHz
     - 0.035 dB (fs_hot)
     - 0.063 dB (ff_cold)
     - 0.093 dB (ff_cold)
     - model_nf_hg, _mg, _lg, 0.3 dB
   * - Noise figure over 2.3 to 2.7 GHz
     - 0.11 dB (fs_hot)
     - 0.10 dB (ff_cold)
     - 0.17 dB (ff_cold)
     - printed
   * - Input P1dB
     - 0.38 dB (fs_hot)
     - 0.53 dB (ss_hot)
     - 0.85 dB (ss_hot)
     - model_p1db_hg, _mg, _lg, 1 dB
   * - S21 phase at 2.5 GHz
     - 0.96° (fs_hot)
     - 0.68° (fs_hot)
     - 0.47° (fs_hot)
     - printed

At tt the S11, S12 and S22 at 2.5 GHz are these (model bench, same run). Over the corners the model's S11 lies within 1.7 dB of the transistors' and its S12 within 0.6 dB.

.. list-table::
   :header-rows: 1

   * - State
     - S11, transistors / model
     - S12, transistors / model
     - S22, transistors / model
   * - High gain
     - -22.4 / -22.1 dB
     - -38.6 / -39.1 dB
     - -6.57 / -6.54 dB
   * - Mid gain
     - -33.0 / -31.3 dB
     - -42.8 / -43.2 dB
     - -10.1 / -9.86 dB
   * - Low gain
     - -25.9 / -26.0 dB
     - -47.1 / -47.4 dB
     - -13.96 / -13.32 dB

The figure compares the S21 of the model and the transistors over the band at tt.

.. image:: images/model.png

The committed cards model/peggain_lna_<corner>.spice hold the ``.model peggain peggain_lna`` card of each corner. ``make cards`` writes them from the model bench's folders of the last whole sign-off run, and each says so in its first line. At every corner the model bench reads the committed card and compares every parameter with the card it has just fitted, within 1% (row model_card_parameters). A second, small bench (model_card, ``python3 -m measure.model_bench card``) repeats the small-signal and noise fit alone and compares the committed card with it: S21 at 2.5 GHz in each state within 0.05 dB (row model_card) and every small-signal and noise parameter within 1% (row model_card_small_signal). A change to the core therefore fails the sign-off until the cards are written again. The planted fault cex_undersized, Cex drawn at 12 by 12 um, is caught by model_card on the small bench, which runs no transient (0.68 dB at tt and 0.54 dB at ff_cold in runs of the faulted core outside CI, and the fault check of the whole sign-off run).

The model holds at and near 2.5 GHz, since every part is fitted there. Its gm3 is fitted in the IP's own load, so with a load of another impedance at rfout the model's compression will not follow the transistors'. Its third-order intercept follows from the same cubic and lies 9.6 dB above its 1 dB point, where A_IIP3² = 4 · share · gm1 / (3 · gm3) at the gate. Referred to the available power behind the matched source at the gate, that is -4.61, -1.39 and +2.66 dBm in high, mid and low gain at tt (figures iip3_cubic_hg_dbm and so on of the model bench). The model has no standby state, draws no supply current, has no bias or mode-switch transient, and ngspice makes its noise sources silent in a transient. Its low-gain IIP3 at rfin at tt, from two tones of -30 dBm 10 MHz apart in the coils and match, is +4.15 dBm (stretch row iip3_lg_model), 1.5 dB above the intercept at the gate because of the gate coil's loss, against +3.70 dBm from a two-tone run of the transistors (``signoff sim benches/crossings.toml two_tone --corner tt``, outside CI, low gain only).

Integration
-----------

An integrator places the two drawn blocks, peggain_core and tuned_load, joins their out pads with a strap, and wires four coils to the landing pads. The subcircuit peggain (netlist/peggain.sp) holds the same coils as ideal elements and is a simulation wrapper for the benches, not a block to place.

Coils
~~~~~

The coils are not part of the IP. Every figure of this datasheet holds for coils of these values with a Q of 10 at 2.5 GHz, simulated as an inductance in series with a resistance (netlist/coil.sp).

.. list-table::
   :header-rows: 1

   * - Coil
     - Inductance
     - Series resistance at Q 10
     - From pad
     - To pad
   * - Lg, gate coil
     - 8.8 nH
     - 13.8 ohm
     - gate_feed of the core
     - g1 of the core
   * - Ls, source coil
     - 0.5 nH
     - 0.79 ohm
     - src of the core
     - vss
   * - Lload, tank coil
     - 4.2 nH
     - 6.6 ohm
     - vload of the tuned load
     - out of the tuned load
   * - Lout, L-match shunt
     - 8 nH
     - 12.6 ohm
     - rfout of the tuned load
     - vss

Landing pads
~~~~~~~~~~~~

The coils connect to drawn landing pads on TopMetal2, which carry the port labels. TopMetal2 over the core holds nothing else but the out strap, so the coils' leads may cross the MIM rows on it. The resistance from each pad to the device comes from layout/paths.py, which counts the cuts of the net on every via level between the pad and the device at the PDK's typical via resistances and adds the strap along the device as a distributed load. Positions are from each block's lower left corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Pad
     - Connects
     - Centre (um)
     - Size (um)
     - Path
   * - peggain_core
     - gate_feed
     - Lg, at the Cin side
     - 324.0, 25.5
     - 12.0 by 15.0
     - Cin bottom plate
   * - peggain_core
     - g1
     - Lg, at the gate side
     - 158.0, 70.2
     - 8.5 by 6.0
     - 2.11 ohm to M1's gate (budget 3 ohm)
   * - peggain_core
     - src
     - Ls
     - 143.9, 71.3
     - 14.8 by 6.2
     - 0.38 ohm to M1's source (budget 0.5 ohm)
   * - peggain_core
     - out
     - the strap to the tuned load
     - 152.5, 151.6
     - 8.0 by 6.0
     - M2's drain bus
   * - tuned_load
     - out
     - the strap to the core, Lload at the out side
     - 53.63, 5.0
     - 10.0 by 10.0
     - Cout top plate
   * - tuned_load
     - vload
     - Lload, at the supply side
     - 36.23, 5.0
     - 10.0 by 10.0
     - Csupply and rdamp
   * - tuned_load
     - rfout
     - Lout and the 50 ohm output
     - 71.03, 5.0
     - 10.0 by 10.0
     - Cout bottom plate, 0.16 ohm from the out pad through Cout's cuts (budget 0.5 ohm)

The core's rfin is its Cin top plate on TopMetal1 at the right end, hg, mg and en reach its left edge on Metal2 at y = 78.35, 79.55 and 78.95 um, and vdd and vss are on its Metal1 rails. The tuned load's vdd is the Metal2 head of rdamp at its top edge, and its vss the Metal1 to Metal4 ring around it. The LEF abstracts give every pin shape. The g1 pad feeds M1's gate strap near its middle, and each plate of Cex has its own TopMetal1 bar from the g1 and src pads, because Cex carries a share of the input current like the gate. The figures above include the landing pads and nothing of the coils' own leads, which the integrator adds. Capacitance-only extraction does not see these resistances, and the figures of the residue run below include them.

Placement and strap
~~~~~~~~~~~~~~~~~~~

The figures were simulated with the tuned load placed above the core, its bottom edge 5 um above the core's top edge and its lower left corner at x = 98.87 um from the core's lower left corner, so that the two out pads face each other at x = 152.5 um. A TopMetal2 strap 8 um wide joins them across the gap, 0.625 square or about 6.9 mohm at 0.011 ohm/sq. The simulated netlists join the two out nets directly, and the testbench below places the strap as a resistor, which moves S21 by about 0.0001 dB. The IP's area is 52,054 + 4,828 = 56,882 um², and the bounding box of this placement is 336.7 by 204.6 um (Layout).

Supply, states and ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~

vdd of both blocks must be fed from one supply with at most 1 nH and 0.2 ohm of wiring (Operating conditions). The grounds of the source at rfin and of the load at rfout return to vss at the IP. Inductance shared between vss and those grounds puts the output current into the input loop, which lowers Rollett K below 1 and raises S11 above the specification's limit. The 100 uA reference into iref must be turned off with en (Bias reference). The wake time holds with the reference reaching 100 uA on the same edge as en. A reference that arrives later recharges g1 through rb, and the wake then takes longer than 150 ns. The mode pins select the states of the States table at the logic levels given under Logic levels, 0.7 vdd and 0.3 vdd, and must never float. The available input power at rfin must stay within -11 dBm in high gain, -4 dBm in mid gain, -2 dBm in low gain and +5 dBm in standby (Absolute maximum ratings), and blockers out of the band within the levels given under Blockers.

Symbols and testbench
~~~~~~~~~~~~~~~~~~~~~

views/xschem holds hand-written xschem symbols of the two drawn blocks and of the coil model. peggain_core.sym has the core's eleven pins, with the landings gate_feed, g1 and src along its bottom edge and out on the right, and tuned_load.sym has the five pins out, rfout, vdd, vload and vss. Both netlist to an X line of the block's subcircuit in netlist/ in its port order. The testbench views/xschem/peggain_testbench.sch places both blocks with the four coils (coil.sym), the strap as a 6.875 mohm resistor, 50 ohm ports, 1 nH and 0.2 ohm of supply wiring, the reference and the three mode sources through 1 kohm each. The kit has no symbols of ideal parts, so these come from xschem's own device library. ``make views`` netlists the testbench with xschem in batch mode, checks each element line against the plain deck views/peggain_testbench_plain.sp, which places the same circuit by hand, checks the inductance and Q of each coil against the coils that the sign-off simulates (netlist/input_coils.sp and netlist/output_network.sp), and runs both in ngspice at tt on the blocks' schematics. S21 at 2.5 GHz of the two agrees within 0.000001 dB in every gain state: 16.80, 12.37 and 7.86 dB in high, mid and low gain (limit 0.01 dB, in ``make test``).

The behavioural model's example deck views/model_example.sp places the model with the committed tt card between the kit's Cin, the gate coil and the tuned load with its coils. ``make views`` also runs it: the operating point solves, an S-parameter sweep runs in each state (S21 at 2.5 GHz of 16.22, 12.04 and 7.62 dB, with 1 nH and 0.2 ohm of supply wiring), and the same deck with mode = 5 stops with the model's message. An instance reads ``nlna gate_feed g1 out 0 peggain mode=1``, with ``.include model/peggain_lna_tt.spice`` and ``osdi build/model/peggain_lna.osdi`` in the simulator's start-up file.

Layout
------

Two blocks are drawn, and the coils stand outside both. peggain_core holds everything but the coils and the tuned load, and tuned_load holds Cout, Csupply and rdamp. Their placement and the strap between them are given under Integration. The IP's area is the sum of the two blocks' areas by the lvs check, 52,054 + 4,828 = 56,882 um² (goal ip_area_um2 of the drawn blocks' configuration, at most 60,000 um²). The bounding box of this placement is 336.7 by 204.6 um, and the space beside the tuned load is free for the coils' leads and other blocks.

.. image:: images/peggain_core_layout.png

The core measures 336.7 by 154.6 um, and the lvs check gives an area of 52,054 um², of which the MIM capacitors take 83%. Ccouple and Creturn form two rows of four 65 by 65 um units, with the active band between them. M1 is drawn in two halves of 70 fingers with the two mirror fingers at its centroid and a shorted dummy at each end, so the mirror is common centroid. The mirror is one two-finger device on a shared drain, with floating dummy poly 0.54 um beside each outer finger, as close to M1's 0.51 um pitch as the poly-to-active spacing allows. M2 sits above M1 on a straight d1 bus, and a substrate-tie ring surrounds them. The switch stands on the left in its own NWell, one row of 100 fingers whose left 33 form the mid segment, each segment with its own gate strap and gate resistor. The mode gates sit at the left end of the active band, with the pins' input stages and buffers to their right, hg, mg and en reaching the core's left edge on Metal2, and the wake capacitor over them. Cex, the divider with its header and the bias devices with the pull-down and the rb bypass sit on the right, beside Cin, Cvb and the vcas decap, and the standby shunt stands on the Cin bottom plate above the gate_feed landing with its own vss plate. The wake resistors and the enb and wake_b lines run under the Creturn row. out rises from the middle of M2's drain bus through a via stack to TopMetal2 and runs on a 3 um strap across the Ccouple row to its pad at the top edge. The extraction adds 68.0 fF on g1, 88.3 fF on src, 128.7 fF on d1, 72.7 fF on out and 56.8 fF on gate_feed (sum of the capacitances on each net in Magic's extraction by ``make extracted``).

.. image:: images/tuned_load_layout.png

The tuned load measures 107.26 by 45.01 um (4,828 um²). Csupply is a PMOS capacitor in inversion with its gate on vss and its source, drain and NWell on vload: two rows of 72 fingers, 16.8 by 1 um, with the well tie between the rows. vload sits at vdd in standby, and the PMOS draws about a fifth of the gate current that an NMOS of the same area would. Its 1 um fingers put Rsq L² / (12 A) of channel in series, 0.72 ohm at ss_hot and 0.45 ohm at ss_cold from the channel sheet resistance of the mos_capacitor bench (``signoff sim benches/crossings.toml mos_capacitor``, outside CI). The kit's quasi-static model leaves that resistance out: at 2.5 GHz and tt it gives one 16.8 by 1 um finger 0.055 ohm of series resistance, where Rsq L² / (12 A) gives tens of ohms (single-finger AC run, outside CI). So the channel is in no signed-off figure, and the residue run below inserts it by hand. The extracted tuned load gives 27.9 to 30.1 pF into vload at 100 MHz over the three corners of its configuration (row c_vload, 26 to 34 pF). Cout is a 22 by 22 um MIM unit at the middle of the bottom edge, and rdamp (rppd, 50 by 0.5 um) runs along the top edge. The same extraction adds 7.1 fF on out and 30.5 fF on rfout.

Resistance that extraction does not see
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The signed-off figures come from capacitance-only extraction and the kit's quasi-static MOS model, so they leave out the via stacks of the g1 and src paths and the channel of every MOS capacitor. ``make residue`` (outside CI) copies both merged netlists with these resistances inserted (layout/residue_netlist.py) and runs sparams, noise and mid_gain on the copies beside the same runs on the merged netlists, with 1 nH and 0.2 ohm of supply wiring. The g1 and src paths (2.11 and 0.38 ohm, measured on the GDS by layout/paths.py) go in series with M1. Each MOS capacitor gets Rsq L² / (12 A) in series, with the channel sheet resistance of 20.8 kohm/sq at ss, 1.08 V and 125 C, the largest of the corners, at every corner. For Csupply that is 0.72 ohm. The core holds no MOS capacitor.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - fs_hot
   * - high-gain S21, worst over 2.3 to 2.7 GHz (dB)
     - 15.17 / 14.86
     - 12.86 / 12.58
     - 14.54 / 14.24
     - 13.01 / 12.73
   * - high-gain noise figure at 2.5 GHz (dB)
     - 1.71 / 1.76
     - 2.39 / 2.45
     - 1.40 / 1.44
     - 2.34 / 2.40
   * - gain step, high to low, at 2.5 GHz (dB)
     - 8.70 / 8.71
     - 7.47 / 7.48
     - 7.02 / 7.04
     - 7.99 / 8.00
   * - step from high to mid gain (dB)
     - 4.24 / 4.24
     - 3.29 / 3.29
     - 3.12 / 3.13
     - 3.60 / 3.60
   * - step from mid to low gain (dB)
     - 4.47 / 4.47
     - 4.18 / 4.18
     - 3.90 / 3.91
     - 4.39 / 4.39
   * - high-gain S11, worst over the band (dB)
     - -11.36 / -11.50
     - -9.14 / -9.21
     - -9.85 / -9.92
     - -9.12 / -9.19
   * - mid-gain S11, worst over the band (dB)
     - -13.09 / -12.88
     - -10.06 / -10.11
     - -10.84 / -10.89
     - -10.16 / -10.21

Each cell gives the merged netlists first and the copies with the resistances second (``make residue`` on the extracted blocks of commit 883c694). The resistances lower the high-gain S21 by 0.28 to 0.32 dB and the mid-gain S21 by 0.33 to 0.37 dB and raise the noise figure by at most 0.06 dB, while every step moves by under 0.02 dB, because the channel of Csupply lies in the tank in every state alike. Every row still holds with the resistances in.

layout/peggain_core.py and layout/tuned_load.py draw the blocks with the PDK's PCells, and layout/write_lef.py writes a LEF abstract of each from its GDS, with the pins on their labelled shapes and the rest as obstructions. Both blocks pass the PDK's DRC decks with no error and match their netlists in LVS, signoff's lef check passes on both abstracts, and layout/rules.py finds no LU.b or wide-metal spacing violation.

Large signals
-------------

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Max
     - Unit
     - Worst corner
     - Worst crossing, and one dB higher
   * - Available input power at rfin, high gain
     - -11
     - dBm
     - 1.479 V, VDS of M2 at ff_cold
     - 1.561 V, VDS of M2 at sf, 1.32 V, -40 C, bcs; 1.623 V at -10 dBm
   * - Available input power at rfin, mid gain
     - -4
     - dBm
     - 1.452 V, VGS of Msw_mid at ff_cold
     - 1.566 V, VDS of M2 at sf, 1.32 V, -40 C, bcs; 1.608 V at -3 dBm
   * - Available input power at rfin, low gain
     - -2
     - dBm
     - 1.533 V, VGB of M1 at ss_cold
     - 1.536 V, VGB of M1 at sf, 1.32 V, -40 C, bcs; 1.628 V at -1 dBm
   * - Available input power at rfin, standby
     - +5
     - dBm
     - 1.494 V, VDS of M2 at ff_cold
     - 1.501 V, VDS of M2 at sf, 1.32 V, -40 C, bcs
   * - Supply voltage vdd
     - 1.32
     - V
     - the top of the operating range; no run goes above it
     -

The limit is 1.6 V of VGS, VGD, VGB or VDS on any transistor of the core, which is the safe-operating limit that the PDK's MOS parameter library gives the sg13_lv devices. Each gain state's rating is the highest whole dBm at which every corner and every crossing of the ranges stays within it. The corner figures come from the stress bench on the extracted core in the whole sign-off run (benches/stress.sp: a 2.5 GHz tone at the rated input, 1 nH and 0.2 ohm of supply wiring, peaks over 20 settled periods), whose rows stress_hg, stress_mg, stress_lg and stress_standby hold every corner at 1.6 V or less. The crossing figures come from ``make crossings``, and the figures one dB higher from the same bench at the binding crossing with the input raised (``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --at pin_mg_dbm=-3``), both outside CI and recorded on the Crossings page. In low gain the steered current leaves M1's gate swing as in high gain, and M1's gate rises highest where the slow NMOS or the cold corner holds g1 high. The standby rating is the transmit leakage that a TDD modem puts on rfin. In standby the largest voltage is M2's VDS, with out near vdd, and M1's gate stays under 0.89 V of VGS.

Each rating is the peak envelope power of the available input, because the stress bench drives a single tone and its peak voltages set the device voltages. A modulated input must keep its envelope peaks within the rating, so its average power must stay below the rating by its crest factor. An OFDM signal with a crest factor of 10 dB may reach an average of -21 dBm in high gain, -14 dBm in mid gain, -12 dBm in low gain and -5 dBm in standby.

The ratings hold over mismatch at the binding crossing. ``make ratings`` (outside CI) runs the stress bench at sf, 1.32 V, -40 C with bcs passives with 20 fixed mismatch samples in high gain at -11 dBm and in mid gain at -4 dBm. Every sample holds 1.6 V, and in every sample the largest voltage is M2's VDS: 1.527 to 1.598 V in high gain (mean 1.560 V, standard deviation 19 mV) and 1.550 to 1.591 V in mid gain (mean 1.565 V, 11 mV), on the extracted core (Crossings page). The high-gain rating keeps 2.4 mV at its worst sample and lies 2.1 standard deviations above the mean. If the spread is normal, about 2% of parts pass 1.6 V at -11 dBm at that crossing, which 20 samples cannot rule out.

VDB and VSB are printed beside the rows but do not set a rating. The output sits near vdd, so M2's VDB reaches 2.34 V in high gain at ff_cold at -11 dBm and 2.00 V at tt, and the bypass of rb, whose well sits at vdd, reaches 2.07 V of VDB in standby at ff_cold. The PDK gives its 3.3 V devices the same 1.6 V VDB limit while their VDS limit is 3.0 V, and its junction breakdown parameters are 10 V, so 1.6 V of VDB is not a junction limit. Taken as one, it would bind M2 near -20 dBm in high gain at ff_cold.

Supply current under drive
~~~~~~~~~~~~~~~~~~~~~~~~~~

The current drawn from the supply, reference included, rises with drive because M1 rectifies. The figures come from the stress bench in the same sign-off run. At tt the IP draws 6.9 mA without signal. In standby at +5 dBm the reference is off and the supply current stays under 0.1 mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - High gain at -11 dBm (mA)
     - Mid gain at -4 dBm (mA)
     - Low gain at -2 dBm (mA)
     - Standby at +5 dBm (mA)
   * - tt
     - 7.74
     - 11.44
     - 14.63
     - 0.015
   * - ss_hot
     - 7.28
     - 9.20
     - 10.79
     - 0.035
   * - ss_cold
     - 7.51
     - 10.01
     - 12.37
     - 0.011
   * - ff_cold
     - 7.99
     - 13.62
     - 17.60
     - 0.011
   * - fs_hot
     - 7.25
     - 9.68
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
     - -15.9 (fs_hot)
     - dBm
   * - 3.5 GHz
     - -7.1
     - -8.5 (ff_cold)
     - dBm

At the crossings of the ranges the 1.9 GHz level falls to -16.1 dBm (ff, 1.08 V, 125 C), and the 3.5 GHz level stays above -8.5 dBm (Crossings page). The pre-selection filter ahead of rfin must hold a blocker at 1.9 GHz below -16.1 dBm and one at 3.5 GHz below -8.5 dBm at rfin, less the desensitisation margin of the receiver's own budget. The ratings above were found with a tone at 2.5 GHz and were not run with tones outside the band.

Bias reference
~~~~~~~~~~~~~~

The iref pin sinks the 100 uA reference into Mref through the replica cascode. With a 1.08 V supply the pin sits at 0.838 V at ss_cold, 0.753 V at tt and 0.715 V at ff_cold, so the reference source must work with 0.24 V across it at ss_cold. If the reference drops out and returns with a 10 ns edge while en stays high, the high-gain output comes within 0.5 dB of its final value in 541 ns at ss_cold, 486 ns at tt and 378 ns at ff_cold, because g1 then recharges through rb into Cin and M1's gate with a time constant of about 130 ns. The rb bypass acts only on waking from standby, which is why the reference must reach 100 uA on the same edge as en (Standby). These figures come from the reference bench on the extracted core and tuned load (``signoff sim signoff/peggain.toml reference --corner ss_cold,tt,ff_cold --at vdd=1.08``), a run outside CI after the tuned load was drawn.

Open items
----------

Every row of the specification and every own row is met on the extracted core and tuned load at every corner, and both sign-off configurations end SIGNOFF PASS. The whole CI run of commit 4c1389f, on 2026-12-25, took 14 minutes 37 seconds on 8 cores and 4,981 CPU-seconds. The same benches in a fresh-clone run of commit 769e09c, which changed only documents, took 31 minutes 14 seconds and 10,728 CPU-seconds on a slower machine, over the specification's aim of 30 minutes, and that aim stands open in the pending list of the sign-off. The plan's budget of gm2 ro2 of 40 was not reached (19 at tt and 16 to 21 at ss_hot and ff_cold, from the schematic's device probes at the operating point), and the wiring on g1 is 68.0 fF against the plan's 25 fF, of which about 20 fF is the poly of M1's gate and about 17 fF lies between the landings and src. Neither moves a row of the specification out of its limits. The behavioural model has no standby state and draws no supply current, and its compression is fitted in the IP's own load. The strap between the blocks is in the xschem testbench but not in the simulated netlists of the sign-off.
