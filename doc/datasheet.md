# okaskew datasheet

okaskew delays a 400 to 800 MHz reference (CLK_IN) so that the rising edge returning from an ADC's
clock tree (CLK_FB) lands on the reference edge. After reset and a start write, a two-step TDC
measures the skew once, the controller loads the coarse and fine codes, and a window phase detector
tracks from then on, one fine step a controller cycle. When the feedback lags by more than half a
period, the loop aligns the feedback to the reference's falling edge and inverts CLK_OUT.

Every figure below is from a schematic simulation in ngspice 45 with the sky130A kit's models,
junction areas and estimated wire loads, and names the bench that made it. None is from an
extracted layout yet, and none is from the edge-by-edge model, which is not built yet. A bench
named here is a bench of `signoff/okaskew.toml`: `signoff sim signoff/okaskew.toml BENCH --corner
CORNER` repeats it, and `signoff run` in CI runs every bench at tt, ss_hot and ff_cold.

## Pins

| pin | direction | function |
|---|---|---|
| CLK_IN | in | reference, 400 to 800 MHz, 50 % duty, from a 50 ohm source |
| CLK_FB | in | the tree's leaf, returned to the IP. rx passes a slower edge later (about 0.17 ps a ps of 20-80 % transition, rx deck of this cut); a 15 fF trim on REF centres the detector for the bench tree's clkbuf_4 leaf (20-80 % edges of 72 ps at tt, 122 ps at ss_hot), and a leaf 10 ps slower than that rests the lock about 1.7 ps earlier at the pins |
| CLK_OUT | out | delayed (and, with INV, inverted) reference into the tree root |
| CCODE[4:0], FCODE[4:0] | out | coarse and fine codes as binary counts |
| INV | out | the output is inverted |
| LOCK, LOL | out | lock, and loss of lock |
| reg_clk, reg_rst_n, reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in / out | register port, reg_clk 10 to 100 MHz |

## Registers

| address | name | contents |
|---|---|---|
| 0 | CTRL | bit 0 start, bit 1 soft reset, bit 2 auto relock (reset 1), bit 3 hold codes, bit 4 manual preset, bit 5 preset INV |
| 1 | STATUS | bit 0 lock, bit 1 lol, bit 2 range_err, bit 3 cal_err, bit 4 ref_lost (reads 0: not built), bit 5 inv; bits 1 to 4 are sticky, write 1 to clear |
| 2 | CCODE | reads the coarse code; a write sets the preset code |
| 3 | FCODE | reads the fine code; a write sets the preset code |
| 4 | LOCK_CYCLES | controller cycles from the first CLK_FB edge to LOCK |
| 5 | CONFIG | {K[4:0], LOCK_N[2:0]}, reset 0x5A (K 11, LOCK_N 2) |
| 6 | ID | 0x4B |
| 7 | STATE | sequencer state |
| 8 | CARRY | M, the fine steps in one coarse step, used by every carry (1 to 16, reset 11) |

The controller waits for a start write after reset. Writing start with CTRL.manual set loads the
preset codes and enters tracking directly, which is how the loop bench starts from preset codes.
Writes on successive reg_clk cycles travel to the controller as one transfer, so a whole preset
(CTRL, CCODE, FCODE, CARRY, CTRL with start) takes one handshake. Status reads trail the controller
by the crossing handshake, about 3 reg_clk plus 3 controller cycles.

A carry happens in tracking when the fine code sits at an end and the detector still asks for
more delay (or less): CT moves by one and FT by M the other way, on the same controller edge.

## Closed-loop bench

The loop bench (`signoff sim signoff/okaskew.toml loop --corner CORNER`) runs the tracking path on
transistors at 800 MHz with the controller in Icarus through d_cosim. CLK_IN comes from a 50 ohm
source with 50 ps edges, CLK_OUT drives the bench tree (benches/tree.spice: a clkbuf_16 root, a
clkbuf_16 trunk buffer, four inverting clkinv_16 levels with wire capacitors, a 75 fF jump load on
a pass gate, a bank of 64 switched 18 fF loads spread over six nodes, and a clkbuf_4 leaf), and the
leaf returns as CLK_FB. Each tap of the coarse line carries 4 fF for its snapshot flop. The bench
first runs the tree alone, then the open loop at code 0 for both polarities to find the codes that
the decoder's rule would take, then the open loop near that code to measure the fine step, the
carry ratio M and where the error is nulled. The closed loop then starts from preset codes at
least three fine steps above the null, written through the register port with M: the walk down and
LOCK, the jump (about 2.3 to 2.6 fine steps more tree delay) and, from 50 ns after it, a drift of
loads switched off one at a time at under one fine step a controller cycle, which takes FT past 16:
a carry up. The run ends a few cycles after the drift.

It prints held_cycles (controller cycles that LOCK is held to the end of the run), updates_in_lock,
glitches (CLK_OUT phases under 40 % of T after the release), phase_error_ps (CLK_FB against CLK_IN
at the pins, the largest of the readings before the jump, after it and after the drift),
inverted, power_mw (the IP's own supply while locked, tree and logic buffers excluded), the
carries in each direction inside the held window, M, the fine step, the jump in fine steps, the
largest single-edge displacement of CLK_OUT, and clk_out_high_pct (CLK_OUT's median high phase at
lock). It writes loop_trace.csv (codes and phase error a controller cycle), which doc/plots.py draws.

## Blocks

Every figure in this table is from the CI run of commit 12aebc0, schematic (the pd bench's
per-corner nominal figures from that run's corner folders), but the pd bench's ff_cold figures,
which are from `signoff sim signoff/okaskew.toml pd --corner ff_cold` on commit 12aebd5: that CI
run's pd bench failed at ff_cold on its new +-200 ps probes, which 12aebd5 keeps away from the fine
flops. The line bench drives the coarse and
fine lines from a 50 ohm source at 800 MHz with the codes through kit buffers, each tap loaded with
2 fF, and takes a code's delay only from edges that enter at least 1.3 T after the change and leave
the line before the next one. The coarse steps are taken at FT 0 and the fine span at CT 0. The pd
bench feeds both receivers from 50 ohm sources with 50 ps edges, through the REF and FBR arm gates,
and searches each output's flip in 1 ps brackets (5 ps for the coarse flops). Its fine step is the
fine line's largest single step, from a short run of the fine line in the same bench.

| block | figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| coarse line | step, smallest to largest | 94.8 to 129.3 ps | 127.8 to 163.8 ps | 72.9 to 106.1 ps | line |
| coarse line | span over 27 steps | 3099 ps | 4062 ps | 2427 ps | line |
| coarse and fine lines | total span | 3342 ps | 4373 ps | 2609 ps | line |
| fine line | span over the largest coarse step | 1.88 | 1.79 | 1.72 | line |
| fine line | settling after a carry (largest change of a held delay) | 0.07 ps | 9.4 ps | 0.03 ps | line |
| both lines | largest edge displacement during a carry | 120.5 ps | 220.4 ps | 79.5 ps | line |
| both lines | delay change for 10 mV of supply, longest codes | 35.1 ps | 46.8 ps | 24.2 ps | line |
| coarse line | power at the loop's lock code (CT 5 at tt), 800 MHz | 0.90 mW | 0.71 mW | 1.27 mW | line |
| fine line | power at FT 8, 800 MHz | 0.18 mW | 0.16 mW | 0.19 mW | line |
| window_pd | offset, nominal | 0.5 ps | 1.0 ps | 0.0 ps | pd |
| window_pd | fine window, nominal | 58 ps | 51 ps | 59 ps | pd |
| window_pd | coarse window, nominal | 204 ps | 284 ps | 145 ps | pd |
| fine line | largest single step (pd bench's own run) | 17.9 ps | 24.1 ps | 14.5 ps | pd |
| window_pd | (fe, fl) with CLK_FB at T/2 -100 to +100 ps | (1, 0) | (1, 0) | (1, 0) | pd |
| rx | output edges with the input held, supply disturbed | 0 | 0 | 0 | rxhold |
| tracking path | CLK_OUT high phase at lock (INV 1 at ss_hot and ff_cold) | 53.6 % | 44.5 % | 47.7 % | loop |
| tracking path | fine step near the lock code, open loop | 15.44 ps | 23.07 ps | 12.84 ps | loop |
| tracking path | coarse step near the lock code, open loop (4 fF taps) | 149.3 ps | 158.3 ps | 111.8 ps | loop |
| bench tree | jump, in fine steps | 2.57 | 2.63 | 2.30 | loop |

The supply figure holds the supply at the two extremes of a 10 mV peak-to-peak tone (vdd +-5 mV)
at CT 27 and FT 16. This equals the 1 MHz tone's effect because the tone's period is about 200
times the longest delay through the lines, so each edge sees a constant supply. The line bench's
figures are the same as in the CI run of commit 91a7a55: the lines and the line bench did not
change since.

![coarse line tuning](tuning_curve.png)

## Specification rows

The limits are the specification's. Every figure is from the CI run of commit 12aebc0 (`signoff
run signoff/okaskew.toml` on a clean clone), schematic, but the pd rows at ff_cold (from the pd
bench on commit 12aebd5, as above).

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| fine_span | at least 1.2 coarse steps | 1.88 | 1.79 | 1.72 | line |
| total_span | at least 1350 ps | 3342 ps | 4373 ps | 2609 ps | line |
| coarse_span | at least 1250 ps | 3099 ps | 4062 ps | 2427 ps | line |
| supply_jitter | at most 30 ps | 35.1 ps | 46.8 ps | 24.2 ps | line |
| pd_offset, mean and 3 sigma of 20 samples | within +-15 ps | -11.4 to 12.2 ps | -16.9 to 17.8 ps | -7.6 to 8.4 ps | pd |
| pd_window, mean less 3 sigma | at least 1 fine step | 2.13 | 0.93 | 2.94 | pd |
| pd_half_period_pattern (own row) | 1 | 1 | 1 | 1 | pd |
| pd_half_period_margin, 20 samples (own row) | at least 0 ps | 197.7 ps | 71.6 ps | 285.0 ps | pd |
| rx_static | 0 edges | 0 | 0 | 0 | rxhold |
| held_cycles (lock_tt, lock_every_corner) | at least 20 | 22 | 23 | 21 | loop |
| updates_in_lock | at least 3 | 15 | 17 | 11 | loop |
| glitches (no_glitch) | 0 | 1 | 1 | 0 | loop |
| phase_error_ps (static_phase_error) | at most 50 ps | 44.2 ps | 44.1 ps | 43.3 ps | loop |
| inverted (inversion_exercised, ss_hot) | 1 | 0 | 1 | 1 | loop |
| power_mw (power_analog, tt) | at most 5 mW | 4.13 mW | 3.59 mW | 4.27 mW | loop |
| reset_unknowns | 0 | 0 | | | logic |

The pd and loop rows' per-corner figures are from the corner folders of that run, since the CI
report gives only the worst corner.

The loop bench also printed: M 9.67 / 6.86 / 8.71 (tt / ss_hot / ff_cold), one carry up and no
carry down inside the held window at every corner (the carry down came in the preset's walk,
before LOCK), the largest single-edge displacement of CLK_OUT in the held window 147.0 / 65.8 /
33.7 ps, and the phase error before the jump 9.4 / -2.7 / 14.9 ps and after it 2.7 / -8.1 / 16.2
ps. The largest reading, after the drift (-44.2 / -44.1 / -43.3 ps), holds the half window, the
drift's lag of about a fine step and the receivers' pair offset.

## Maximum time step

Each bench's maximum time step is the largest whose figures move by less than a tenth of their
margin when it is halved. The check was run once at tt for each bench.

| bench | maximum step | halved | what moved (tt) |
|---|---|---|---|
| line | 5 ps | 2.5 ps | fine span 243.08 / 260.44 against 243.18 / 260.49 ps; coarse span 3098.2 against 3097.1 ps; supply 34.17 ps both; carry 118.74 against 118.73 ps |
| pd | 20 ps search, 7.5 ps fine-line deck (reltol 1e-4 sets the step) | 10 and 3.75 ps | offset -11.354 to 12.205 against -11.496 to 12.197 ps (20 samples, largest move 0.14 of 0.37 allowed); window 2.254 against 2.224 fine steps; smallest margin 198.6 against 198.4 ps; pattern 1 both |
| rxhold | 50 ps | not run | its figure is a count of output edges with the input held (0 at every corner) |
| loop | 20 ps | 10 ps | same codes cycle by cycle; held 22 against 23 cycles, phase error 44.2 against 39.0 ps, power 4.126 against 4.121 mW, CLK_OUT high phase 53.61 against 53.54 %; but each run planned from its own open-loop figures (fine step 15.44 against 15.28 ps, 50 against 52 bank loads, run end 416 against 420 ns), so held cycles and phase error are not a clean pair |

The line pair ran on the present lines with an earlier plan of the line bench (every code in one
run) and 2 fF taps; it has not been repeated with the 4 fF taps. The pd pair ran on the present pd
bench with the receiver of this cut and the coarse window before its widening. The loop pair ran
outside CI at commit c4caf1b: `signoff sim signoff/okaskew.toml loop --corner tt` and
`benches/loop.py --tmax 10` on the same tt files; the loop bench of the CI run is the same but for
how it reports a run that ends out of lock.

## Known limits of this cut

- A carry displaces CLK_OUT edges by about a coarse step, because the fine line retimes FT on its
  own input and so can take the new FT an edge before the coarse line takes the new CT. In the loop
  bench the carry up gives one phase of 36.8 % of T at tt and 36.7 % at ss_hot: the glitches that
  no_glitch counts. Not mended yet (R9).
- The loop bench's carry down comes in the preset's walk, before LOCK: the lock rests 1 to 3 fine
  steps under the open loop's null (the two receivers see different input edges), so FCODE 0 still
  reads outside the window. Only the carry up falls inside the held window.
- CLK_OUT's high phase at lock is 53.6 % at tt and 44.5 % at ss_hot with INV 1: the arm gate and
  the lines add 2 to 3 % of T to the high phase.
- The window detector's spread at ss_hot misses pd_offset and pd_window; widening the coarse window
  moved pd_window at ss_hot from 1.07 to 0.93 fine steps.
- Supply-induced jitter misses at tt and ss_hot, since line_bias is not built.
- The coarse TDC, the fine TDC's reading, CAL and CARRY are not measured on transistors, so the
  acquisition from reset is not run, and the reference-loss detector is not built.
