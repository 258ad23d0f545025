# measure

The measure package turns the output files of the peggain testbenches into sign-off figures. After each ngspice deck has run, the sign-off tool starts the matching post script from the project root, for example `python3 -m measure.post_sparams`. The script reads the deck's files from the folder named in `SIGNOFF_DIR` (the current directory when it is unset) and prints one line `name = number` for each figure. Lines without an equals sign carry extra information, such as the frequency of a worst point, and are not figures.

## Figures

| Script | Figure | Definition |
| --- | --- | --- |
| post_sparams | s21_hg_min_db | lowest high-gain S21 over 2.3 to 2.7 GHz, both edges included |
| post_sparams | step_db | high-gain S21 less low-gain S21 at exactly 2.5 GHz |
| post_sparams | s11_hg_max_db, s11_lg_max_db | highest S11 over 2.3 to 2.7 GHz |
| post_sparams | k_hg_min, k_lg_min | lowest Rollett K over the wide sweep |
| post_sparams | delta_hg_max, delta_lg_max | highest \|S11 S22 - S12 S21\| over the wide sweep |
| post_noise | nf_hg_db | noise figure at 2.5 GHz for a 290 K source |
| post_p1db | ip1db_lg_dbm | available input power at which the gain is 1 dB below the gain at the lowest power |
| post_spread | s21_hg_spread_db | highest less lowest high-gain S21 at 2.5 GHz over the nine supply and temperature points |
| post_settle | to_lg_ns or to_hg_ns | time from the mode toggle until the output envelope stays within 0.5 dB of its final value |
| model_bench | s21_error_hg_db, s21_error_mg_db, s21_error_lg_db | magnitude of the model's S21 less the transistors' S21 at 2.5 GHz, same coils and match |
| model_bench | s21_band_error_*_db, s21_phase_error_*_deg | largest magnitude of that difference over 2.3 to 2.7 GHz, and the phase difference at 2.5 GHz |
| model_bench | s21_*, s11_*, s12_*, s22_* of model and transistor, in dB | the S-parameters at 2.5 GHz that are compared, in each state |
| model_bench | nf_error_*_db, nf_band_error_*_db, nf_model_*_db, nf_transistor_*_db | noise figure of model and transistors at 2.5 GHz, their difference there and its largest magnitude over the band |
| model_bench | ip1db_error_*_db, ip1db_model_*_dbm, ip1db_transistor_*_dbm | input P1dB of model and transistors on a grid of 13 powers of -30 to 0 dBm, of which only the lowest and those around the 1 dB point are run, and their difference |
| model_bench | iip3_cubic_*_dbm | the intercept that each state's cubic implies at the gate, referred to the available power behind the matched source |
| model_bench | card_parameter_change_pct | the largest relative change of any parameter between the corner's committed card and the fitted card |
| model_bench card | card_error_db, card_parameter_change_pct | S21 at 2.5 GHz of the committed card less that of the card fitted from the small-signal and noise runs alone, largest over the states, and the largest relative change of a small-signal or noise parameter |
| model_bench | iip3_lg_dbm | low-gain IIP3 of the model from two tones of -30 dBm at 2.495 and 2.505 GHz, at tt only |
| post_two_tone | iip3_lg_dbm | the same from the two-tone transistor run of benches/two_tone.sp, outside CI |
| post_stress | vmax_hg_v, vmax_mg_v, vmax_lg_v, vmax_standby_v | largest peak of \|VGS\|, \|VGD\|, \|VGB\| or \|VDS\| of any transistor of the core over the last 20 carrier periods, at the state's rated input; a run prints the figures of its own state alone |
| post_stress | vdb_*_v | largest peak of \|VDB\| or \|VSB\| over the same periods, printed and not judged |
| post_stress | idd_*_ma | mean supply current over the same periods, reference included |
| post_blocker | b1db_1g9_dbm, b1db_3g5_dbm | available blocker power at 1.9 or 3.5 GHz at which the high-gain gain of a -40 dBm wanted tone at 2.5 GHz is 1 dB below its gain without blocker |
| post_reference | v_iref_v | voltage of the iref pin with the 100 uA reference and a 1.08 V supply, outside CI |
| post_reference | recovery_ns | time from the middle of the reference's 10 ns return edge until the output envelope stays within 0.5 dB of its final value, outside CI |

## Input files

| File | Written by | Content |
| --- | --- | --- |
| hg_band.s2p, lg_band.s2p | `wrs2p` after `sp lin 41 2.3g 2.7g` | Touchstone 1.1, `# Hz S RI R 50`, port 1 at rfin and port 2 at rfout |
| hg_wide.s2p, lg_wide.s2p | `wrs2p` after `sp dec 400 99.662091meg 20g` | as above, first point at 0.1 GHz or below, last point at 20 GHz |
| noise_hg.txt | `wrdata noise_hg.txt inoise_spectrum` from the noise1 plot | header `frequency inoise_spectrum`, 41 lines from 2.3 to 2.7 GHz, one of them at 2.5 GHz |
| p1db_powers.txt | `echo` in the sweep loop | one available input power in dBm a line, rising |
| p1db_0.txt, p1db_1.txt, ... | `wrdata p1db_N.txt v(rfout)` | header `time v(rfout)`, one file for each line of p1db_powers.txt |
| spread.txt | `echo` in the supply and temperature loop | header `supply_volts celsius s21_db`, nine lines |
| settle.txt | `wrdata settle.txt v(rfout) v(hg)` | header `time v(rfout) v(hg)`, a single mode toggle |
| settle_final.txt | `wrdata settle_final.txt v(rfout)` | header `time v(rfout)`, a run held in the destination mode |
| stress_pin.txt | `echo` of the deck's parameters | header `stress_state pin_dbm`, one line with the state's code (1 high gain, 2 mid gain, 3 low gain, 4 standby) and its rated input in dBm |
| stress_hg.txt, stress_mg.txt, stress_lg.txt or stress_standby.txt | `wrdata` after the state's run, one file a run | header `time`, the core's nets (d1, g1, src, out, vcas and the rest of the deck's list) and `isupply`, node voltages of the core and the current drawn from the supply, 20 carrier periods or more |
| blocker_none.txt | `wrdata blocker_none.txt v(rfout)` | header `time v(rfout)`, the wanted tone alone |
| blocker_1g9_levels.txt, blocker_3g5_levels.txt | `echo` in the level loop | one available blocker power in dBm a line, rising |
| blocker_1g9_0.txt, blocker_3g5_0.txt, ... | `wrdata blocker_1g9_N.txt v(rfout)` | header `time v(rfout)`, one file for each line of the matching levels file |
| reference.txt | `wrdata reference.txt v(rfout) v(step)` | header `time v(rfout) v(step)`, where v(step) rises from 0 to 1 as the reference returns |
| reference_final.txt | `wrdata reference_final.txt v(rfout) v(iref) v(supply)` | header `time v(rfout) v(iref) v(supply)`, a run with the reference on throughout |

Every `wrdata` file must be written with `set wr_singlescale` and `set wr_vecnames`, and the header must name exactly the columns listed. The `wrs2p` command writes nothing unless the reference vector exists, so the deck must set it with `.csparam Rbase=50` or with `let Rbase = 50` after each `sp`. In the written file the forward gain sits in the S21 columns.

## Methods

S-parameters are read with scikit-rf after every data line has been checked for nine finite numbers and a rising frequency. Worst points are searched without interpolation, and a band edge or a spot frequency must lie within 1 Hz of a grid point.

The noise figure is F = 1 + vn²/(4 k T0 Rs) with T0 = 290 K and Rs = 50 ohm, where vn is the input-referred noise density of ngspice. Both port resistors of the noise deck must be noiseless (`noisy=0`), so the source noise is counted once at 290 K whatever the circuit temperature.

The fundamental of a transient is found by a single-bin DFT over whole carrier periods after the record has been resampled onto a uniform grid with a cubic spline, because the ngspice time step is not uniform. For compression, the last 20 periods of each record are used and the output power is A²/(2 · 50 ohm). The 1 dB point is interpolated linearly between the two sweep points that bracket it.

For settling, the envelope is the fundamental of every whole carrier period from the start of the record, placed at the period centre. The toggle is the first time v(hg) crosses half of its swing between the first and the last sample, and a falling v(hg) gives to_lg_ns. The final envelope is the mean over the last 50 periods of settle_final.txt. The settling time is taken where the envelope last enters the ±0.5 dB band, interpolated between period centres. Note that a one-period DFT reads a changing amplitude up to a period/(4π) late, which is 32 ps at 2.5 GHz.

The model bench is a command rather than a post script. It copies the sign-off header and the extracted core into its run folder, runs the decks of benches/model/ with ngspice, fits the model's parameters with model_fit and writes them to model_card.spice, then runs the comparison. In each state the two-port of the core with Ls from g1 to out gives the input branch (y11 + y12), the feedback capacitance (y12), the output (y22 + y12), and the share and lag of the forward path ((y21 - y12) over the gate voltage); gm1 comes from the current through Ls less the current into g1 in high gain, and cfeed from the admittance at gate_feed less that of Cin alone. The noise densities solve a two by two system: the transistors' output noise with a matched and with an open source, against the model's output noise per unit density of each source in the same fixtures, by non-negative least squares. gm3 is set from the drive at which the core's loaded output, driven behind the matched source, has fallen 1 dB, interpolated on a log scale of drive: with V1 the gate amplitude there, gm3 = share·gm1·(1 - 10^(-1/20)) / (0.75·V1²). The compression runs and the P1dB comparison search a fixed grid of levels one run at a time, stepping from a starting level until the 1 dB drop is bracketed. `python3 -m measure.model_bench card` (bench model_card) runs the small-signal and noise fit alone and compares the committed card with it. Two-tone amplitudes are found by a least-squares fit of a cosine and a sine at each tone and product over the last 200 ns, which holds whole cycles of all four. model_cards copies the fitted card of each corner from a sign-off run into model/.

For the terminal voltages, the node voltages of the last 20 carrier periods are read as sampled, and each local maximum of a terminal-voltage difference is lifted to the vertex of the parabola through it and its two neighbours, because the stress deck lets truncation error set the step over the settling and holds it near 1.8 ps only over the record. Each transistor's peaks are taken from its drain, gate, source and bulk nets as drawn in the schematic, with vss at 0 V, and the magnitude is used, so an NMOS and a PMOS are judged alike. The two mirror units share every net and are read as one device (mref), and the dummy fingers, which sit wholly on vss, are left out. The mean supply current is the mean of the resampled current over the same whole periods.

The blocker figures use the same single-bin DFT at 2.5 GHz over the last 25 periods (10 ns). These hold 19 periods of the 1.9 GHz blocker and 35 of the 3.5 GHz one, so neither blocker nor any of their products leaks into the wanted bin. The gain drop is the wanted output power of the run without blocker less that at each level, and the 1 dB point is interpolated linearly between the two levels that bracket it. The lowest level of each sweep is far below compression, and its note shows how far the wanted gain moves from the reference run, which checks that the tank and the bias have settled.

For the reference recovery, the step is where v(step) crosses half its swing, which is the middle of the 10 ns edge, and the settling time is found as for the mode toggle against the mean envelope of the last 50 periods of reference_final.txt. v_iref_v is the mean of v(iref) over the same 50 periods.

The carrier of post_p1db, post_settle, post_stress and post_reference, and the wanted tone of post_blocker, is 2.5 GHz and can be changed with `--frequency` (in Hz).

## Failures

A script exits with status 1 and prints nothing to stdout when an input file is missing, empty or garbled, or when a measure cannot be made. The message on stderr names the file and, for a bad line, the line number. Typical causes are listed below.

| Message | Cause |
| --- | --- |
| file not found | the deck did not write the file, or SIGNOFF_DIR points elsewhere |
| expected 9 columns, found 8 | a truncated Touchstone line |
| header reads ..., expected ... | the deck wrote other vectors or omitted `wr_vecnames` |
| no frequency point at 2.5 GHz | the band sweep does not hit 2.5 GHz exactly |
| gain falls only ... dB up to ... dBm | the power or blocker sweep stops before 1 dB of gain drop |
| level does not rise through the sweep | the powers or levels file is out of order |
| record holds ... whole cycles, ... are needed | the deck saved too short a record |
| envelope is still ... dB from its final value | the toggle run is too short to settle |

## Tests

The tests run with `python3 -m pytest -q tests` from the project root and need ngspice and OpenVAF on the path. Their decks use ideal resistors and controlled sources only. The known answers are a 50 ohm Π pad with S21 = 0.5 (K = 2.125, |Δ| = 0.25, noise figure 7.09 dB at 125 °C), series and shunt resistors for every post_sparams figure, a published transistor stability example, a cubic amplifier for the 1 dB point, exponential envelope steps for settling and for the reference recovery, synthetic node voltages with known peaks and a known mean current for the stress figures, and a synthetic table of gain drops under a strong blocker for the blocker figures.
