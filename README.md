# okaskew

okaskew is a deskew delay-locked loop for the sampling clock of a high-speed ADC, on SKY130 at
1.8 V (5 % either way) from -40 to 125 °C. It delays a 400 to 800 MHz reference (CLK_IN) until the
rising edge that returns from the converter's clock tree (CLK_FB) lands on the reference edge. A
two-step TDC measures the initial skew (a coarse TDC that borrows the coarse line's own NAND cells,
then a Vernier fine TDC for the remainder), the codes load into thermometer shift registers, and a
window phase detector tracks from then on. When the feedback lags by more than half a period the
loop aligns to the falling edge and inverts the output.

```
 CLK_IN ─50Ω─► rx ─► arm_gate ─► REF ─► coarse_line (28 NAND cells) ─► fine_line (16 loads) ─► inv_mux ─► out_buf ─► CLK_OUT ─► clock tree
                 │                │ │ │       │ 54 taps ─► snapshot (54 saff, own arm_gate) ─► q        ▲ INV, OFF                   │
                 │                │ │ │       ▲ CT[27:0]    mark (carry marker) ─────► ▲ FT[15:0], fhold  │                            │
                 │                │ │ └─► div8 ─► CLK_CTL (CLK_IN/8) ─► controller (SystemVerilog) ◄─► register port                 │
                 │                │ └───► fine_tdc (REF against FBR)                                                                │
                 │                └─────► window_pd ◄── FBR ◄── arm_gate ◄── rx ◄──────────────────────────── CLK_FB ◄─────────────┘
```

A carry (CT one cell, FT M steps the other way) is made to act on one clock edge: a copy of the
coarse line's return NANDs, driven by the cell selects, sends an edge on `mark` that reaches the
fine line with the first clock edge of the new coarse path, and while the controller holds `fhold`
high the fine line's latches take the new FT only on that edge (doc/datasheet.md, Seamless carry).
In the loop bench (CI run by hand of commit af157f2, schematic) a carry moves a CLK_OUT edge by
under 1.5 fine steps at tt and ff_cold; at ss_hot it still moves one by 5.28 (listed, below).

REF and FBR come from two copies of one hand-written arm gate with equal loads, so the window
detector and the fine TDC compare the pins through equal paths, but for a 15 fF trim on REF's
side: CLK_FB arrives from the tree's leaf with slower edges than CLK_IN's, and rx passes a slower
edge later (15.0 ps at tt for a 200 ps ramp: the rxpair bench in the CI runs of commits a465bdb and 82aff51,
schematic), so the trim delays REF as much for the bench tree's leaf at tt. Every block that runs at the
reference rate is a hand-written transistor netlist of kit devices in `analog/`. The controller is
synthesisable SystemVerilog in `rtl/`; in the loop bench it runs in Icarus through ngspice's
d_cosim, and each of its outputs that drives a block enters the transistor deck through a kit
buffer.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or the
extracted layout. Nothing here is extracted yet (the fine line is not drawn). The limits are the
specification's (signoff/okaskew.limits.toml). Figures are from `signoff run signoff/okaskew.toml`
as CI runs it, all from schematic simulations of kit devices with junction areas and wire
estimates, except lock_time_model, which is the edge-by-edge model fitted to the corner's
schematic block runs; per-corner figures are read from the runs' corner folders, since the report
gives the worst corner only.

The loop is judged as the specification's two runs (the model's settling, then the tracking deck
on transistors from the model's codes; doc/datasheet.md, Closed-loop bench) on the bench tree of
clkinv stages. The loop, model, tree and acquire rows below come from the CI run by hand of commit
af157f2 (clean clone, empty HOME, 8 cores, schematic); the line, pd, rxpair and rxhold rows are
those of the CI run of commit de5f033, whose circuits those benches still run.
The line bench and the loop's tracking deck load each of the coarse line's taps with a 4 fF MIM
capacitor, which is heavier than a snapshot flop's input, so the coarse steps and the coarse and
total spans given here are upper figures of the circuit's.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| fine_span (fine span over the largest coarse step) | at least 1.2 | 1.97 | 1.74 | 1.89 | met (line bench) |
| total_span | at least 1350 ps | 3771 ps | 5138 ps | 2833 ps | met (line bench; an upper figure, 4 fF taps) |
| coarse_span | at least 1250 ps | 3504 ps | 4813 ps | 2631 ps | met (line bench; an upper figure, 4 fF taps) |
| supply_jitter (10 mV pp, longest codes) | at most 30 ps | 41.9 ps | 58.3 ps | 26.4 ps | open: line_bias is not built |
| carry_displacement_line (own row, fine steps) | at most 1.5 | 1.28 | 3.76 | 1.30 | open at ss_hot (line bench; B1, three attempts) |
| pd_offset (mean and 3 sigma, 20 samples) | within +-15 ps | -9.7 to 9.5 ps (equal loads; fails with the core's loads) | -18.8 to 8.0 ps | -4.7 to 9.0 ps | open at tt and ss_hot (pd bench; B2). The pd bench loads REF and FBR with equal 35 fF capacitors and holds the strobe high; with okaskew_track's own, unequal loads on REF and FBR and div8's strobe, the mean plus 3 sigma at tt is over +15 ps, which the pd bench does not show (a schematic run whose deck is not kept) |
| pd_window (mean less 3 sigma, fine steps) | at least 1 | 1.30 | 0.20 | 2.21 | open at ss_hot (pd bench; B2) |
| lock_tt, lock_every_corner (held cycles) | at least 20 | 32 | 32 | 32 | met (loop bench, CI run by hand of af157f2) |
| updates_in_lock | at least 3 | 19 | 19 | 13 | met (same run) |
| no_glitch (short phases and runts) | 0 | 0 | 5 | 0 | open at ss_hot: the carry's displaced edges (B1) |
| update_displacement (own row, fine steps) | at most 1.5 | 1.37 | 5.28 | 1.41 | open at ss_hot (B1) |
| static_phase_error (at the pins, readings at rest) | at most 50 ps | 26.9 ps | 31.1 ps | 24.4 ps | met on the schematic (same run); not extracted |
| inversion_exercised (ss_hot) | 1 | 0 (not judged) | 1 | 1 (not judged) | met (same run) |
| power_analog (tt, 800 MHz, locked) | at most 5 mW | 4.08 mW | | | met (same run) |
| rx_static | 0 edges | 0 | 0 | 0 | met (rxhold bench) |
| div8_slow_cold, div8_slow_cold_strobe (own rows: controller periods and strobes that are not 8 REF periods, ss at 1.71 V and -40 C, 400 and 800 MHz) | 0 | | 0 and 0 | | met (div8 bench, `signoff sim` on commit 604873a; every corner and crossing by `make div8-crossings`, doc/datasheet.md) |
| tree_swing (own row, smallest CLK_FB swing, 40 to 60 % in, bank and jump on and off) | at least 90 % of vdd | 105.6 % | 105.2 % | 105.2 % | met (tree bench, same run) |
| tree_high_change (own row, CLK_FB high phase less CLK_OUT's) | at most 2 % of T | 0.96 % | 1.31 % | 0.99 % | met (same run) |
| tree_slew (own row, largest 20-80 % edge in the tree) | at most 15 % of T | 5.3 % | 8.7 % | 4.1 % | met (same run) |
| reset_unknowns | 0 | 0 | | | met (logic bench, Icarus) |
| acquisition_tt (controller cycles from the first CLK_FB edge to LOCK, 800 MHz) | at most 16 | 12 | | | met (acquire bench, same run; 12 at ss_hot and ff_cold by hand, doc/datasheet.md) |
| acquisition_glitches_tt (from the release) | 0 | 0 | | | met (same run; 0 at ss_hot and ff_cold by hand) |
| tdc_error (20 samples) | at most 1 fine step | 1.79 (nominal) | 0.73 (nominal) | 0.85 (nominal) | open: benches/tdc.py by hand with a work-in-progress fine_tdc; about 730 s of CPU a sample, so not in CI (R19) |
| loop_jump (own row, the tree jump in fine steps) | at least 3 | 4.12 | 3.30 | 4.03 | met (loop bench, same run) |
| lock_time_model (model, 9 frequencies by 64 phases and every decode boundary) | at most 16 cycles | 13 | 15 | 13 | met (model bench on the corner's schematic block runs, same run) |
| model_agreement (settling after the jump, model against transistors) | at most 20 % | 18.6 % | 21.4 % | 20.2 % | open at ss_hot and ff_cold (three attempts, signoff/pending) |
| random_jitter, the logic bench around the model, bring-up, the flow's rows | see the limits file | not built | | | open |

The project's own rows pd_half_period_pattern and pd_half_period_margin are met at every corner
(the detector reads (fe, fl) = (1, 0) with CLK_FB at T/2 -100 to +100 ps, so a half-period false
lock raises LOL; smallest margin over 20 samples 201.2 / 83.5 / 283.6 ps), and so is rx_pair_skew
(FBR less REF against the pins with the tree leaf's edge on CLK_FB, within +-10 ps: 0.09 / 5.29 /
-2.31 ps). In the loop bench the loop starts from the model's codes, holds lock, takes the tree
jump, which carries down, rests, and follows a drift of the tree's bank through a carry up, all
inside the held window; at ff_cold the bank falls 2.7 fine steps short of the carry up
(loop_carry_up in signoff/pending). At tt and ff_cold no CLK_OUT edge moved by more than 1.5 fine
steps at any code update; at ss_hot the carries moved one by 5.28 fine steps, the short phases
that no_glitch counts there (B1).

![lock transient](doc/lock_transient.png)

The block figures, and the runs that made them, are in [doc/datasheet.md](doc/datasheet.md), with
the coarse line's tuning curve. Every unmet row is listed, with its reason and its best figure, in
`signoff/pending`, which CI prints. The design review's findings and where each is shown are in
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way are in
[doc/failures.md](doc/failures.md).

## Using it

You need the `signoff` command (the project's sign-off tool, installed on the development and CI
machines), ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Yosys and the sky130A kit in
`$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means
that every failure is listed in `signoff/pending`.

Set up and run the main job, the closed loop on transistors at 800 MHz at the typical corner
(about an hour of CPU):

```
make setup
make loop
```

Run the tests (unit tests, the controller's testbenches and the whole sign-off, as CI does):

```
make test
```

Other benches run one at a time at one corner, for example `make line CORNER=ss_hot`.
`make div8-crossings` runs the divider at 400 and 800 MHz at each corner and at the crossings of
the specification's ranges.

CI (`.ci/run`) runs `make setup` and `make test`, which is `signoff run` whole at tt, ss_hot and
ff_cold after the unit tests and the controller's testbenches, and prints its wall and CPU time.
signoff hands out its runs in the order of the locked file's rows, the closed loop first, at most
four side by side (`make test` passes `-j`). The latest CI run by hand, of commit f693392 (a clean
clone with an empty HOME, 8 cores), ended SIGNOFF OPEN and printed 9947 s of CPU and 2610 s of wall
time: loop transistor runs 1240 / 1102 / 1535 s (file times), div8 43 + 31 s (wall, beside other
runs). Its run before, of commit dc5a6ba (the same benches), printed 10808 s, so ci_cpu stays
listed. The CI run by hand of commit 0d106c9 printed 10924 s of CPU and 2857 s of wall
time: loop transistor runs 1322 / 1192 / 1636 s and block runs
106 / 115 / 121 s, model block runs 207 to 221 s, the fault's 220 to 246 s, pd 1879 s, line 505 to
538 s, acquire 1240 s. The table below is from the earlier CI run by hand of commit af157f2 (a clean clone with an empty HOME, 8 cores, nothing else on the
machine) ended SIGNOFF OPEN (every failure listed in signoff/pending) and printed 13257 s of CPU
and 2607 s of wall time: over the budget of 10,000 s (listed as ci_cpu; on a 2-core machine it
would need about 110 minutes of CI's 120). A second run of the same benches (commit c67bcf2, docs
only changed) gave the same figures with 11505 s of CPU and 2376 s of wall time. Earlier runs printed 11658 s (ced1dbb, with two runs
lost to the out-of-memory killer, which the memory gate now prevents), 11089 s (3543335) and
18485 s (de5f033). The tdc bench is not in the configuration (about 730 s of CPU a sample at tt,
R19).

Each bench's share in the run of af157f2 (transistor runs from their run folders' file times:
one ngspice thread each, so wall time is about CPU time; the rest from the benches' own CPU lines):

| bench | runs | time | share of the budget (architecture, CI budget) |
|---|---|---|---|
| loop | 3 corners: block runs, the model's settling, one transistor run of 369 to 372 ns | 1892 / 1805 / 2196 s at tt / ss_hot / ff_cold (block runs 346 / 375 / 339 s) | about 1,000 s a corner |
| model | 3 corners: block runs and a sweep of 812 to 946 cases on Icarus | block runs 295 / 325 / 286 s, the sweep on top | about 200 s a corner |
| window_loads fault | the model bench at 3 corners on the faulted copy | block runs 316 / 332 / 327 s, the sweep on top | |
| acquire | tt, one run | 1467 s | 1,300 s |
| pd | 3 corners, nominal and 20 mismatch samples each | 1867 s in all | 1,600 s |
| line | 3 corners, one run each | 643 / 646 / 631 s | about 550 s a corner |
| div8 | ss at 1.71 V and -40 C, 400 and 800 MHz | 27 + 19 s of CPU (by hand on commit 2967dcf); 43 + 31 s of wall in the CI run by hand of commit f693392 | |
| tree, rxpair, rxhold, logic, the unit tests and the model's sweeps | | not read off one by one: the total less the rows above leaves about 230 s, a rough figure since the transistor runs above are timed by wall clock | 200 s with the rest |
| all of CI, printed by .ci/run | | 13257 s (user 13085 s, system 171 s) | 10,000 s |

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: rx, arm_gate, coarse_cell, coarse_line, fine_line, saff, snapshot, fine_tdc, window_pd, div8, inv_mux, out_buf, and the core okaskew with its tracking path and TDC |
| rtl/ | the controller: sequencer, decoder, shift control, thermometer registers, register block, crossings |
| benches/ | signoff command benches (loop, acquire, line, pd, rxpair, rxhold, tree, div8, logic; tdc is built but not in the configuration: its CPU time), the bench clock tree, the d_cosim wrapper |
| sizing/ | gm/ID and gate-delay tables built from kit benches, with their generator; the bench tree's fanout check |
| tests/ | unit tests of the bench measurements, controller testbenches, cases, fixtures and faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table (design_review.rst), design failures, plots |
