Toggle records that end on arrival
----------------------------------

The settle and settle_mid benches place the core, the coils and the output network themselves, as the stress bench does, because signoff maps a probe of an inner net onto the extracted core only where the deck instantiates the core. The mode pin moves at 10 ns. The toggle record ends 305 ns after that, or 405 ns for the toggle to high gain, and the reference run in the destination state lasts 40 ns. The 5 ns beyond 300 cover the half-swing crossing, which lies 0.5 ns after the start of the edge. Both runs write the slow nodes beside the envelope (settle_nodes.txt and settle_final_nodes.txt), and the post scripts print a settling time only for a record that shows arrival:

========================================================  ==============================================================
Condition                                                 Rule
========================================================  ==============================================================
length of the record after the pin's half-swing crossing  at least 300 ns
envelope from the settling time to the end of the record  within 0.5 dB of the final envelope of the reference run
vsw, nsw, vcas, vb (the iref node) and vload at the end   within 2 mV of the same node at the end of the reference run
========================================================  ==============================================================

A node's level is its mean over the last 50 carrier cycles (20 ns) of a record, so the carrier ripple on nsw and vsw does not enter it. A record that fails a condition raises its MeasureError, so the row has no figure and fails. The probes are ``v(xcore.xcascode.vsw)``, ``v(xcore.xcascode.nsw)``, ``v(xcore.vcas)``, ``v(iref)`` and ``v(xoutput.vload)``, and the run logs of every corner show them resolved on the extracted core as ``xcore.xcascode_vsw``, ``xcore.xcascode_nsw``, ``xcore.vcas``, ``iref`` and ``xoutput.vload``.

The lengths were chosen on runs of both benches at ss_cold with the edge at 20 ns, a record to 420 ns and a reference run of 150 ns (``signoff sim`` with ``--at toggle_at=20n --at record_stop=420n --at final_stop=150n``, extracted core). Read at 40 ns, which averages the nodes and the envelope from 20 to 40 ns, each reference run lay within 0.045 mV and 0.0002 dB of its own values at 150 ns, so 40 ns of reference run is enough. Over the ten cycles before 9.5 ns, each record's envelope lay within 0.0003 dB and its nodes within 0.07 mV of the reference run in its start state, so the state before the edge has settled by 10 ns. The toggle to high gain is the slow one. The whole switch turns off and nsw returns through rhold alone, and 300 ns after the edge nsw was still 1.65 mV from the reference run at ss_cold. A copy of the bench with the carrier off and 1 ns steps put nsw 1.58 to 1.80 mV off at that time over the five corners, highest at ff_cold. That record therefore runs 400 ns past the edge.

Each settling time at its binding corner, with the bench before the change (edge at 100 ns, 1.05 us of record and a 150 ns reference run) and after it, from ``signoff sim signoff/peggain.toml BENCH --corner CORNER --samples 0`` on the extracted core:

===========  ========  ==========  =========  ========================
Row          Corner    Before, ns  After, ns  Largest node offset, mV
===========  ========  ==========  =========  ========================
to_lg        ss_cold   5.9841      5.9830     vcas +0.004
to_hg        ss_hot    2.8673      2.8671     nsw +1.218
hg_to_mid    ss_cold   3.3136      3.3133     nsw +0.008
mid_to_hg    ss_cold   2.2623      2.2623     nsw +0.533
mid_to_lg    ss_cold   5.8631      5.8624     nsw +0.019
lg_to_mid    ss_cold   2.4012      2.4010     nsw +0.061
===========  ========  ==========  =========  ========================

Over the five corners the toggle to high gain ends with nsw 1.22 to 1.33 mV from the reference run (1.33 mV at tt and ff_cold), the toggle from mid to high gain with nsw 0.53 to 0.68 mV, and every other toggle with every node within 0.09 mV.

Wake record kept at 1.1 us
--------------------------

The wake record could not be ended on arrival. 50 ns after en rises, nsw lies 640 mV below its awake level at ss_cold and returns through rhold into Ccouple, while wake_delay discharges through its 156 kohm into 1.2 pF. A copy of the wake with the carrier off and 1 ns steps brought each slow node within 2 mV of the awake state at these times after the edge:

========  =========  =========  ================  ==================================
Corner    nsw, ns    vsw, ns    wake_delay, ns    latest of vcas, vb and vload, ns
========  =========  =========  ================  ==================================
tt        1507       839        1215              131
ss_hot    1712       902        1474              160
ss_cold   2086       1308       1429              156
ff_cold   1229       692        992               108
fs_hot    1706       911        1473              160
========  =========  =========  ================  ==================================

A wake record that shows arrival would run about 2.1 us after the edge at ss_cold. At the 0.235 CPU-s per ns of the present record there, that is about 500 CPU-s, over the limit of 5 minutes for one run. The wake record therefore keeps its 1.1 us after the edge, with no arrival check, as before. Only its lead-in was shortened from 100 to 20 ns and its reference run from 150 to 60 ns. Before the edge the standby envelope at 19 ns equals that at 99 ns within 0.002 uV (52.197 uV at ss_cold), and the shorter reference run moves the final envelope by 0.0002 dB. From 200 ns after the edge to the end, the envelope stays within 0.008 dB of the reference run, so the recovery of nsw hardly moves the gain. The supply-current records, the run with the reference left on and the six idle runs are unchanged. They take about 10 s of the bench, and their figures are unchanged to every printed digit.

==========================  ========  ===========  ===========
Figure                      Corner    Before       After
==========================  ========  ===========  ===========
wake_ns                     ss_cold   149.788      149.787
idd_standby_ua              ff_cold   0.55109      0.55109
idd_standby_logic_ua        ff_cold   0.7845       0.7845
==========================  ========  ===========  ===========

CPU time
--------

Each run below was timed from its run folder in a ``signoff sim`` of one bench at one corner with ``-j 1``, and each total is the user and system time of that command under ``/usr/bin/time``, posts included. Two such commands ran side by side on the 8-core machine, which other jobs shared.

========  ============  =============================  ==================  =================
Corner    settle runs   settle_mid runs                Six toggles, CPU-s  standby run, s
          (to_lg,       (hg_to_mid, mid_to_hg,                             (CPU-s)
          to_hg), s     mid_to_lg, lg_to_mid), s
========  ============  =============================  ==================  =================
tt        47, 66        52, 50, 54, 54                 339                 188 (194)
ss_hot    72, 75        59, 55, 57, 57                 389                 213 (219)
ss_cold   60, 70        65, 70, 67, 65                 413                 286 (291)
ff_cold   72, 106       58, 64, 68, 81                 464                 198 (206)
fs_hot    49, 76        50, 46, 50, 66                 350                 217 (224)
========  ============  =============================  ==================  =================

Before the change, the same commands at ``-j 2`` took 939 CPU-s for settle_mid and 411 CPU-s for settle at ss_cold (1350 CPU-s for the six toggles), 465 CPU-s for settle at ss_hot, and 315 and 222 CPU-s for standby at ss_cold and ff_cold. The six toggles now take 339 to 464 CPU-s a corner, and the slowest corner is ff_cold, where the toggle to high gain is the longest run at 106 s. The standby bench still takes 194 to 291 CPU-s, since its wake record alone takes about 260 s at ss_cold.

Toggle records over their CPU time at ff_cold
---------------------------------------------

The first cut put the edge at 20 ns and ran the reference run for 50 ns. The six toggles then took 481 CPU-s at ff_cold, against 407 at tt, 430 at ss_hot, 410 at ss_cold and 369 at fs_hot (the same commands as above). The lead-in went to 10 ns and the reference run to 40 ns, which the measurements above cover, and ff_cold came to 464 CPU-s. ss_cold took 410 and 413 CPU-s in the two cuts, although the second simulates 120 ns less, so a difference of a few percent lies within the spread that the shared machine gives.
