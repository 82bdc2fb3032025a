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

RESULTS_TABLE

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
| docs/ | datasheet, design review table, design failures |
