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
| CLK_FB | in | the tree's leaf, returned to the IP. rx passes a slower edge later (0.12 to 0.18 ps a ps of 20-80 % transition: 15.0 ps at tt and 21.5 ps at ss_hot for a 200 ps ramp, rxpair bench in the CI run of commit a465bdb, schematic); a 15 fF trim on REF centres the detector for the bench tree's clkbuf_4 leaf (20-80 % rise / fall of 100 / 69 ps at tt, 133 / 117 ps at ss_hot, the same run), and a leaf 10 ps slower than that rests the lock about 1.2 to 1.8 ps earlier at the pins |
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
| 5 | CONFIG | {K0[4:0], LOCK_N[2:0]}, reset 0x5A (K0 11, LOCK_N 2): K0 is the fine TDC's LSBs in one fine step, in eighths, used by FINE and wherever CAL finds no usable K |
| 6 | ID | 0x4B |
| 7 | STATE | sequencer state |
| 8 | CARRY | a write sets M0 (1 to 16, reset 8: the line's coarse step over its fine step is 6.6 to 9.2 over the corners, line and loop benches), the ratio of acquisition's trial carry, and makes it the ratio in use; a read gives M in use, the fine steps in one coarse step used by every carry: M0 until state CARRY measures M, which then stays until the next acquisition or write |
| 9 | K | read only: K in use, the fine TDC's LSBs in one fine step in eighths, measured in state CAL (K0 where CAL finds none or sets CAL_ERR) |

The controller waits for a start write after reset. The register port takes writes from the third
rising reg_clk edge after reg_rst_n rises, and an earlier write is ignored. Writing start with
CTRL.manual set loads the preset codes and enters tracking directly, which is how the loop bench
starts from preset codes.
Writes on successive reg_clk cycles travel to the controller as one transfer, so a whole preset
(CTRL, CCODE, FCODE, CARRY, CTRL with start) takes one handshake. Status reads trail the controller
by the crossing handshake, about 3 reg_clk plus 3 controller cycles.

A carry happens in tracking when the fine code sits at an end and the detector still asks for
more delay (or less): CT moves by one and FT by M the other way, on the same controller edge.

Acquisition after a start write, one controller cycle a state (architecture, operation table; the
register STATE gives the number): WAIT_FB (1) until the first CLK_FB edge has passed its
synchroniser, with FT resting at its middle code 8 and the coarse line in TDC mode; CTDC (2) arms
the snapshot; on its last edge CT takes N, the whole coarse steps that the snapshot asks for, and
INV its polarity, while LOAD (3) parks CLK_OUT; SETTLE (4) lasts until N/2 + 5 REF periods have
passed since that edge (none to two cycles); RESIDUE (5) reads the fine TDC, r1 = count - 16 (a
count of 0 or 32 moves FT to that end and reads again; a second one sets RANGE_ERR); on its last
edge FT moves by 8 r1 / K0; FINE (6) lets it settle and raises fhold; CAL (7) reads r2 and takes
K = 8 (r1 - r2) / (fine steps moved) where they are at least 3 (CAL_ERR and K0 outside K0/2 to
2 K0); on its last edge a trial carry at M0 (CT +1 and FT -M0 from FT 8 or more, else the other
way); CARRY (8) reads r3 and takes M = s (8 (r2 - r3) / K - moved) (CAL_ERR and M0 outside M0/2
to 2 M0 or over 16), and on its last edge CT and FT take the code that r3 and M ask for; CORRECT
(9) lets it settle, and TRACK (10) follows. Each division rounds to the nearest, halves away from
zero; benches/tdcdecode.py holds the same arithmetic. In tests/rtl/tb_ctrl.sv (Icarus, a
behavioural stand-in for line, tree, TDCs and detector) LOCK comes 12 to 13 controller cycles
after the first CLK_FB edge over 72 phases at 400, 600 and 800 MHz.

On transistors (acquire bench, whole deck with the controller in d_cosim, 800 MHz, bench tree with
every bank load on, schematic, fine_tdc of commit 2659a96, runs by hand on commit f2fa10d):

| corner | snapshot N, INV | FT after FINE | trial carry | codes at CORRECT | LOCK (cycles from the first CLK_FB edge) | glitches from the release | phase error after LOCK | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 3, 0 | 9 | CT 4, FT 1 | CT 4, FT 2 | 12 | 0 | -14.5 ps | 1,244 s |
| ss_hot | 2, 1 | 1 | CT 1, FT 9 | CT 1, FT 7 | 12 | 0 | 5.6 ps | 1,304 s |
| ff_cold | 3, 1 | 4 | CT 2, FT 12 | CT 2, FT 11 | 12 | 0 | 8.2 ps | 1,829 s |

The tt run is the configuration's (CI runs it); ss_hot and ff_cold are run by hand
(`SIGNOFF_HEADER` from `signoff sim ... rxhold --corner C`). Before the release CLK_OUT passes one or
two pulses: the deck's operating point is solved with the controller's outputs at 0 (design review
D3). The deck's ngspice holds about 4.6 GB of memory.

## Seamless carry

A carry moves CT by one cell and FT by M the other way on one controller edge. The switched cell
takes its new select at the first fall of its own input after the update, so the edges already
between that cell and the fine line must keep the old FT, and the first edge of the new path must
find the new one. The coarse line carries a copy of its return nands, driven by the cell selects
and loaded like the return nodes; every select change launches one edge in it, which reaches the
fine line on `mark` about d_sw - N (carry up) or d_sw - 3N (carry down) behind the last old edge,
where d_sw is the cell's retiming (326 to 355 ps at tt) and N a return nand's delay (50 to 60 ps at
tt). The controller raises `hold` a controller cycle before a carry and drops it a cycle after;
while it is high the fine line's latches open only on a short pulse made from each edge of `mark`,
and while it is low they follow FT at once. Idle loads hang on shadow nodes that swing with the
loaded nodes, so a latch may switch at either input level. The carry down leaves the narrower
window, about T/2 - 2N between the last old edge leaving n2 and the first new edge reaching n1, and
so sets the pulse's delay. The copy tracks the return path within 0.5 % at CT 26 and 3.6 % at CT 13
(doc/failures.md gives the measured timing).

## Closed-loop bench

The closed loop is judged as the specification's two runs, since one closed run from a phase
error takes over 30 minutes a corner. The loop bench (`signoff sim signoff/okaskew.toml loop
--corner CORNER`, benches/loop.py) first measures the blocks at the corner in short transistor
runs (benches/blocks.py: the line, the taps in TDC mode, the fine line and mux legs, the bench tree,
the receivers, the window detector, the Vernier and a lone flop, about 250 s of CPU at tt) and
fits the edge-by-edge model to them. From the same measurements it places the case: the polarity
and coarse code by the decoder's rule, the bank loads that put the null where the loop rests at
FCODE 0 or above and the tree jump carries down, and a drift of bank loads switched off one at a
time at 0.9 fine step a controller cycle, after which the jump's loads switch off again so that
the loop carries up. The model then settles the loop from preset codes three fine steps above
the lock (the first run). The model's rest judges the plan: where it lies more than a fine step
from the plan's, the plan's path skew is corrected by that much and the plan made again (up to
three rounds), and the other polarity is planned where the decoder's leaves the drift short of
the carry up (plan_rest_shift_steps, plan_correction_ps).

The second run is the tracking deck on transistors at 800 MHz (CLK_IN from a 50 ohm source with 50
ps edges, the controller in Icarus through d_cosim, CLK_OUT into the bench tree) started at the
codes where the model rests, with the preset taken as the controller's reset state
(benches/ctrl_cosim.sv, PRESET_AT_RESET): CLK_OUT is released on the controller's second CLK_CTL
edge, about 18.5 ns in, with no register transfer. The jump comes a cycle after the expected
LOCK, the drift nine cycles later (the steps to FCODE 0, fhold's cycle, the carry, the steps after
it and two cycles at rest), and the run holds lock through the carry down and the carry up.
The model runs the same case, timed from its own release, and settle_error_pct compares the
settling after the jump: the area under the phase error's distance from its final value, cycle
by cycle from the jump to the drift (ps ns), model against transistors. A run whose CLK_FB swings
under 90 % of vdd fails (fb_swing_pct).

It prints held_cycles, updates_in_lock, glitches (CLK_OUT phases under 40 % of T and runts between
10 and 90 % of vdd after the release), dropped_pulses, phase_error_ps (CLK_FB against CLK_IN at
the pins, the largest of the readings before the jump, before the drift and at the end, each the
mean over the controller cycle before it; readings_at_rest counts those whose codes held over that
cycle and the one before),
inverted, power_mw (the IP's own supply while locked, tree and logic buffers excluded),
jump_in_window, the carries each way inside the held window, the carry ratio, the fine step, the
jump in fine steps, the largest CLK_OUT interval deviation at a code update (displacement),
clk_out_high_pct, model_lock_cycles (the model's settling from the preset), the two settling
areas and settle_error_pct. It writes loop_trace.csv (codes and phase error a controller cycle)
and blocks.json.

Two-run loop by hand (`signoff sim` on the code of commit 2fd306f, schematic, 20 ps step; the
tt case once more at a 10 ps step with LOOP_TMAX for the halving check):

| figure | tt | ss_hot | ff_cold | tt at 10 ps |
|---|---|---|---|---|
| plan: INV, CCODE, jump, drift | 0, 4, 4.12 fine steps (3 gates), 9.8 | 1, 2, 3.30 (2 gates), 10.5 | 1, 4, 4.03 (3 gates), 12.7, 2.7 short of the carry up | as tt |
| plan against the model's rest | 0.00 fine steps | 0.00 | -5.33, then +2.00 and +1.00 (41.8 ps taken off) | as tt |
| model: settling from the preset | 5 cycles, to 4/3 | 6 cycles, to 2/1 | 3 cycles, to 4/3 | as tt |
| held_cycles, updates_in_lock | 32, 19 | 32, 19 | 32, 13 | 33, 19 |
| carries down / up in the held window | 1 / 1 | 1 / 1 | 1 / 0 | 1 / 1 |
| glitches, largest displacement | 0, 1.37 fine steps | 5, 5.28 fine steps | 0, 1.41 fine steps | 0, 1.34 fine steps |
| phase error before the jump, before the drift, at the end | 19.1, 12.0, -26.9 ps | 0.9, 8.9, -31.1 ps | 21.2, 24.4, -17.2 ps | 24.9, 17.0, -26.5 ps |
| readings at rest | 3 of 3 | 3 of 3 | 3 of 3 | 3 of 3 |
| CLK_FB's smallest swing | 102.3 % of vdd | 103.0 % | 102.9 % | 104.3 % |
| inverted, power_mw, clk_out_high_pct | 0, 4.075 mW, 52.5 % | 1, 3.526 mW, 44.9 % | 1, 4.339 mW, 46.9 % | 0, 4.075 mW, 52.7 % |
| settling area, model / transistors | 2431 / 2988 ps ns (18.6 %) | 2939 / 3737 ps ns (21.4 %) | 1786 / 1487 ps ns (20.2 %) | 2431 / 2480 ps ns (2.0 %) |
| transistor run (372 / 369 / 372 ns), wall time with other runs beside it | 1593 s | 1327 s | 1968 s | 2068 s |

At the 20 ps step the transistors rest a fine code under the model after the carry down at ss_hot
and ff_cold (1/4 against 1/5, 3/5 against 3/6), which is where the settling areas part; at 10 ps
the tt case rests at the model's codes throughout. ss_hot and ff_cold at 10 ps, run after that
table: static phase error 38.6 and 30.6 ps (readings 17.6, 1.3, -38.6 and 19.7, 25.6, -30.6 ps,
all at rest), glitches 16 and 0, displacement 5.24 and 1.38 fine steps, settle_error_pct 34.5 and
56.4 % (ss_hot still a code under the model after the carry down; ff_cold at the model's codes but
with 1142 against 1786 ps ns of settling area). So the 20 ps step is not the whole of the
model's difference from the transistors (Maximum time step; model_agreement in signoff/pending).

The first two-run loop by hand (`signoff sim` on commit 9c0a443):

| figure | tt | ss_hot |
|---|---|---|
| plan: INV, CCODE, jump, drift | 0, 4, 4.12 fine steps (3 gates), 8.8 fine steps | 1, 2, 3.30 (2 gates), 9.5 |
| model: settling from the preset | 5 cycles, to 4/3 | 6 cycles, to 2/1 |
| transistors: codes before the jump | 4/2 | 2/0 |
| held_cycles, updates_in_lock | 29, 16 | 28, 17 |
| carries down / up in the held window | 1 / 0 | 1 / 1 |
| glitches, largest displacement | 0, 1.80 fine steps | 13, 4.83 fine steps |
| phase_error_ps | 35.9 ps | 25.7 ps |
| CLK_FB's smallest swing | 102.3 % of vdd | 101.5 % of vdd |
| power_mw, clk_out_high_pct | 4.058 mW, 52.6 % | 3.531 mW, 45.0 % |
| settling area, model / transistors | 1117 / 919 ps ns (21.5 %) | 863 / 1183 ps ns (27.1 %) |
| CPU (block runs, transistor run of 336 / 332 ns) | about 250 s and 1,260 s | about 210 s and 1,300 s |

## Edge-by-edge model

The model (model/, guide in model/README.md) runs the controller's RTL on Icarus under cocotb
against a Python model of the analog blocks, one controller cycle a CLK_CTL edge, with every edge
of CLK_IN, REF, CLK_OUT, CLK_FB and FBR as an event, separate rise and fall delays, and each
sense-amplifier flop inside its measured band deciding at random from the case's seed. Its
parameters come from the corner's block runs; a few timings no bench measures (REF to CLK_CTL,
CLK_CTL to a new code at the lines, the parallel load's two cells a period) are assumed and listed
in the guide. You run one case from the command line:

```
python3 -m model.run --corner tt --blocks build/.../blocks.json --freq 800 --phase-ps 150 --jump-steps 3
```

The model bench (`signoff sim signoff/okaskew.toml model --corner CORNER`, benches/model_bench.py)
measures the blocks, fits the model and runs 9 frequencies from 400 to 800 MHz by 64 initial phases
and every snapshot decode boundary at -1 and +1 ps (882 acquisitions from reset at tt), and prints
lock_cycles_max with the worst case's frequency and phase. By hand (`signoff sim` on commits
f991eb8 at tt, ead1465 at ff_cold and b6f0adb at ss_hot, model on schematic block runs):

| corner | lock_cycles_max | worst case | cases that never locked | CPU (block runs) |
|---|---|---|---|---|
| tt | 13 | 400 MHz, phase 0 | 0 | 217 s |
| ss_hot | 15 | 400 MHz, decode boundary at +933.4 ps, +1 ps | 0 (812 cases) | 308 s |
| ff_cold | 13 | 400 MHz, phase 0 | 0 | 299 s |

The sweep itself takes about 12 s of CPU. The [[fault]] tests/faults/window_loads.patch (the
detector's fine-clock stages with seven of their thirteen delay loads) closes the fine window to
11.4 ps at tt against a 17.0 ps fine step (block runs), and the model's sweep on those blocks
left 299 of 882 cases unlocked.

## Bench tree

The bench tree (benches/tree.spice) stands for a converter's clock tree between CLK_OUT and
CLK_FB. It is built of inverting clkinv stages, each driving at most four times its own input
capacitance with every switched load on (sizing/tree_fanout.py: 3.81 at most, on n2, n5, n8 and
n9), and keeps the earlier tree's leaf, a clkbuf_4 into about 18 fF of wire, so that CLK_FB's edge
into rx, REF's trim and the pair skew stay as they were.

```
root ─► clkinv_2 ─► n1 ─► clkbuf_4 ─► b1 ─► clkinv_8 x10 (n2 .. n11) ─► clkinv_2 ─► n12 ─► clkbuf_4 ─► leaf (CLK_FB)
          4 other branch buffers ┘     bank: 64 nfet-switched 5 fF loads on n2..n11   2 other leaf-group inverters ┘   └ 5 other leaf buffers
                                       jump: gate pairs on n10/n11, n6/n7, n3/n4
```

- Twelve inversions and two buffers: non-inverting, as the earlier tree, so the loop's choice of
  polarity is kept. The loop bench's survey (open loop at codes 0 and 6, both polarities; by hand
  on commit 77d4e6a with the loop's corner files, schematic) takes INV 0 at tt (need 505 ps, CCODE
  5; 492 ps and CCODE 4 on the earlier tree), INV 1 at ss_hot (333 ps, CCODE 2; 321 ps, CCODE 2)
  and INV 1 at ff_cold (325 ps, CCODE 4; 318 ps, CCODE 4).
- The drift bank: 64 loads of about 5 fF (MIM 1.4 um) on 1 um nfets, nine on n2, n5, n8 and n9,
  five on n3, n4, n6, n7, four on n10 and n11, switched on in the order that spreads them round
  the nodes. An nfet passes its load only to vdd - Vt, so each load slows its node's rising edge
  more than its falling one; the loads sit on nodes of both polarities in equal numbers. Pass
  gates made the bank, and the tree, about 1.66 times slower from tt to ss_hot (doc/failures.md).
- The jump: three gates, each switching a pair of loads on two adjacent nodes (28, 20 and 15 fF
  on 2, 1.5 and 1.2 um nfets). jumpb, jumpxb and jumpyb stay in the port list, unused.
- The branch buffer after the root inverter is the leaf's cell at the leaf's load, at an inverted
  point: the leaf's falling edge lags its rising edge by 16 to 18 ps at every corner, and the branch
  buffer's lag falls on CLK_FB's rising edges instead (doc/failures.md).

The tree bench (`signoff sim signoff/okaskew.toml tree --corner C`, benches/tree.py) runs eleven
copies of the tree in one deck, each driven as in the loop (a 50 ohm source with 50 ps ramps into
a kit buf_2 into out_buf), CLK_OUT's high phase 40, 50 or 60 % of T, with the bank all on or all
off and the jump's gates on or off (at 40 and 60 %: all four; at 50 %: bank on with and without
the jump, bank off), four periods at 800 MHz, the first left out. Figures from `signoff sim` on
commit 77d4e6a (schematic, 10 ps maximum step):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| tree_swing: smallest CLK_FB swing, % of vdd | at least 90 | 105.6 | 105.2 | 105.2 |
| tree_high_change: largest CLK_FB high phase less CLK_OUT's, % of T | at most 2 | 0.96 | 1.31 | 0.98 |
| tree_slew: largest 20-80 % edge of a clock node or CLK_FB, % of T | at most 15 | 5.3 (n2) | 8.7 (n2) | 4.1 (b1) |
| delay root to leaf, bank on, no jump, 50 % in | earlier tree +-40 ps: 949 / 1357 / 712 ps | 938.0 ps | 1360.9 ps | 704.7 ps |
| delay, bank off | | 710.7 ps | 1019.9 ps | 542.6 ps |
| drift span (bank on less bank off) | about 200 / 260 / 150 ps at least | 227.3 ps | 341.0 ps | 162.2 ps |
| bank load, mean step over each eighth of the bank (tree run, 53 / 47 / 47 % in) | under a fine step | 3.3 to 3.7 ps | 4.8 to 5.6 ps | 2.3 to 2.6 ps |
| jump, three gates, bank on, 50 % in | three fine steps at least; aim about 61 / 90 / 51 ps | 70.5 ps (4.0 steps) | 103.1 ps (4.0) | 50.2 ps (3.4) |
| CPU of the bench (user and system, `/usr/bin/time` on `signoff sim`) | aim under 60 s at tt | 46 s | 46 s | 48 s |

The fine steps are the loop bench's (CI run of commit de5f033: 17.47 / 25.77 / 14.57 ps). CLK_FB's
high phase less CLK_OUT's runs +0.35 to +0.96 % of T at tt, -0.67 to +1.30 % at ss_hot and +0.58
to +0.98 % at ff_cold over the eleven cases; the spread at ss_hot comes from the nfet-switched
loads (60 % in reads 2.0 % of T more than 40 % in with the jump on). With 45 % in at ss_hot, bank
and jump on, CLK_FB swings from -0.03 to 1.77 V and its high phase moves by 0.13 % of T (the bench
with that case added, by hand on commit 77d4e6a). The swing is above 100 % because the leaf
overshoots both rails by about 50 mV. CLK_FB's 20-80 % edges (bank on, no jump, 50 % in) are 63.0 /
48.6 ps rise / fall at tt, 89.0 / 80.9 ps at ss_hot (the earlier tree: 89.1 / 84.1 ps, its
tree-bench run at ss_hot) and 48.9 / 34.9 ps at ff_cold: the leaf's edge into rx is kept.

What the bank does not give: the loop bench's present plan (benches/loop.py make_plan) drifts
the tree from the lock after the jump's carry down to past a carry up, 17 + the window in fine
steps + half the jump - M: about 14.5 / 14.4 / 15.7 fine steps (254 / 370 / 229 ps) at tt /
ss_hot / ff_cold with this jump and the window and M of the CI run of de5f033, and it places the
start anywhere within a coarse step of the bank's end, so it wants about a coarse step more. This
bank spans 13.0 / 13.2 / 11.1 fine steps, so make_plan will not find a start and end on it: the
loop bench needs the start placed for it (the two runs of design review C5) or a shorter drift.
A bank of 390 / 540 / 330 ps within fanout 4 would need about seven more bank stages, over 400 ps
more delay at tt than the earlier tree's.

## Blocks

Every figure in this table is from the CI run of commit de5f033 (`signoff run
signoff/okaskew.toml` on a clean clone), schematic, the per-corner figures from that run's corner
folders. The line bench drives the coarse and fine lines from a 50 ohm source at 800 MHz with the
codes through kit buffers, each tap loaded with a 4 fF MIM capacitor (heavier than a snapshot
flop's input, so its coarse steps and spans are upper figures of the circuit's), and takes a
code's delay only from edges that
enter at least 1.3 T after the change and leave the line before the next one. The coarse steps are
taken at FT 0 and the fine span at CT 0. The pd bench feeds CLK_IN from a 50 ohm source with 50 ps
edges into a 150 fF pad and CLK_FB from a replica of the bench tree's leaf (a kit clkbuf_4 into
18 fF), through the receivers, REF's trim and the REF and FBR arm gates, and searches each output's
flip in 1 ps brackets (5 ps for the coarse flops). Its fine step is the fine line's largest single
step, from a short run of the fine line in the same bench. Since commit dac2997 each sample is one
transient through ngspice's shared library: after every cycle the bench reads the flops and places
the next CLK_FB edge, halving each fine flip's bracket from the corner's nominal flip, with every
fl probe after a cycle 8 ps below it and every fe probe after the fl probe, so that the probed flop
last decided 0 (the flops keep about 1 ps of memory of their last decision). The coarse flips, the
four half-period probes and the strobe check run in the nominal run only; a mismatch sample takes
the two outer half-period probes, which hold the smallest margin of each flop. Since commit
b49d54c both pd decks run with ngspice's device bypass (the fine line's deck switches it on 1 ps
into the run, after an operating point found without it, since with it 7 of 20 ff_cold samples
failed there); on the same seeds it moved pd_offset by at most 0.19 ps, pd_window by at most 0.011
fine steps and the half-period margin by at most 0.18 ps, each under a tenth of its margin
(`signoff sim` of commit 08d26d3 against 2671b26 at each corner, schematic). The rxpair bench runs rx alone from the
50 ohm source and from slower ideal ramps, and the pd bench's front end at zero skew.

| block | figure | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| coarse line | step, smallest to largest (upper figure, 4 fF taps) | 108.5 to 135.3 ps | 152.9 to 186.9 ps | 78.9 to 105.1 ps | line |
| coarse line | span over 27 steps (upper figure, 4 fF taps) | 3504 ps | 4813 ps | 2631 ps | line |
| coarse and fine lines | total span (upper figure, 4 fF taps) | 3771 ps | 5138 ps | 2833 ps | line |
| fine line | span over the largest coarse step | 1.97 | 1.74 | 1.89 | line |
| fine line | settling after a one-cell coarse step at FT 16 (first edge against the settled delay) | 0.84 ps | 1.97 ps | 1.16 ps | line |
| both lines | largest edge displacement at a carry (carry segments at CT 13 and 26, each way) | 2.1 ps (1.28 fine steps of interval deviation) | 47.7 ps (3.76) | 2.9 ps (1.30) | line |
| fine line | write margin of the carry's latch write (smallest of the carries) | 22.9 ps | 42.3 ps | 25.1 ps | line |
| both lines | delay change for 10 mV of supply, longest codes | 41.9 ps | 58.3 ps | 26.4 ps | line |
| coarse line | power, 800 MHz | 0.96 mW | 0.63 mW | 1.18 mW | line |
| fine line | power, 800 MHz | 0.19 mW | 0.18 mW | 0.20 mW | line |
| rx | delay, from the 50 ohm source's edge | 142.6 ps | 180.1 ps | 115.7 ps | rxpair |
| rx | extra delay on a 200 ps (0-100 %) ramp | 15.0 ps | 21.5 ps | 7.9 ps | rxpair |
| bench tree leaf (replica) | 20-80 % rise / fall | 100 / 69 ps | 133 / 117 ps | 84 / 49 ps | rxpair |
| rx pair with REF's trim | FBR less REF against the pins, leaf's edge on CLK_FB | 0.09 ps | 5.29 ps | -2.31 ps | rxpair |
| window_pd | offset at the pins, nominal | 0.5 ps | -4.9 ps | 2.7 ps | pd |
| window_pd | fine window, nominal | 58 ps | 51 ps | 57 ps | pd |
| window_pd | coarse window, nominal | 204 ps | 282 ps | 144 ps | pd |
| fine line | largest single step (pd bench's own run) | 20.5 ps | 27.4 ps | 16.6 ps | pd |
| window_pd | (fe, fl) with CLK_FB at T/2 -100 to +100 ps | (1, 0) | (1, 0) | (1, 0) | pd |
| rx | output edges with the input held, supply disturbed | 0 | 0 | 0 | rxhold |
| tracking path | CLK_OUT high phase at lock (INV 1 at ss_hot and ff_cold) | 52.4 % | 44.8 % | 47.0 % | loop |
| tracking path | fine step near the lock code, open loop | 17.46 ps | 25.77 ps | 14.57 ps | loop |
| tracking path | coarse step near the lock code, open loop (upper figure, 4 fF taps) | 135.2 ps | 170.3 ps | 100.3 ps | loop |
| earlier bench tree | jump, in fine steps (its loads: n5 and n4; n5; all three) | 3.22 | 2.37 | 3.44 | loop |
| bench tree | see Bench tree: swing, high phase, slews, delay, drift span, jump | | | | tree |

The supply figure holds the supply at the two extremes of a 10 mV peak-to-peak tone (vdd +-5 mV)
at CT 27 and FT 16. This equals the 1 MHz tone's effect because the tone's period is about 200
times the longest delay through the lines, so each edge sees a constant supply.

The line bench with the marker and the balanced return nand (circuits of commit 761ddd8; each tap
loaded with 4 fF as in the loop deck, a cap_mim_m3_1 of 1.3 x 1.3 um;
20 ps maximum step with bypass; schematic; `signoff sim signoff/okaskew.toml line --corner C` at
tt and ss_hot; at ff_cold the same command stopped on an output crossing before the first input
edge, and its figures are that run's tables read with the bench's code of commit 816cc6e) gave:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| coarse step, smallest to largest | 108.5 to 134.5 ps | 152.9 to 186.4 ps | 79.0 to 106.6 ps |
| coarse step at CT 13 to 14, rising / falling edge | 129.0 / 133.2 ps | 184.3 / 174.8 ps | 96.1 / 101.1 ps |
| coarse step at CT 26 to 27, rising / falling edge | 133.6 / 128.7 ps | 174.7 / 184.2 ps | 101.6 / 93.6 ps |
| fine span, rising / falling edge | 266.0 / 288.2 ps | 338.1 / 323.9 ps | 198.8 / 230.5 ps |
| fine span over the largest coarse step (fine_over_coarse) | 1.98 | 1.74 | 1.87 |
| coarse span | 3504 ps | 4813 ps | 2631 ps |
| total span | 3770 ps | 5137 ps | 2833 ps |
| carry ratio M (the sweep's mean step in fine steps, rounded) | 8 | 9 | 7 |
| largest CLK_OUT interval deviation over the carries (limit 1.5) | 1.06 fine steps | 4.74 fine steps | 1.29 fine steps |
| smallest write margin (below) | 84 ps | 96 ps | 58 ps |
| CPU, three runs of about 100 ns each | 1233 s | 1270 s | 1261 s |

Write timing: in each carry the latch enable's rise against the last old edge's crossing of n2
and the first new edge's crossing of n1 (same runs):

| carry | tt | ss_hot | ff_cold |
|---|---|---|---|
| up at CT 13: after the old edge / before the new edge (window) | 140 / 336 ps (476) | 187 / 290 ps (477) | 106 / 397 ps (503) |
| down at CT 13 | 84 / 280 ps (364) | 96 / 142 ps (238) | 58 / 358 ps (416) |
| up at CT 26 | 143 / 346 ps (490) | 189 / 284 ps (473) | 117 / 422 ps (538) |
| down at CT 26 | 89 / 303 ps (392) | 99 / 127 ps (226) | 69 / 382 ps (451) |

At tt and ff_cold every write lands between the edges and the carry deviation is within 1.5 fine
steps. At ss_hot the carry down's window is about 230 ps and the write is still running when the
first new edge reaches n1 (63 and 65 ps displacements); see doc/failures.md. The architecture's
step budget (at most 170 ps at ss_hot) is missed: 186.4 ps. The step-halving pair (20 against 10
ps at tt) has not run; the settling check is 0.2 of the maximum step (4 ps at 20 ps).

Attempt 3 of the carry (circuits of commit 107f7f4: the fine line's enable pfets 8.4 um, their
pull-downs 2.52 um, latch output pfets 1.26 um, switch-gate nfets 0.84 um; each tap 4 fF; 20 ps
maximum step with bypass; schematic; `signoff sim signoff/okaskew.toml line --corner C`). The bench
of that commit runs two runs: the fine span and CT 0 to 15 first, then the carries at CT 13 and 26
inside the rest of the sweep and the supply steps; M is the first run's mean coarse step in fine
steps; a swept code changes once its taken edges have reached the switched cell. The ss_hot row
is from the bench of commit 7476fb3 (its sweep holds a swept code whole periods longer: at ss_hot
the bench of 107f7f4 found one edge at a phase and stopped).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| coarse step, smallest to largest | 108.5 to 135.3 ps | 152.9 to 186.9 ps | 78.9 to 105.1 ps |
| fine span, rising / falling edge | 266.3 / 288.5 ps | 338.6 / 324.5 ps | 199.0 / 230.8 ps |
| fine span over the largest coarse step (fine_over_coarse) | 1.97 | 1.74 | 1.89 |
| coarse span / total span | 3504 / 3771 ps | 4813 / 5138 ps | 2631 / 2833 ps |
| carry ratio M (first run) | 7 | 9 | 7 |
| largest CLK_OUT interval deviation over the carries (limit 1.5) | 1.28 fine steps | 3.76 fine steps | 1.30 fine steps |
| enable after the last old edge at n2, smallest (at least about 20 ps) | 22.9 ps | 42.2 ps | 25.1 ps |
| switches' gates settled before the first new edge at n1, smallest (at least about 30 ps) | 217.5 ps | 66.2 ps | 308.0 ps |
| CPU, two runs of 101 + 176 ns (tt), 112 + 193 ns (ss_hot), 97 + 166 ns (ff_cold) | 1025 s | 1074 s | 1026 s |

Write timing, attempt 3: enable after the last old edge at n2 / before the first new edge at n1 /
switches' gates settled before that edge (same runs):

| carry | tt | ss_hot | ff_cold |
|---|---|---|---|
| up, CT 13 to 14 | 99.0 / 386.3 / 296.9 ps | 135.3 / 340.6 / 212.2 ps | 74.4 / 429.7 / 365.3 ps |
| down, CT 14 to 13 | 22.9 / 323.2 / 217.5 ps | 42.2 / 239.9 / 98.0 ps | 25.1 / 390.7 / 308.0 ps |
| up, CT 26 to 27 | 102.8 / 398.3 / 308.9 ps | 137.5 / 333.1 / 206.3 ps | 84.0 / 454.4 / 391.4 ps |
| down, CT 27 to 26 | 29.7 / 341.7 / 236.3 ps | 47.2 / 205.3 / 66.2 ps | 36.7 / 414.4 / 333.2 ps |

Every write now lands between the edges at every corner, the switches' gates settled at least
66 ps before the first new edge (ss_hot, CT 27 to 26); the carry down's enable rises 23 to 37 ps
after the last old edge at tt and ff_cold, so the lower bound of about 20 ps is the narrow side
there. The carry figure still fails at ss_hot: at the carry down from CT 27 to 26 one falling
edge moved by 47.7 ps (the rising edges and the CT 13 carries within 5.9 ps), not traced; and at
CT 13 the fine line's upper 9 steps add about 35 ps less than a coarse step (doc/failures.md). The
supply figure at ss_hot is 58.3 ps (46.8 ps with the 2 fF taps of the CI run of commit a465bdb). At ff_cold the falling edge's
first taken edge in the coarse sweep was 101.2 ps under its code's settled delay at one code
(the settled delays passed their check). That edge came from the two-run bench's second run,
whose hold at CT 16 followed its jump from 13/16 to 16/0; the one-run bench (below) has no such
jump, and in its ff_cold run (`signoff sim` on commit cc0f66b) the first taken edges of the sweep
lay within -0.4 to 1.9 ps of their settled delays.

Since commit 331c04a the bench is one run (design review B6): the fine codes at CT 0, the whole
coarse sweep with the carries at CT 13 and 26 on the way, then the supply steps, with one
start-up period and no wait at the first hold. The carries take the corner's preset ratio M (7 /
9 / 7), which the sweep measured at every corner; where the sweep measures another M a second run
repeats the carries alone with it (that path has its unit tests and has not run on transistors).
The one run is 268 / 290 / 256 ns at tt / ss_hot / ff_cold against 285 / 305 / 269 ns for the
two, and every figure of the table above moved by 0.03 or less on the same corners (runs of
08d26d3 against 331c04a, `signoff sim` or the bench run on signoff's corner files, schematic).

![coarse line tuning](tuning_curve.png)

### div8

div8 is a ripple of three TSPC flops with weak keepers, so it keeps its state while the
reference is stopped. The pull-down keeper on each stage's first dynamic node is footed by that
stage's clock, so it never fights the series pull-up while the latch is open. The feet load q1
and q2, which delayed CLK_CTL by 9 / 11 / 7 ps at tt / ss_hot / ff_cold (800 MHz); q2's driver is
7 % wider to carry them, which puts CLK_CTL's rising edge within 0.6 / 0.6 / 4.7 ps of the
unfooted divider's (div8 bench decks at a 5 ps step, run by hand on the corner files of the CI
run of commit dc5a6ba, schematic). A NAND3 decodes
one state of the count, and a static master-slave flop retimes it on REF's falling edge into the
detector's strobe, one REF period wide, centred on the sixth REF rising edge after CLK_CTL
rises.

The div8 bench runs CLK_IN from a 50 ohm source with 50 ps ramps into the 150 fF pad, through rx
and REF's arm gate, with REF and FBR wired and loaded as in okaskew_track and okaskew_tdc but for
two kit MIM capacitors that stand in for the coarse line's entry and the fine TDC's stop (REF's
edges within 0.5 ps of the deck with both blocks, ss at 1.71 V and -40 C). The strobe drives
window_pd and CLK_CTL a kit clkbuf_4 and 30 fF. After two controller periods from the operating
point it counts the REF periods in four controller periods and between four strobes (a missing
period counts as wrong), the strobe's delay from REF's falling edge, and its slack, the least
time from an edge of the frame decode to the REF falling edge that samples it. The rows
div8_slow_cold and div8_slow_cold_strobe run it in CI on ss at 1.71 V and -40 C, at 400 and 800
MHz. These figures are from `make div8-crossings` on commit 604873a, schematic; the
kit's resistor and capacitor corners move only the MIM capacitors here, since the wire estimates
are plain capacitors.

| condition | REF periods a controller period / between strobes | strobe delay, 800 MHz | strobe slack, 400 / 800 MHz |
|---|---|---|---|
| tt, 1.80 V, 27 C | 8 / 8 at 400 and 800 MHz | 201.9 ps | 1050.4 / 425.2 ps |
| ss, 1.71 V, 125 C, passives high (ss_hot) | 8 / 8 | 269.0 ps | 994.6 / 366.3 ps |
| ff, 1.89 V, -40 C, passives low (ff_cold) | 8 / 8 | 154.5 ps | 1082.6 / 456.6 ps |
| ss, 1.71 V, -40 C, passives high (div8_slow_cold) | 8 / 8 | 295.2 ps | 956.3 / 329.1 ps |
| ss, 1.71 V, -40 C, passives low | 8 / 8 | 295.5 ps | 960.7 / 330.9 ps |
| ff, 1.71 V, 125 C, passives low | 8 / 8 | 173.1 ps | 1057.4 / 432.1 ps |
| ff, 1.71 V, 125 C, passives high | 8 / 8 | 173.1 ps | 1059.7 / 434.0 ps |

Two further runs of the bench, by hand at 800 MHz with headers written for them, also divided by
8: sf at 1.71 V and -40 C (strobe slack 348.9 ps) and ss at 1.62 V and -40 C, outside the
specification's supply range (264.8 ps). Before the keeper's foot the divider gave no controller
period at ss, 1.71 V, -40 C and 800 MHz (doc/failures.md).

## Specification rows

The limits are the specification's. Every figure is from the CI run of commit de5f033 (`bash
.ci/run` on a clean clone: `signoff run signoff/okaskew.toml`), schematic; per-corner figures
are read from that run's corner folders, since its report gives the worst corner only.

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| fine_span | at least 1.2 coarse steps | 1.97 | 1.74 | 1.89 | line |
| total_span | at least 1350 ps | 3771 ps | 5138 ps | 2833 ps | line |
| coarse_span | at least 1250 ps | 3504 ps | 4813 ps | 2631 ps | line |
| supply_jitter | at most 30 ps | 41.9 ps | 58.3 ps | 26.4 ps | line |
| carry_displacement_line (own row) | at most 1.5 fine steps | 1.28 | 3.76 | 1.30 | line |
| pd_offset, mean and 3 sigma of 20 samples | within +-15 ps | -9.7 to 9.5 ps (equal loads, below) | -18.8 to 8.0 ps | -4.7 to 9.0 ps | pd |
| pd_window, mean less 3 sigma | at least 1 fine step | 1.30 | 0.20 | 2.21 | pd |
| pd_half_period_pattern (own row) | 1 | 1 | 1 | 1 | pd |
| pd_half_period_margin, 20 samples (own row) | at least 0 ps | 201.2 ps | 83.5 ps | 283.6 ps | pd |
| rx_pair_skew (own row) | within +-10 ps | 0.09 ps | 5.29 ps | -2.31 ps | rxpair |
| rx_static | 0 edges | 0 | 0 | 0 | rxhold |
| held_cycles (lock_tt, lock_every_corner) | at least 20 | 34 | 32 | 36 | loop |
| updates_in_lock | at least 3 | 17 | 21 | 20 | loop |
| glitches (no_glitch) | 0 | 0 | 8 | 0 | loop |
| update_displacement (own row) | at most 1.5 fine steps | 1.38 | 4.46 | 1.27 | loop |
| phase_error_ps (static_phase_error) | at most 50 ps | 31.2 ps | 28.8 ps | 29.8 ps | loop |
| inverted (inversion_exercised, ss_hot) | 1 | 0 | 1 | 1 | loop |
| power_mw (power_analog, tt) | at most 5 mW | 4.09 mW | 3.48 mW | 4.38 mW | loop |
| reset_unknowns | 0 | 0 | | | logic |

The line bench's 4 fF taps are heavier than the snapshot's flops, so coarse_span and total_span
above are upper figures of the circuit's.

The pd bench's mean offset at ss_hot is -5.3 ps (REF's trim centres tt, and rx lags the slower
ss_hot leaf edge by 5 ps more), and its window's sigma there about 13 ps.

pd_offset is not met at tt either. The pd bench hangs an equal 35 fF MIM capacitor on REF and on
FBR and holds the strobe high, while in okaskew_track REF carries the line's entry, div8 and the
fine TDC's stop, FBR carries the line's fb entry, the fine TDC's start, the fb_seen flop and its
trim, and div8 strobes the detector. In a schematic run with REF and FBR loaded and strobed that
way (20 mismatch samples at tt; its deck is not kept in the project), the mean plus 3 sigma is
over the +15 ps limit, and the nominal offset moves by several ps
between the two loadings. The pd bench's equal loads do not show this.

The loop bench also printed, at tt / ss_hot / ff_cold: M 7.74 / 6.61 / 6.89; the fine step 17.47 /
25.77 / 14.57 ps; the jump 3.22 / 2.37 / 3.44 fine steps; one carry down (at the jump) and one
carry up (at the end of the drift) inside the held window, with the jump inside it, at every
corner; no dropped pulse; the largest CLK_OUT interval deviation at a code update 24.1 / 115.0 /
18.4 ps; the phase error at the pins before the jump 16.3 / 14.2 / 23.8 ps, after it 24.6 / 21.0
/ 18.4 ps and after the drift -31.2 / -28.8 / -29.8 ps, each with the codes steady; and CLK_OUT's
high phase at lock 52.4 / 44.8 / 47.0 % of T. CCODE moved only in the two carries at every corner
(codes by cycle in each corner's command.log). At ss_hot the carries' displaced edges gave the 8
short phases that no_glitch counts.

## Maximum time step

Each bench's maximum time step is meant to be the largest whose figures move by less than a tenth
of their margin when it is halved. The check was run once at tt for each bench; the loop bench
does not meet it (below).

| bench | maximum step | halved | what moved (tt) |
|---|---|---|---|
| line | 20 ps | 10 ps | fine_over_coarse 1.968 against 1.983 (0.015 of the 0.077 allowed); coarse span 3504 against 3491 ps, total span 3771 against 3757 ps (225 and 242 ps allowed); carry_displacement_fine_steps 1.281 against 1.299 (0.018 of the 0.022 allowed); supply jitter 41.9 against 40.0 ps (a row not yet met, listed); the pair took 1008 and 1639 s of CPU. The pair ran on the two-run bench; the one-run bench of commit 331c04a (same circuits, step and settling rule) has no pair of its own |
| pd | 20 ps search at reltol 1e-4; 20 ps fine-line deck at reltol 1e-3 | 10 ps each | nominal: the null (offset) 0.534 against 0.554 ps, 0.02 ps of the 0.58 ps that pd_offset allows and the 1.7 ps that static_phase_error allows; coarse window 204 ps both; margin 218.19 against 218.31 ps; window 58 against 57 ps (one 1 ps bracket); the fine line's largest step 17.862 against 17.923 ps (window 3.247 against 3.236 fine steps, 0.05 allowed) |
| rxpair | 2 ps | 1 ps | pair skew 0.09 / 5.29 / -2.31 against 0.09 / 5.27 / -2.30 ps at tt / ss_hot / ff_cold; rx lag on a 200 ps ramp 14.97 both at tt |
| rxhold | 50 ps | not run | its figure is a count of output edges with the input held (0 at every corner) |
| div8 | 20 ps | 10 and 5 ps | at ss, 1.71 V, -40 C, 800 MHz: strobe slack 328.8 against 331.2 ps at 10 ps and 332.1 ps at 5 ps (a tenth of its margin is 33 ps), strobe delay 295.2 against 296.0 and 295.3 ps, every count the same; 19 / 32 / 55 s of CPU (bench by hand on the corner files of `signoff sim` of commit 2967dcf, schematic) |
| tree | 10 ps | 5 ps | at tt / ss_hot / ff_cold: fb_swing_pct 105.59 / 105.21 / 105.18 against 105.78 / 105.30 / 105.58 (1.5 allowed); high_change_pct 0.96 / 1.31 / 0.98 against 0.92 / 1.28 / 0.95 (0.10 / 0.07 / 0.10 allowed); slew_max_pct 5.27 / 8.70 / 4.14 against 5.24 / 8.68 / 4.10; delay 938.0 / 1360.9 / 704.7 against 936.9 / 1359.7 / 702.4 ps (4 ps allowed against the +-40 ps match); jump 70.48 / 103.14 / 50.23 against 70.21 / 103.24 / 50.63 ps (0.4 ps at ff_cold: under a tenth of its margin over three fine steps, 0.65 ps, but over a tenth of its 3.2 ps over the 47 ps aim); bank span within 0.8 ps. Run at every corner, by hand on commit 77d4e6a with the bench's --tmax option (43 / 39 / 48 s of CPU at 10 ps, 61 / 61 / 72 s at 5 ps) |
| loop | 20 ps | 10 ps | not met: open loop at CCODE/FCODE 5/0, 5/8, 6/0 and 6/0 with INV 1, CLK_FB's skew 132.77, 256.30, 245.30, 919.94 against 119.77, 242.50, 233.82, 907.67 ps: 11.5 to 13.8 ps against the 1.7 ps allowed (a tenth of static_phase_error's margin); the fine and coarse steps between them moved by 0.8 and 1.5 ps. The closed-loop pair of commit 98fe9fd (below) also moved |

On the present bench tree (every bank load on, no jump) the open-loop tracking deck at CCODE 5,
FCODE 0, INV 0, tt, was run once more for 14 periods at several step controls (the corner files of
the loop bench at tt; CPU from the runs' rusage, taken with other runs beside them,
so the CPU figures are rough): CLK_FB's skew read 101.17 ps at a 5 ps cap (220 s of CPU), 106.14 ps
at 10 ps (122 s), 120.07 ps at 20 ps (108 s), and at a 20 ps cap with trtol 1 and 3 105.21 ps
(209 s) and 111.99 ps (123 s), with trtol 1 at 30 and 40 ps caps 105.12 and 104.96 ps (174 and
175 s). So the loop's 20 ps cap reads CLK_FB about 19 ps late against 5 ps, more than a fine step
at tt, and 10 ps about 5 ps late, still over the 2 ps that the halving rule allows. The closed
loop at 10 ps (LOOP_TMAX) ran once at each corner beside it (Closed-loop bench).

The pd pair ran on the pd bench of commit dac2997, nominal at tt (`signoff sim
signoff/okaskew.toml pd --corner tt --samples 0`, with PD_MAX_STEP_PS=10 for the search's halved
run and PD_FINE_MAX_STEP_PS=10 for the fine line's). The loop's open-loop pair ran the loop
bench's open_loop at tt on the corner files of its tt run on the branch cpu (tree with every bank
load on; 50 ns, judged on the last three CLK_FB edges of each code) at TMAX 20 and 10 ps: every
CLK_FB edge at the pins came 11.5 to 13.8 ps later at 20 ps, so the loop's step fails the halving
rule by a factor of about 8. Against a 2 ps run CLK_FB's edges were 2.4 ps off at a 10 ps cap and
0.6 ps at 5 ps on the tracking-path deck, so a step that passes is 5 ps or less; the 10 ps run took
542 s of CPU against 368 s at 20 ps (1.5 times), and 5 ps took 2.8 times the CPU of 25 ps there,
so the loop would need about 2.5 times its CPU at 20 ps, some 8,000 s a corner. The rxpair pair
ran on commit 98fe9fd with the step set in a copy. The loop pair ran on the loop bench of commit 98fe9fd, but with two settling cycles
after the drift (run end 440 ns): `signoff sim signoff/okaskew.toml loop --corner tt`, then
`benches/loop.py --tmax 10 --plan plan.json` on the same corner files with the first run's plan.
The 10 ps run rested one fine code higher before the jump (5/2 against 5/1, 26.3 against 23.5 ps
at the pins), and the later codes followed from that: a quantised loop rests on either side of a
window edge when the line's delay moves by part of a step, and known-here puts CLK_FB's edges
2.4 ps off at a 10 ps cap and 17 ps off at 25 ps, against a 2 ps run. The line pair ran on commit c14040c, `signoff sim signoff/okaskew.toml line --corner tt` with LINE_MAX_STEP=10e-12 for the halved run.
A 10 ps cap on the loop would take about 1.7 times the CPU of CI's longest runs; listed as
loop_time_step.

## Bench CPU time

From the CI run by hand of commit af157f2 (clean clone, empty HOME, 8 cores, nothing else on the
machine; SIGNOFF OPEN): .ci/run printed 13257 s of CPU (user 13085 s, system 171 s) and 2607 s of
wall time, against the 10,000 s budget (ci_cpu in signoff/pending). The loop's and acquire's
transistor runs from their run folders' file times (one ngspice thread each, so wall time is about
CPU time), the block runs, pd and line from their own CPU lines.

| bench | tt | ss_hot | ff_cold | share (architecture, CI budget) |
|---|---|---|---|---|
| loop: block runs | 346 s | 375 s | 339 s | |
| loop: transistor run (372 / 369 / 372 ns) | 1546 s | 1430 s | 1857 s | |
| loop | 1892 s | 1805 s | 2196 s | about 1,000 s a corner |
| model: block runs (the sweep of 876 / 812 / 946 cases on Icarus comes on top and was not read off) | 295 s | 325 s | 286 s | about 200 s a corner |
| window_loads fault: block runs of the model bench on the faulted copy | 316 s | 332 s | 327 s | |
| acquire (one run) | 1467 s | | | 1,300 s |
| pd (nominal and 20 samples) | | | | 1867 s in all; 1,600 s |
| line (one run) | 643 s | 646 s | 631 s | about 550 s a corner |
| div8 (two runs at ss, 1.71 V, -40 C: 400 and 800 MHz; CPU by hand on commit 2967dcf; 43 + 31 s of wall beside other runs in the CI run by hand of commit f693392) | | 27 + 19 s | | |

Attempt 5 of design review B6 (this cut): the memory gate lets every run finish, and the loop's
schedule grew by 25 ns for two cycles at rest before the drift, so CI rose from 11658 s (commit
ced1dbb, two runs lost) to 13257 s. The branch blocks-cpu, not merged, cuts one call of the block
runs by about a third (280 to 185 s at tt side by side with the old code; taps deck 3.7 to 2.3 GB)
with every output the model reads within its tolerance; the loop has not run on it.

The pd bench on the branch pd-cpu (runs by hand, not CI: each sample of each corner run twice
side by side, the bench of commit 6f293e7 and the new one, with signoff's headers for those seeds,
schematic, CPU from /usr/bin/time): a sample's tail, never read, keeps only REF's edge on which the
last half-period probe's REF-clocked flops decide; the fine line deck ends once its last rising edge
has left the line; the bench reads ngspice's vectors without importing numpy (0.4 s a run). Every
printed figure of the 60 samples and 3 nominal runs is the same at its printed precision. CPU a
sample: 23.48 to 22.20 s at tt (-5.5 %), 21.36 to 20.92 s at ss_hot (-2.0 %), 28.69 to 27.96 s at
ff_cold (-2.5 %), with other runs on the machine. The 30 % asked of this bench is not reached: one
warm cycle instead of two, a fine line deck of one period a code and larger caps all moved figures
past what is allowed (doc/failures.md), and the search's probe count is already near what its
conditioning cycles allow (an offline count on the tt flips gave no gain from other first steps).

The earlier runs follow.

From the CI run of commit de5f033 (8 cores, nothing else on the machine): the loop's runs from
their run folders' file times (each run is one ngspice thread and no more runs than cores were
under way, so a run's wall time is about its CPU time), pd and line from their own CPU lines.
.ci/run printed 18485 s of CPU in all (user 18368 s, system 117 s) and 4671 s of wall time. The
run of commit 82aff51 before it took 19950 s.

| bench | tt | ss_hot | ff_cold | in all | share (architecture, CI budget) |
|---|---|---|---|---|---|
| loop: plan runs (survey, one tree run, open loop near the lock) | 709 s | 638 s | 955 s | | |
| loop: closed run (515 / 510 / 531 ns) | 2835 s | 2616 s | 3704 s | | |
| loop | 3543 s | 3254 s | 4659 s | 11456 s | about 1,600 s a corner |
| pd (nominal and 20 samples) | 1382 s | 1075 s | 1423 s | 3880 s | 1,000 s |
| line (one run) | 1020 s | 1023 s | 1031 s | 3074 s | about 500 s a corner |
| rxpair, rxhold | 8 s | 8 s | 10 s | 26 s | 200 s with the rest |

The closed run costs about 3 s of CPU a simulated ns while the deck is static (before CLK_IN
starts at 68 ns), 5 to 8 s from then to the preset and about 6 s after it (measured on the branch
cpuloop). A pd sample spends 73 % of its time in the skew search (17 to 25 cycles of 1.25 ns, 1.6
to 2.3 s each, 70 % of it in the kit's device evaluations) and 23 % in the fine-line deck
(measured on the branch cpupd at tt).

Attempt 2 of design review B6, not merged (figures from `signoff sim` runs of those branches):
the register script driving on reg_clk's falling edge (the preset's transfer 20 ns sooner), one
tree run at the chosen polarity with four periods a level and shorter survey segments cut the
loop by 130 to 180 s a corner (about 4 %); at ss_hot every printed figure matched its baseline
run but for the 20 ns shift (both on the tree of commit 2eb2616, which lost lock there after the
carry down), and at tt and ff_cold only the plan's figures had a baseline to compare; a pd search that steps out from the prior in four 4 ps steps before doubling cut about 6 %
(62.6 to 58.4 s a tt sample), with the offset and window within a tenth of their margins on the
same seeds. Neither reaches the shares: the closed run's length is set by the held window and by
the drift of about M fine steps at under one a cycle between the two carries, and the pd search
keeps the tolerances its failure notes record. The architecture's way is the edge-by-edge model's
settling run with a short transistor run.

Attempt 3 of design review B6 (merged in de5f033; its CPU is the table above): ngspice's device
bypass in both pd decks (pd 4584 to 3880 s), the line bench as one run (3480 to 3074 s), and in the
loop the survey's segments cut to 10 / 12 / 10 periods (the settling that attempt 2 measured, with
an edge to spare) and one tree run at the chosen polarity (loop 12059 to 11456 s). Every figure of
every bench in that run is the one of the run of 82aff51 at its printed precision but for the pd
rows (offset -9.7 to 9.5 ps at tt against -9.5 to 9.3, window 2.21 fine steps at ff_cold against
2.19, the smallest half-period margin 83.5 ps at ss_hot against 83.7: each within a tenth of its
margin, from bypass), and three figures with no row: the line bench's fine settling (0.84 / 1.97
/ 1.16 ps against 0.81 / 1.94 / 1.19) and write margin at ss_hot (42.28 against 42.24 ps), and the
pd bench's nominal largest fine-line step at ss_hot and ff_cold (27.45 and 16.59 ps against 27.46
and 16.53). Tried and taken back (doc/failures.md): a forced preset with CLK_IN
from 1 ns, which took the closed run to 416 / 408 / 433 ns and would have cut about 500 s a
corner, lost lock at ss_hot after the carry down, where CLK_FB already swings only about 1 V in
the kept run; shorter exact and tree runs went with it, since they move the plan's figures and
so the ss_hot trajectory. Also tried (doc/failures.md): a looser search and larger caps in the pd
bench, a 40 ps step and a clock without breakpoints in the line bench; each moved a figure by more
than a tenth of its margin. The shares are still out of reach by trimming; the model's settling
run with a short transistor run (architecture, CI budget) is the next step.

## Known limits of this cut

- A carry moves CLK_OUT's edges by about |coarse step - M fine steps| (the seamless carry
  above): 1.28 and 1.30 fine steps at tt and ff_cold, 3.76 at ss_hot in the line bench, where
  every write lands in its window but one falling edge of the carry down at CT 26 moves by 47.7 ps
  (attempt 3). In the loop bench the largest displacement at a code update is 1.37 / 5.28 / 1.41
  fine steps at tt / ss_hot / ff_cold, with 5 short CLK_OUT phases at ss_hot (CI run by hand of
  commit af157f2, schematic). The coarse step is
  187 ps at ss_hot, over the architecture's 170 ps.
- The bench tree passes CLK_OUT's 40 to 60 % high phase at full swing with every load on (Bench
  tree), and the loop runs on it: CLK_FB's smallest swing is 102.3 / 103.0 / 102.9 % of vdd (CI run
  by hand of commit af157f2). Its drift bank (227 / 341 / 162 ps) cannot take the ff_cold loop to
  the carry up: started at 50 of its 64 loads to place the lock, it falls 2.7 fine steps short, so
  ff_cold's loop takes the carry down only (loop_carry_up).
- The model's settling after the jump differs from the transistors' by 18.6 / 21.4 / 20.2 %
  (model_agreement, at most 20 %): at the loop's 20 ps step the transistors rest a fine code under
  the model after the carry down at ss_hot and ff_cold; at 10 ps the difference is 2.0 / 34.5 /
  56.4 %, so the step is not all of it (Closed-loop bench).
- The static phase error depends on CLK_FB's edge: rx passes a slower edge later, 0.12 to 0.18 ps
  a ps of 20-80 % transition. REF's trim centres the detector for the bench tree's clkbuf_4 leaf at
  tt; at ss_hot the pair still differs by 5.3 ps and at ff_cold by -2.3 ps (rxpair).
- CLK_OUT's high phase at lock is 52.4 % at tt and 44.8 % at ss_hot with INV 1 (CI run of de5f033): the arm gate and
  the lines add 2 to 3 % of T to the high phase.
- The window detector's spread at ss_hot misses pd_offset and pd_window; with CLK_FB from the leaf
  replica pd_window at ss_hot is 0.20 fine steps (CI run of de5f033; window sigma about 13 ps).
  pd_offset also fails at tt with okaskew_track's own REF and FBR loads and div8's strobe, which
  the pd bench's equal loads do not show (Specification rows).
- The loop bench's 20 ps step does not meet the halving rule: the open-loop deck reads CLK_FB 19 ps
  late against a 5 ps step at tt (Maximum time step, loop_time_step).
- Supply-induced jitter misses at tt and ss_hot, since line_bias is not built.
- The two-step TDC's reading of known delays (the tdc bench) is not in CI; the acquisition from
  reset runs on transistors at tt in CI (12 cycles; acquire bench) and at ss_hot and ff_cold by
  hand, and the reference-loss detector is not built.
