# okaskew

okaskew is a deskew delay-locked loop for the sampling clock of a high-speed ADC, on SKY130 at
1.8 V (5 % either way) from -40 to 125 °C. It delays a 400 to 800 MHz reference (CLK_IN) until the
rising edge that returns from the converter's clock tree (CLK_FB) lands on the reference edge. A
two-step TDC measures the initial skew (a coarse TDC that borrows the coarse line's own NAND cells,
then a Vernier fine TDC for the remainder), the codes load into thermometer shift registers, and a
window phase detector tracks from then on. When the feedback lags by more than half a period the
loop aligns to the falling edge and inverts the output.

```
 CLK_IN ─50Ω─► rx ─► REF ─► coarse_line (28 NAND cells) ─► fine_line (16 loads) ─► inv_mux ─► out_buf ─► CLK_OUT ─► clock tree
                      │ │        │ 54 taps ─► snapshot (54 saff) ─► tap_select ─► fine_tdc          ▲ INV, OFF        │
                      │ │        ▲ CT[27:0]                                          ▲ FT[15:0]     │                 │
                      │ └─► div8 ─► CLK_CTL (CLK_IN/8) ─► controller (SystemVerilog) ◄─► register port               │
                      └───► window_pd ◄── rx ◄──────────────────────────────────────────── CLK_FB ◄──────────────────┘
```

Every block that runs at the reference rate is a hand-written transistor netlist of kit devices in
`analog/`. The controller is synthesisable SystemVerilog in `rtl/`; in the loop benches it runs in
Icarus through ngspice's d_cosim, and each of its outputs enters the transistor deck through a kit
buffer.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or the
extracted layout. Nothing here is extracted yet: the fine line is not drawn. The limits are the
specification's (signoff/okaskew.limits.toml). Rows not met are listed in `signoff/pending`.

Figures from `signoff run` in CI (bench names as in `signoff/okaskew.toml`), all from schematic
simulations of kit devices with junction areas and wire estimates:

| row | limit | result | status |
|---|---|---|---|
| pd_offset, window centre, mean and 3 sigma of 20 mismatch samples | within +-15 ps | 9.8 ps at tt, 7.0 ps at ff_cold; at ss_hot the samples spread from -11.2 to 13.4 ps and 2 of 20 end unresolved | open (pd bench) |
| pd_window, fine window less 3 sigma | at least 1 fine step | 1.95 at tt, 3.66 at ff_cold; 2 of 20 ss_hot samples unresolved | open (pd bench) |
| rx_static, receiver edges with the input held under supply disturbance | 0 | 0 at tt, ss_hot and ff_cold | met (rxhold bench) |
| reset_unknowns, controller outputs unknown after reset | 0 | 0 | met (logic bench, Icarus) |
| coarse_span, total_span, fine_span, supply_jitter | see the limits file | no value: the line bench stops at every corner because the coarse line has not taken a single step 4 cycles later | open (line bench) |
| lock_tt and the other closed-loop rows | see the limits file | no lock at tt: every output of the controller in d_cosim stayed at 0, so the codes never left 0 (phase error 514 to 534 ps, 0 glitches) | open (make loop, outside CI) |
| acquisition_tt, acquisition_glitches_tt | 16 cycles, 0 glitches | not measured: the whole deck runs at about 40 s of CPU per simulated ns | open (make acquire, outside CI) |
| tdc_error, random_jitter, the model's rows, the logic bench around the model, the flow's rows | see the limits file | not built or not measured | open |

The block figures, and the runs that made them, are in [doc/datasheet.md](doc/datasheet.md).
Every unmet row is listed, with its reason and its best figure, in `signoff/pending`, which CI
prints. The design review's findings and where each is shown are in [doc/design_review.rst](doc/design_review.rst),
and the design failures met on the way are in [doc/failures.md](doc/failures.md).

## Using it

You need the `signoff` command (the project's sign-off tool, installed on the development and CI
machines), ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Yosys and the sky130A kit in
`$PDK_ROOT`. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means
that every failure is listed in `signoff/pending`.

Set up and run the main job, the closed loop on transistors at the typical corner:

```
make setup
make loop
```

Run the tests (unit tests, the controller's testbenches and the whole sign-off, as CI does):

```
make test
```

Other benches run one at a time at one corner, for example `make line CORNER=ss_hot`.

## Layout of the repository

| folder | contents |
|---|---|
| analog/ | one subcircuit a file: rx, coarse_cell, coarse_line, fine_line, saff, snapshot, tap_select, fine_tdc, window_pd, div8, inv_mux, out_buf, and the core okaskew |
| rtl/ | the controller: sequencer, decoder, shift control, thermometer registers, register block, crossings |
| benches/ | signoff command benches (line, pd, tdc, loop, acquire), the bench clock tree, the d_cosim wrapper |
| sizing/ | gm/ID and gate-delay tables built from kit benches, with their generator |
| tests/ | unit tests of the bench measurements, controller testbenches, cases, fixtures and faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table (design_review.rst), design failures, plots |
