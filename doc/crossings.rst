Crossings
=========

The five corners of the locked limits hold the process, supply and temperature extremes that the specification binds. The benches that a gain state, a pin level or a rating depends on are run once more, outside CI, at the crossings of the ranges that those corners leave out. The crossings are defined in benches/crossings.toml and run with ``make crossings``. Every figure below comes from the extracted core and the extracted tuned load (the merged extractions that the sign-off uses, with Magic's capacitance) with the coils as schematics, in the run of 2026-12-24 after the tuned load was drawn, with the ratings of -11 dBm in high gain, -4 dBm in mid gain and -2 dBm in low gain. The sparams figures are the worst over the ten supply-wiring cases of the project's own rows (0.1 to 1 nH, 0.05 and 0.2 ohm).

Small signals
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - High-gain S21 min (dB)
     - Step (dB)
     - S11 high / low gain (dB)
     - K min high / low gain
     - NF (dB)
     - Input P1dB, low gain (dBm)
     - Power (mW)
   * - sf, 1.32 V, -40 C
     - 15.55
     - 9.37 to 9.43
     - -11.7 / -11.5
     - 2.9 / 57
     - 1.35
     - -4.5
     - 9.07
   * - sf, 1.32 V, -40 C, passives bcs
     - 16.36
     - 9.47 to 9.54
     - -12.1 / -9.3
     - 3.1 / 50
     - 1.34
     - -5.7
     - 9.07
   * - ff, 1.08 V, 125 C
     - 13.64
     - 9.70 to 9.76
     - -10.6 / -11.7
     - 4.6 / 57
     - 2.29
     - -6.2
     - 7.02
   * - ff, 1.32 V, 125 C
     - 14.02
     - 10.60 to 10.67
     - -10.9 / -11.3
     - 4.6 / 69
     - 2.25
     - -3.8
     - 8.94
   * - ss, 1.32 V, -40 C, passives wcs
     - 14.68
     - 8.30 to 8.35
     - -10.1 / -12.5
     - 2.3 / 53
     - 1.38
     - -3.9
     - 9.06
   * - ss, 1.08 V, 125 C, passives bcs
     - 14.36
     - 7.81 to 7.88
     - -12.0 / -9.4
     - 4.6 / 32
     - 2.31
     - -8.5
     - 7.44
   * - ff, 1.32 V, -40 C, passives wcs
     - 14.87
     - 9.68 to 9.73
     - -10.0 / -12.7
     - 3.8 / 64
     - 1.36
     - -3.8
     - 9.19

Every row of the specification holds at every crossing. The closest figure is the low-gain S11 of sf at 1.32 V and -40 C with bcs passives (-9.3 dB against -7 dB), where the smaller MIM capacitances and the low-gain Miller shift move the input resonance up. The settle bench was not run at the crossings, because it settles in under 8 ns at every corner of the whole run, against a limit of 1000 ns.

Mid gain and standby
--------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step high to mid / mid to low (dB)
     - Mid-gain S11 (dB)
     - Mid-gain K min
     - Mid-gain NF (dB)
     - Slowest toggle to a neighbouring state (ns)
     - Standby, pins at the rails / logic levels (uA)
     - Wake (ns)
   * - sf, 1.32 V, -40 C
     - 4.99 / 4.44
     - -12.6
     - 18.2
     - 2.74
     - 4.08
     - 0.33 / 0.36
     - 106
   * - sf, 1.32 V, -40 C, passives bcs
     - 5.21 / 4.32
     - -10.1
     - 17.6
     - 2.67
     - 3.72
     - 0.33 / 0.36
     - 87
   * - ff, 1.08 V, 125 C
     - 4.89 / 4.87
     - -12.6
     - 17.4
     - 4.20
     - 4.72
     - 1.41 / 2.11
     - 108
   * - ff, 1.32 V, 125 C
     - 5.69 / 4.98
     - -12.6
     - 21.1
     - 4.46
     - 4.04
     - 2.27 / 4.18
     - 100
   * - ss, 1.32 V, -40 C, passives wcs
     - 4.01 / 4.34
     - -11.4
     - 13.5
     - 2.56
     - 4.75
     - 0.07 / 0.07
     - 139
   * - ss, 1.08 V, 125 C, passives bcs
     - 3.58 / 4.29
     - -10.3
     - 11.9
     - 3.58
     - 5.02
     - 0.09 / 0.11
     - 99
   * - ff, 1.32 V, -40 C, passives wcs
     - 5.20 / 4.52
     - -11.6
     - 21.7
     - 2.93
     - 4.28
     - 0.55 / 0.79
     - 129

Every own row of mid gain and standby holds at every crossing. The high-to-mid step is largest where the fast process meets high supply and heat (5.69 dB against 6 dB at ff, 1.32 V, 125 C), and the mid-gain noise figure comes closest there too (4.46 dB against 4.5 dB). Standby current is largest at the same crossing, 2.27 uA with the pins at the rails and 4.18 uA at the logic levels (en and mg at 0.3 vdd, hg at 0.7 vdd), mostly the gate current of Csupply and the crossover of the mode pins' input stages, against 10 uA. The rows on standby current at tt alone (1 uA) are not judged at the crossings.

Large signals
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - High gain at -11 dBm (V)
     - Mid gain at -4 dBm (V)
     - Low gain at -2 dBm (V)
     - Standby at +5 dBm (V)
     - Blocker at 1.9 / 3.5 GHz (dBm)
   * - sf, 1.32 V, -40 C
     - 1.419
     - 1.468
     - 1.518
     - 1.486
     - -13.8 / -6.5
   * - sf, 1.32 V, -40 C, passives bcs
     - 1.561
     - 1.566
     - 1.536
     - 1.501
     - -13.3 / -7.5
   * - ff, 1.08 V, 125 C
     - 1.122
     - 1.187
     - 1.333
     - 1.191
     - -16.1 / -7.9
   * - ff, 1.32 V, 125 C
     - 1.364
     - 1.440
     - 1.389
     - 1.424
     - -15.2 / -7.1
   * - ss, 1.32 V, -40 C, passives wcs
     - 1.365
     - 1.451
     - 1.518
     - 1.461
     - -13.7 / -5.3
   * - ss, 1.08 V, 125 C, passives bcs
     - 1.244
     - 1.381
     - 1.497
     - 1.258
     - -14.9 / -8.3
   * - ff, 1.32 V, -40 C, passives wcs
     - 1.364
     - 1.436
     - 1.403
     - 1.457
     - -15.2 / -6.4

The voltages are the largest VGS, VGD, VGB or VDS of any transistor of the core at each state's rated input (stress bench), against 1.6 V. The sf, 1.32 V, -40 C crossing with bcs passives binds every gain state. There, M2's VDS reaches 1.623 V at -10 dBm in high gain and 1.608 V at -3 dBm in mid gain, and M1's VGB 1.628 V at -1 dBm in low gain (stress bench at that crossing with the input raised, ``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --at pin_mg_dbm=-3``), so each rating is one dB under those levels. The blocker levels take 1 dB of high-gain desensitisation with a -40 dBm wanted tone, against -20 dBm.

Ratings over mismatch
---------------------

``make ratings`` runs the stress bench at the sf, 1.32 V, -40 C crossing with bcs passives, which binds high and mid gain, with 20 mismatch samples of the PDK's models in each of the two states at its rating. signoff draws the samples from seeds 1 to 20 in every run, so a second run draws the same ones. The figures below come from the extracted core and the extracted tuned load in a run of ``make ratings`` on 2026-12-25. Each is the largest VGS, VGD, VGB or VDS of any transistor of the core against 1.6 V, and in every sample of both states it is M2's VDS. The nominal row is the same crossing without mismatch.

.. list-table::
   :header-rows: 1

   * - Sample
     - High gain at -11 dBm (V)
     - Mid gain at -4 dBm (V)
   * - Nominal
     - 1.5611
     - 1.5656
   * - 1
     - 1.5516
     - 1.5610
   * - 2
     - 1.5976
     - 1.5909
   * - 3
     - 1.5747
     - 1.5668
   * - 4
     - 1.5270
     - 1.5555
   * - 5
     - 1.5636
     - 1.5695
   * - 6
     - 1.5709
     - 1.5597
   * - 7
     - 1.5670
     - 1.5691
   * - 8
     - 1.5581
     - 1.5619
   * - 9
     - 1.5733
     - 1.5710
   * - 10
     - 1.5438
     - 1.5540
   * - 11
     - 1.5268
     - 1.5495
   * - 12
     - 1.5371
     - 1.5516
   * - 13
     - 1.5601
     - 1.5682
   * - 14
     - 1.5788
     - 1.5763
   * - 15
     - 1.5597
     - 1.5551
   * - 16
     - 1.5483
     - 1.5561
   * - 17
     - 1.5512
     - 1.5592
   * - 18
     - 1.5976
     - 1.5843
   * - 19
     - 1.5631
     - 1.5672
   * - 20
     - 1.5492
     - 1.5715

Every sample holds 1.6 V in both states, so the ratings stay at -11 dBm in high gain and -4 dBm in mid gain. In high gain the samples spread from 1.527 to 1.598 V (mean 1.560 V, sigma 19 mV), and the highest two, samples 2 and 18, keep 2.4 mV of margin. In mid gain they spread from 1.550 to 1.591 V (mean 1.565 V, sigma 11 mV). One dB higher the nominal run already exceeds 1.6 V, with M2's VDS at 1.623 V at -10 dBm in high gain and 1.608 V at -3 dBm in mid gain (stress bench at the crossing, ``signoff sim benches/crossings.toml stress --corner sf_cold_bcs --samples 0 --at stress_state=1,2 --at pin_hg_dbm=-10 --at pin_mg_dbm=-3``).

Headroom
--------

``make headroom`` reads the drain-source voltage and the PSP saturation voltage (vdss) of M1 and M2 at the end of a 200 ns transient in high gain, from the schematic's device probes. The same drain voltages, read from node voltages on the extracted core (drain_voltages bench), agree with the schematic to the fifth digit at every corner and crossing, since the extraction adds only capacitance. Each device must keep vdss + 0.1 V of drain-source voltage. The row of ff, 1.32 V, 125 C comes from the two benches run at that crossing alone, in the run of the crossings above. The other rows come from an earlier ``make headroom`` run, before the mode pins' input stages and the drawn tuned load, neither of which is on the bias path of M1 or M2.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - M1 Vds / vdss (V)
     - M1 margin (V)
     - M2 Vds / vdss (V)
     - M2 margin (V)
   * - tt
     - 0.541 / 0.259
     - 0.282
     - 0.582 / 0.201
     - 0.381
   * - ss_hot
     - 0.412 / 0.287
     - 0.125
     - 0.590 / 0.245
     - 0.345
   * - ss_cold
     - 0.373 / 0.247
     - 0.126
     - 0.628 / 0.173
     - 0.455
   * - ff_cold
     - 0.674 / 0.246
     - 0.428
     - 0.570 / 0.178
     - 0.392
   * - fs_hot
     - 0.483 / 0.293
     - 0.190
     - 0.518 / 0.249
     - 0.269
   * - sf, 1.32 V, -40 C
     - 0.604 / 0.243
     - 0.361
     - 0.639 / 0.175
     - 0.464
   * - sf, 1.32 V, -40 C, passives bcs
     - 0.604 / 0.243
     - 0.361
     - 0.640 / 0.174
     - 0.466
   * - ff, 1.08 V, 125 C
     - 0.506 / 0.293
     - 0.213
     - 0.496 / 0.250
     - 0.247
   * - ff, 1.32 V, 125 C
     - 0.717 / 0.282
     - 0.435
     - 0.528 / 0.247
     - 0.282
   * - ss, 1.32 V, -40 C, passives wcs
     - 0.581 / 0.240
     - 0.341
     - 0.660 / 0.173
     - 0.487
   * - ss, 1.08 V, 125 C, passives bcs
     - 0.412 / 0.287
     - 0.125
     - 0.593 / 0.245
     - 0.348
   * - ff, 1.32 V, -40 C, passives wcs
     - 0.674 / 0.246
     - 0.428
     - 0.566 / 0.178
     - 0.389
