# okaskew datasheet

okaskew delays a 400 to 800 MHz reference (CLK_IN) so that the rising edge returning from an ADC's
clock tree (CLK_FB) lands on the reference edge. After reset and a start write, a two-step TDC
measures the skew once, the controller loads the coarse and fine codes, and a window phase detector
tracks from then on, one fine step a controller cycle. When the feedback lags by more than half a
period, the loop aligns the feedback to the reference's falling edge and inverts CLK_OUT.

Every figure below is from a schematic simulation in ngspice 45 with the sky130A kit's models,
junction areas and estimated wire loads. None is from an extracted layout yet, and none is from the
edge-by-edge model, which is not built yet. Each names the bench or deck that made it.

## Pins

| pin | direction | function |
|---|---|---|
| CLK_IN | in | reference, 400 to 800 MHz, 50 % duty, from a 50 ohm source |
| CLK_FB | in | the tree's leaf, returned to the IP |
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
| 2 | CCODE | coarse code; with CTRL.manual, the preset code |
| 3 | FCODE | fine code; with CTRL.manual, the preset code |
| 4 | LOCK_CYCLES | controller cycles from the first CLK_FB edge to LOCK |
| 5 | CONFIG | {K[4:0], LOCK_N[2:0]}, reset 0x5A (K 11, LOCK_N 2) |
| 6 | ID | 0x4B |
| 7 | STATE | sequencer state |

The controller waits for a start write after reset. Writing start with CTRL.manual set loads the
preset codes and enters tracking directly, which is how the loop bench starts from preset codes.
Status reads trail the controller by the crossing handshake, about 3 reg_clk plus 3 controller
cycles.

## Blocks

| block | figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| rx | rising-edge skew, 250 ps against 60 ps input edge | 4.4 ps | 9.7 ps | -1.0 ps | rx bench, both receivers through 50 ohm, 20 fF load |
| coarse line | delay at code 0 | 202 ps | 262 ps | 156 ps | coarse-line ramp deck, 800 MHz |
| coarse line | mean step (min to max) | 114 ps (65 to 130) | 149 ps (84 to 164) | 90 ps (74 to 107) | same |
| coarse line | span over 27 steps | 3077 ps | 4029 ps | 2440 ps | same |
| coarse line | power at code 20, 800 MHz | 2.96 mW | 2.76 mW | | coarse-line misc deck |
| fine line | fine span (rise / fall) | 178 / 160 ps | 217 / 179 ps | 145 / 139 ps | fine line alone, stand-in NAND driver |
| fine line | mean step (rise / fall) | 11.1 / 10.0 ps | 13.6 / 11.2 ps | 9.1 / 8.7 ps | same |
| div8 | power at 800 MHz | 0.20 mW | 0.18 mW | 0.23 mW | div8 bench, 400 and 800 MHz |
| div8 | reference stopped 0.5 us, shortest output phase after restart | | 0.97 of nominal | | same, 125 C |
| inv_mux | a to y delay, inv 0 / inv 1 | 181.7 / 181.8 ps | 238.2 / 239.1 ps | 143.3 / 144.0 ps | inv_mux bench, 800 MHz |
| inv_mux | shortest phase over 210 changes of inv and off | 0.488 T | 0.484 T | 0.487 T | same |
| out_buf | delay rise / fall into a clkbuf_16 plus 20 fF | 97 / 95 ps | 126 / 122 ps | 77 / 72 ps | out_buf bench |
| window_pd | window centre, nominal | 0.5 ps | 0.8 ps | 0.5 ps | pd bench |
| window_pd | fine window, nominal | 32 ps | 61 ps | 30 ps | pd bench |
| window_pd | coarse window, nominal | 120 ps | 145 ps | 95 ps | pd bench |

These block figures come from each block's own development deck, run once while the block was
designed; those decks are not kept in the repository and are not part of CI. The rows
of the specification come from the signoff benches below.

## Specification rows

The limits are the specification's. "CI" means `signoff run signoff/okaskew.toml` as .ci/run runs
it; "make loop" means `signoff sim benches/long.toml loop`, a run outside CI.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| pd_offset (mean and 3 sigma, 20 samples) | within +-15 ps | 9.8 ps | samples -11.2 to 13.4 ps, 2 of 20 unresolved | 7.0 ps | CI, pd bench |
| pd_window (mean less 3 sigma, fine steps) | at least 1 | 1.95 | 2 of 20 unresolved | 3.66 | CI, pd bench |
| rx_static (edges with the input held) | 0 | 0 | 0 | 0 | CI, rxhold bench |
| reset_unknowns | 0 | 0 | | | CI, logic bench |
| coarse_span, total_span, fine_span, supply_jitter | see limits | no value: falling edges 108 ps apart 4 cycles after a step to CCODE 16 | no value: rising edges 144 ps apart 4 cycles after a step to CCODE 21 | no value: 5.9 ps apart at CCODE 21, over the bench's 5 ps settling check | CI, line bench |
| lock_tt, updates_in_lock, no_glitch, static_phase_error, power_analog | see limits | no lock: held 0 cycles, 0 glitches, phase error 514 to 534 ps, 2.10 mW with the codes at 0; the controller in d_cosim drove none of its outputs | not run | not run | make loop (preset CCODE 1, FCODE 2, INV 0) |
| acquisition_tt, acquisition_glitches_tt | 16 cycles, 0 | stopped at 78 ns of 215 ns after 41 minutes | | | make acquire |

The pd bench searches the skew of CLK_FB against CLK_IN at the detector's pins, with both fed
through rx from 50 ohm sources with 50 ps edges at 800 MHz, in 1 ps brackets. The nominal fine
window is 32 ps at tt, 61 ps at ss_hot and 30 ps at ff_cold, and the coarse window 120, 145 and
95 ps.

## Known limits of this cut

- The coarse step is larger than planned (114 ps at tt), so a single coarse step at 800 MHz shortens
  one phase of CLK_OUT to 0.38 T at ss_hot. Tracking in lock moves the fine code, and a carry moves
  both codes on one edge, so this happens only when the coarse window is left.
- The window detector does not give the (1,0) false-lock pattern with CLK_FB near REF's falling
  edge, because REF from rx has about 56 % duty.
- CAL has no analog path, so K comes from CONFIG.
- The reference-loss heartbeat is not built.
