Model bench and cubic gm
========================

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
