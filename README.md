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
                 │                │ │ │       ▲ CT[27:0]                               ▲ FT[15:0]         │                            │
                 │                │ │ └─► div8 ─► CLK_CTL (CLK_IN/8) ─► controller (SystemVerilog) ◄─► register port                 │
                 │                │ └───► fine_tdc (REF against FBR)                                                                │
                 │                └─────► window_pd ◄── FBR ◄── arm_gate ◄── rx ◄──────────────────────────── CLK_FB ◄─────────────┘
```

REF and FBR come from two copies of one hand-written arm gate with equal loads, so the window
detector and the fine TDC compare the pins through equal paths, but for a 15 fF trim on REF's
side: CLK_FB arrives from the tree's leaf with slower edges than CLK_IN's, and rx passes a slower
edge later (15.0 ps at tt for a 200 ps ramp: the rxpair bench in the CI run of commit a465bdb,
schematic), so the trim delays REF as much for the bench tree's leaf at tt. Every block that runs at the
reference rate is a hand-written transistor netlist of kit devices in `analog/`. The controller is
synthesisable SystemVerilog in `rtl/`; in the loop bench it runs in Icarus through ngspice's
d_cosim, and each of its outputs that drives a block enters the transistor deck through a kit
buffer.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or the
extracted layout. Nothing here is extracted yet (the fine line is not drawn), and the model is not
built. The limits are the specification's (signoff/okaskew.limits.toml). Figures are from
`signoff run signoff/okaskew.toml` as CI runs it, the CI run of commit a465bdb (clean clone, empty
HOME, 8 cores), all from schematic simulations of kit devices with junction areas and wire
estimates.

| row | limit | tt | ss_hot | ff_cold | status |
|---|---|---|---|---|---|
| fine_span (fine span over the largest coarse step) | at least 1.2 | 1.88 | 1.79 | 1.72 | met (line bench) |
| total_span | at least 1350 ps | 3342 ps | 4373 ps | 2609 ps | met (line bench) |
| coarse_span | at least 1250 ps | 3099 ps | 4062 ps | 2427 ps | met (line bench) |
| supply_jitter (10 mV pp, longest codes) | at most 30 ps | 35.1 ps | 46.8 ps | 24.2 ps | open: line_bias is not built |
| pd_offset (mean and 3 sigma, 20 samples) | within +-15 ps | -9.2 to 9.2 ps | -18.2 to 7.7 ps | -4.6 to 9.0 ps | open at ss_hot (pd bench) |
| pd_window (mean less 3 sigma, fine steps) | at least 1 | 1.50 | 0.24 | 2.44 | open at ss_hot (pd bench) |
| lock_tt, lock_every_corner (held cycles) | at least 20 | 30 | 28 | 32 | met (loop bench) |
| updates_in_lock | at least 3 | 15 | 16 | 15 | met (loop bench) |
| no_glitch (CLK_OUT phases under 40 % of T) | 0 | 1 | 2 | 0 | open: a carry's displaced edge (R9) |
| static_phase_error (at the pins) | at most 50 ps | 33.1 ps | 31.4 ps | 27.7 ps | met on the schematic; not extracted |
| inversion_exercised (ss_hot) | 1 | 0 (not judged) | 1 | 1 (not judged) | met (loop bench) |
| power_analog (tt, 800 MHz, locked) | at most 5 mW | 4.22 mW | | | met (loop bench) |
| rx_static | 0 edges | 0 | 0 | 0 | met (rxhold bench) |
| reset_unknowns | 0 | 0 | | | met (logic bench, Icarus) |
| tdc_error, random_jitter, acquisition rows, the model's rows, the logic bench around the model, bring-up, the flow's rows | see the limits file | not built | | | open |

The project's own rows are met at every corner: pd_half_period_pattern and pd_half_period_margin
(the detector reads (fe, fl) = (1, 0) with CLK_FB at T/2 -100 to +100 ps, so a half-period false
lock raises LOL; margin 200.3 / 89.6 / 283.0 ps over 20 samples), and rx_pair_skew (FBR less REF
against the pins with the tree leaf's edge on CLK_FB, within +-10 ps: 0.09 / 5.29 / -2.31 ps). In
the loop bench the loop starts from preset codes, locks, takes the tree jump, which carries down,
and follows a drift of the tree through a carry up, all inside the held window at every corner;
the carries' displaced edges are the glitches that no_glitch counts at tt and ss_hot.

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
(about 35 to 45 CPU-minutes):

```
make setup
make loop
```

Run the tests (unit tests, the controller's testbenches and the whole sign-off, as CI does):

```
make test
```

Other benches run one at a time at one corner, for example `make line CORNER=ss_hot`.

CI (`.ci/run`) runs `make setup` and `make test`, which is `signoff run` whole at tt, ss_hot and
ff_cold after the unit tests and the controller's testbenches. On 8 cores the CI run of commit
a465bdb (nothing else on the machine) took 4017 s of wall time and 18444 s of CPU time and ended
SIGNOFF OPEN: over the 60-minute bound (listed as ci_cpu). The closed loop takes 40 to 55
CPU-minutes a corner and the line bench about 38, each one ngspice thread, and signoff starts its
runs in the order of the limits file's rows, not the configuration's, so the loop starts only after
the line bench's runs and the pd bench's 63 mismatch runs have been handed out (13 minutes in;
listed as ci_order, a limit of the tool). On a 2-core machine the same work would need about 2.6
hours, over CI's 120-minute stop.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: rx, arm_gate, coarse_cell, coarse_line, fine_line, saff, snapshot, tap_select, fine_tdc, window_pd, div8, inv_mux, out_buf, and the core okaskew with its tracking path and TDC |
| rtl/ | the controller: sequencer, decoder, shift control, thermometer registers, register block, crossings |
| benches/ | signoff command benches (loop, line, pd, rxpair, rxhold, logic; tdc and acquire are not in the configuration yet), the bench clock tree, the d_cosim wrapper |
| sizing/ | gm/ID and gate-delay tables built from kit benches, with their generator |
| tests/ | unit tests of the bench measurements, controller testbenches, cases, fixtures and faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table (design_review.rst), design failures, plots |
