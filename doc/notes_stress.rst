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
