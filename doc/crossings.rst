Crossings
=========

The five corners of the locked limits hold the process, supply and temperature extremes that the specification binds. Before the corners are closed, the short benches (sparams, noise, p1db and power) are run once more, outside CI, at the crossings of the ranges that those corners leave out. The crossings are defined in benches/crossings.toml and run with ``make crossings``. Every figure below comes from the extracted core (the merged extraction that the sign-off uses, with Magic's capacitance) with the coils and the tuned load as schematics, in the run of 2026-12-24 after the coil landings were drawn and the input was re-centred (Lg of 8.7 nH). The sparams figures are the worst over the ten supply-wiring cases of the project's own rows (0.1 to 1 nH, 0.05 and 0.2 ohm).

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
     - 15.61
     - 9.37 to 9.42
     - -12.0 / -11.5
     - 3.5 / 30
     - 1.29
     - -4.5
     - 9.07
   * - sf, 1.32 V, -40 C, passives bcs
     - 16.22
     - 9.44 to 9.51
     - -12.0 / -9.3
     - 3.5 / 30
     - 1.27
     - -5.7
     - 9.07
   * - ff, 1.08 V, 125 C
     - 13.94
     - 9.54 to 9.59
     - -10.9 / -11.7
     - 4.6 / 31
     - 2.18
     - -6.9
     - 7.54
   * - ss, 1.32 V, -40 C, passives wcs
     - 14.79
     - 8.31 to 8.34
     - -10.3 / -12.8
     - 3.3 / 22
     - 1.32
     - -4.0
     - 9.06
   * - ss, 1.08 V, 125 C, passives bcs
     - 14.39
     - 7.79 to 7.86
     - -11.7 / -9.3
     - 4.7 / 18
     - 2.22
     - -8.5
     - 7.46
   * - ff, 1.32 V, -40 C, passives wcs
     - 14.97
     - 9.68 to 9.72
     - -10.2 / -13.0
     - 3.9 / 37
     - 1.30
     - -3.9
     - 9.19

Every row of the specification holds at every crossing. The closest figure is the low-gain S11 of sf at 1.32 V and -40 C with bcs passives and of ss at 1.08 V and 125 C with bcs passives (-9.3 dB against -7 dB), where the smaller MIM capacitances and the low-gain Miller shift move the input resonance up. The settle bench was not run at the crossings, because it settles in under 8 ns at every corner of the whole run, against a limit of 1000 ns.

Headroom
--------

``make headroom`` reads the drain-source voltage and the PSP saturation voltage (vdss) of M1 and M2 at the end of a 200 ns transient in high gain, from the schematic's device probes. The same drain voltages, read from node voltages on the extracted core (drain_voltages bench), agree with the schematic to the fifth digit at every corner and crossing, since the extraction adds only capacitance. The plan asks for vdss + 0.1 V.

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
