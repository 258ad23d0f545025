# peggain

peggain is a low-noise amplifier for the 2.3 to 2.7 GHz receive path of a fixed-wireless TDD modem, built in IHP SG13G2 with the 1.2 V sg13_lv devices. An inductively degenerated common-source device (M1) drives an NMOS cascode (M2) into a tuned load, and an L-match brings the output to 50 ohm. Static CMOS pins select high, mid or low gain (hg, mg) and standby (en). In the lower gain states a PMOS switch in triode, AC-coupled from the cascode source and split into a mid segment and the rest, takes part of the signal current while the cascode stays on. The input device and the input match do not see the state change, so every state shares one input match. In standby the IP draws leakage only and shunts its input, and it wakes within 150 ns after a long standby. The amplifier works from 1.08 to 1.32 V and from -40 to 125 C.

```
 peggain_core (drawn)                                                tuned_load (drawn)
 rfin ─ Cin ─ gate_feed ═Lg═ g1 ─┬─ M1 ── d1 ── M2 ── out ── strap ── out ─┬─ Cout ── rfout ─┬─ rfout
                                 │ src═Ls═vss     │ vcas                 Lload             Lout
                              rb ┤                │                      vload ─ Csupply   to vss
        bias mirror ◄ iref      cascode divider                           rdamp to vdd
        d1 ─ Ccouple ─ nsw ─┬─ Msw_mid ──┬─ vsw ─ Creturn to vss
                            └─ Msw_rest ─┘ rfeed to vdd
        hg, mg, en ─ mode gates ─ rgate_mid, rgate_rest; enb to the standby devices
```

Two blocks are drawn: peggain_core holds everything but the coils and the tuned load, and tuned_load holds Cout, Csupply and rdamp. The coils Lg, Ls, Lload and Lout (═ above) stand outside both blocks and land on their TopMetal2 pads, and the integrator draws the short TopMetal2 strap between the two out pads. The switch returns its signal current to vss through Creturn on a local rail (vsw) that is fed from vdd through rfeed, and Lload returns through Csupply on a second local rail (vload) fed through rdamp. So neither the gain step nor the tank depends on the supply wiring of the chip. Coils are lumped models (netlist/coil.sp) with a Q of 10 at 2.5 GHz. The subcircuit peggain (netlist/peggain.sp) places both blocks with the coils as ideal elements and is a simulation wrapper for the benches, not a block to place.

## Getting started

On a machine that has the tools listed under Tools, two commands cover the work, in this order. Each sets itself up: it installs the Python packages of requirements.txt, draws both blocks, extracts them and compiles the model before it simulates.

1. `make typical` runs every bench of the sign-off at the typical corner, without mismatch, in about 4 minutes on 8 cores from a fresh clone, and ends by printing the table of results (build/typical/spec/table.md).
2. `make test` runs what CI runs: the pytest suite, the xschem testbench and the model's example deck, the rule and path scripts on the GDS, and `signoff run` on both configurations at every corner and mismatch sample, in about 11 minutes on 8 cores. It ends by printing each configuration's table of results and the pending list, which reads "none" when it is empty. Only a SIGNOFF PASS line from `signoff` is a sign-off.

A clone that stands alone shows signoff's lock check as not applicable, with the words "there is no ../shared/lock". That check compares signoff/peggain.limits.toml with the locked copy of the limits kept beside the project, which CI has and a plain clone does not.

## Results

Every figure below comes from one whole run of `.ci/run` on commit 4c1389f in a fresh clone with an empty HOME on 2026-12-25, which took 14 minutes 37 seconds on 8 cores and 4,981 CPU-seconds (user and system, children included, by `/usr/bin/time`). `make typical` took 3 minutes 18 seconds of it. In an earlier fresh clone, which gave the same figures, the same command run again took 781 CPU-seconds. The run covers the five corners of the locked limits and 20 mismatch samples at tt. The core and the tuned load are simulated as extracted from their layouts (one instance per transistor with Magic's capacitance), and the coils as schematics. signoff's table labels these rows "met on the schematic", although its netlists folder holds both blocks as the project's extracted netlists. The model rows compare the behavioural model with the same extracted blocks. The worst corner is named. Only a SIGNOFF PASS from `signoff` is a sign-off, and both configurations, the whole circuit's and the drawn blocks', end SIGNOFF PASS. The pending list (signoff/pending) holds one row, ci_time: on a slower machine the last fresh-clone run missed the aim of 30 minutes and the CPU budget (Commands). The datasheet is doc/datasheet.rst.

| figure | limit | tt | worst | worst corner |
|---|---|---|---|---|
| high-gain S21, 2.3 to 2.7 GHz | 11 dB min | 15.2 dB | 12.9 dB | ss_hot |
| high-gain S21, 20 mismatch samples at tt | 11 dB min | | 14.8 dB | sample 11 |
| high-gain S21, 0.1 to 1 nH of supply wiring | 11 dB min (own row) | | 12.69 dB | ss_hot, 0.14 nH and 0.05 ohm |
| gain step at 2.5 GHz | 6 to 12 dB | 8.7 dB | 7.0 / 9.9 dB | ss_cold / ff_cold |
| high-gain noise figure at 2.5 GHz | 4.5 dB max | 1.71 dB | 2.39 dB | ss_hot |
| high-gain S11 | -7 dB max | -11.4 dB | -9.1 dB | fs_hot |
| low-gain S11 | -7 dB max | -11.8 dB | -9.4 dB | ff_cold |
| low-gain input P1dB at 2.5 GHz | -20 dBm min | -5.9 dBm | -6.8 dBm | ss_cold |
| high-gain S21 spread over supply and temperature | 3 dB max | 1.78 dB | 1.88 dB | ss_hot |
| supply power, high gain (reference included) | 13 mW max at tt | 8.27 mW | 9.31 mW | mismatch sample 18 |
| Rollett K, 0.1 to 20 GHz, high / low gain | above 1 | 4.4 / 46.2 | 2.1 / 30.7 | ss_cold |
| \|Δ\|, 0.1 to 20 GHz, high / low gain | below 1 | 0.98 / 0.95 | 0.99 / 0.96 | ss_cold |
| settling after a toggle to low / high gain | 1000 ns max | 4.7 / 2.7 ns | 6.0 / 2.9 ns | ss_cold / ss_hot |
| step from high to mid gain at 2.5 GHz | 3 to 6 dB (own row) | 4.24 dB | 3.12 / 5.64 dB | ss_cold / ff_cold |
| step from mid to low gain at 2.5 GHz | 2 dB min (own row) | 4.47 dB | 3.90 dB | ss_cold |
| mid-gain S11 | -7 dB max (own row) | -13.1 dB | -10.1 dB | ss_hot |
| mid-gain noise figure at 2.5 GHz | 4.5 dB max (own row) | 3.03 dB | 3.82 dB | fs_hot |
| Rollett K, 0.1 to 20 GHz, mid gain | above 1 (own row) | 14.9 | 8.7 | ss_cold |
| settling after a toggle between neighbouring states, either direction | 1000 ns max (own rows) | 2.0 to 4.6 ns | 5.9 ns | ss_cold, mid to low |
| high-gain S21 / gain step with the pins at VIH 0.7 vdd and VIL 0.3 vdd | 11 dB min / 6 to 12 dB (own rows) | 15.2 / 8.7 dB | 12.86 / 7.02 dB | ss_hot / ss_cold |
| supply current in standby, pins at the rails | 1 uA max at tt, 10 uA max (own rows) | 0.20 uA | 0.55 uA | ff_cold |
| supply current in standby, pins at the logic levels | 1 uA max at tt, 10 uA max (own rows) | 0.24 uA | 0.78 uA | ff_cold |
| wake time from the settled standby state, en and the reference rising on one edge, to within 0.5 dB | 1000 ns max, aim 300 ns (own rows) | 114 ns | 150 ns | ss_cold |
| largest VGS, VGD, VGB or VDS at the rated input, high gain (-11 dBm) / mid gain (-4 dBm) / low gain (-2 dBm) / standby (+5 dBm) | 1.6 V max (own rows) | 1.28 / 1.37 / 1.46 / 1.37 V | 1.479 / 1.452 / 1.533 / 1.494 V | ff_cold / ff_cold / ss_cold / ff_cold |
| blocker for 1 dB of high-gain desensitisation, 1.9 / 3.5 GHz | -20 dBm min (own rows) | -14.7 / -7.1 dBm | -15.9 / -8.5 dBm | fs_hot / ff_cold |
| capacitance into g1 at 2.5 GHz, high / low gain | own rows of the core | 521 / 478 fF | 490 to 562 / 438 to 525 fF | within 360 to 570 / 375 to 575 fF |
| capacitance into vload at 100 MHz | 26 to 34 pF (own row of the tuned load) | 29.2 pF | 27.9 to 30.1 pF | ss_hot / ff_cold |
| area of the IP, both drawn blocks | 60,000 um² max (own goal) | 56,882 um² | | |
| series resistance from the coil landing to the device, g1 / src / out to rfout | 3 / 0.5 / 0.5 ohm max (own measure) | 2.11 / 0.38 / 0.16 ohm | | layout/paths.py |
| model S21 less transistor S21 at 2.5 GHz, high / low gain | 0.5 dB max | 0.009 / 0.11 dB | 0.044 / 0.14 dB | fs_hot / ff_cold |
| model S21 less transistor S21 at 2.5 GHz, mid gain | 0.5 dB max (own row) | 0.064 dB | 0.089 dB | ff_cold |
| model S21 less transistor S21, largest over 2.3 to 2.7 GHz, high / mid / low gain | 0.5 dB max (own rows) | 0.038 / 0.064 / 0.17 dB | 0.081 / 0.096 / 0.31 dB | fs_hot / ff_cold / ff_cold |
| model noise figure less transistor noise figure at 2.5 GHz, high / mid / low gain | 0.3 dB max (own rows) | 0.001 / 0.037 / 0.074 dB | 0.035 / 0.063 / 0.093 dB | fs_hot / ff_cold / ff_cold |
| model input P1dB less transistor input P1dB, high / mid / low gain | 1 dB max (own rows) | 0.27 / 0.20 / 0.29 dB | 0.38 / 0.53 / 0.85 dB | fs_hot / ss_hot / ss_hot |
| committed model card less the card fitted in the run, S21 at 2.5 GHz / any parameter / any small-signal or noise parameter of the small bench | 0.05 dB / 1% / 1% max (own rows) | 0 dB / 0.00003% / 0.00003% | 0 dB / 0.00004% / 0.00004% | ss_cold |
| low-gain IIP3 of the model, two tones 10 MHz apart | -10 dBm min (stretch, tt) | +4.15 dBm | | |

Every figure of the model rows comes from the model, refitted at each corner, against the transistors in the same coils and match. The model, its committed cards, the xschem symbols and testbench of the two blocks and the model's example deck are described in the datasheet under Behavioural model and Integration. The model's current into out is a cubic in each state, held at its peak. A two-tone run of the transistors at tt, outside CI (`signoff sim benches/crossings.toml two_tone --corner tt`), gave a low-gain IIP3 of +3.70 dBm. The states, logic levels, standby, rated inputs, blocker levels, supply current in each state and under drive, and the reference pin are stated in the datasheet. The path resistance of g1 and src in series with M1 and the channel resistance of Csupply, which capacitance-only extraction and the kit's MOS model leave out (`make residue`, outside CI), lower high-gain S21 by 0.28 to 0.32 dB and raise the noise figure by at most 0.06 dB at tt, ss_hot, ss_cold and fs_hot, and move no step by more than 0.02 dB. The ratings are peak envelope powers, and they hold in all 20 mismatch samples of `make ratings` at their binding crossing. The crossings of the supply, temperature and process ranges, with every state, the ratings and standby, and the headroom of M1 and M2 are recorded on the Crossings page under doc/.

## Layout

![peggain core layout](doc/images/peggain_core_layout.png)

The core measures 336.7 by 154.6 um (52,054 um² by the lvs check), of which the MIM capacitors take 83%. Ccouple and Creturn form the two rows of four 65 by 65 um units, with the active band between them: the mode gates at the left end under the wake capacitor, with the pins' input stages beside them, the switch in its own NWell (a mid segment of 33 fingers and the rest of 67), then the input stack (M1 in two halves of 70 fingers with the two mirror fingers at its centroid, dummy poly beside them and dummies at both ends, M2 above it on a straight d1 bus, a substrate-tie ring around them), Cex, the divider with its standby header, and the bias devices with the pull-down and the rb bypass. Cin, Cvb and the vcas decap stand on the right, with the standby shunt on the Cin plate. The coils Lg and Ls land on three TopMetal2 pads (gate_feed on the right edge, g1 and src below the input pair) with cut arrays on every level, and out lands on a TopMetal2 pad at the middle of the top edge.

![tuned load layout](doc/images/tuned_load_layout.png)

The tuned load measures 107.26 by 45.01 um (4,828 um²). Csupply is a PMOS capacitor in inversion, two rows of 72 fingers 16.8 by 1 um in one NWell with its gate on vss, so that in standby, when vload sits at vdd, it draws a fifth of the gate current of an NMOS. Cout (22 by 22 um MIM) sits at the middle of the bottom edge under the out pad, with the rfout pad to its right and the vload pad to its left, and rdamp runs along the top edge. The tuned load stands above the core with its out pad over the core's, and the IP's area is the sum of the two blocks, 56,882 um², against an aim of 60,000 um².

layout/peggain_core.py and layout/tuned_load.py draw the blocks with the PDK's PCells, and layout/write_lef.py writes a LEF abstract of each from its GDS. Both blocks pass the PDK's DRC decks with no error and match their netlists in LVS, and signoff's lef check passes on both abstracts. layout/rules.py measures LU.b and the wide-metal spacing rules, and layout/paths.py the series resistance of the signal paths, which capacitance-only extraction does not see: g1 and src in the core, out to rfout through Cout in the tuned load. `make plots` renders the pictures above from the GDS with layout/plot_layout.py.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 ohm, DC-blocked inside the IP |
| rfout | output | RF output, 50 ohm, DC-blocked by the L-match capacitor |
| hg | input | gain select, CMOS input (VIH 0.7 vdd, VIL 0.3 vdd): high selects high or mid gain, low selects low gain |
| mg | input | gain select, CMOS input: high selects mid gain while hg is high |
| en | input | enable, CMOS input: low selects standby |
| iref | input | 100 uA bias reference, sunk into the IP, to be turned off with en |
| vdd | supply | 1.08 to 1.32 V, through at most 1 nH and 0.2 ohm of supply wiring |
| vss | ground | substrate and return. The grounds of the source at rfin and of the load at rfout return to vss at the IP. Inductance shared between vss and those grounds puts the output current into the input loop, which lowers Rollett K below 1 and raises S11 above the specification's limit. |

## Commands

| command | what it does |
|---|---|
| `make gds` | draws the core and the tuned load into build/gds/ |
| `make extracted` | extracts both blocks with `signoff extract` and writes the merged netlists that the benches simulate |
| `make lef` | writes the LEF abstract of each block into build/lef/ |
| `make model` | compiles the behavioural model with OpenVAF |
| `make views` | netlists the xschem testbench of the two drawn blocks in batch mode and runs it beside its plain deck at tt, then runs the model's example deck with the committed tt card (part of `make test`) |
| `make cards` | writes the committed model cards, model/peggain_lna_<corner>.spice, from the model bench's folders of the last whole sign-off run |
| `make rules` | measures LU.b and the wide-metal spacing rules on both GDS, then the series resistance of the g1 and src paths of the core against their budgets of 3 and 0.5 ohm and of the tuned load's out to rfout path against 0.5 ohm |
| `make typical` | runs every bench at the typical corner without mismatch and prints the table of results |
| `make test` | the test command that CI calls: the pytest suite, the xschem testbench and the model's example deck, the rule and path scripts, then `signoff run` on every configuration in signoff/ (which builds the GDS, the extraction and the model first), then the tables of results and the pending list |
| `make crossings` | runs the short benches at the crossings of the supply, temperature and process ranges, outside CI |
| `make headroom` | the operating point of M1 and M2 at every corner and crossing, outside CI |
| `make residue` | runs sparams, noise and mid_gain at tt, ss_hot, ss_cold and fs_hot with the measured resistance of the g1 and src paths in series with M1 and the hand figure of each MOS capacitor's channel in series with it, beside the same runs without them, outside CI |
| `make ratings` | runs the stress bench with 20 fixed mismatch samples in high and in mid gain at the binding crossing (sf, 1.32 V, -40 C, bcs passives) and prints each sample's largest device voltage, outside CI |
| `make plots` | renders the layout pictures and the datasheet's plots from the last whole sign-off run |

The whole CI run of commit 4c1389f (`.ci/run` in a fresh clone with an empty HOME, on 2026-12-25) took 14 minutes 37 seconds on 8 cores and 4,981 CPU-seconds, within the aim of 30 minutes and the budget of 9,000 CPU-seconds. The same commit in a fresh clone with `.ci/run` pinned to 2 cores (`taskset -c 0,1`) passed in 42 minutes 43 seconds and 4,809 CPU-seconds, within CI's limit of 120 minutes on a machine of 2 cores. Fresh-clone runs of commits 69b5669 and 769e09c, which changed only documents, ended SIGNOFF PASS on both configurations (spec 58 of 58, faults 4 of 4) on a slower machine of 8 cores, where every bench took 1.5 to 2.1 times as long: 25 minutes 50 seconds and 8,822 CPU-seconds, then 31 minutes 14 seconds and 10,728 CPU-seconds. The second misses the aim of 30 minutes and the budget of 9,000 CPU-seconds, which stay open in the pending list (ci_time). Neither was run pinned to 2 cores.

## Tools

The project needs ngspice (45), the IHP SG13G2 PDK under PDK_ROOT, Python 3.11 with numpy, scipy, scikit-rf, matplotlib, pytest and the klayout module (installed by `.ci/run` from requirements.txt), KLayout for the PDK's DRC decks, Magic and Netgen for extraction and LVS (run by `signoff`), OpenVAF for the behavioural model, xschem (3.4) for the integrator's testbench, GNU make, and the sign-off command `signoff`, which judges every row of the locked limits. The project writes no check of its own for what `signoff` checks.

## Layout of the project

| folder | contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit per block, the coils, the output network, the two drawn blocks (peggain_core.sp, tuned_load.sp) and the simulation wrapper (peggain.sp) |
| layout/ | the scripts that draw the core and the tuned load with their shared drawing primitives, the LEF writer, the rule script, the path resistance script, the finger merger for the extracted netlists, the script that copies the core's netlist with the path resistance, and the layout picture script |
| benches/ | plain ngspice testbenches; benches/model/ holds the decks of the model bench |
| measure/ | the measurement package: the post scripts of the benches, the model fit and model bench, and the datasheet plots |
| tests/ | pytest suite of the measurement code and the layout scripts; tests/cases/ holds inputs the project writes, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations of the whole circuit and of the two drawn blocks, an unchanged copy of the locked limits, and the pending list |
| model/ | the Verilog-A behavioural model and its committed card at each corner, which `make cards` generates |
| views/ | the integrator's views: xschem symbols of the two drawn blocks and of the coil model, the xschem testbench and its plain deck, the model's example deck, and the scripts that run them |
| doc/ | the datasheet, design notes, the design review table and the crossing runs; doc/images/ holds the PNG plots that `make plots` writes |
