# Design failures

Each entry says what failed, its cause and its fix. Figures are from schematic simulations in
ngspice with kit devices, junction areas and wire estimates, at the corner named.

## rx: a first stage tripping at vdd/2 missed the pair-skew budget
A receiver whose first stage trips at vdd/2 gave a rising-edge skew between a 60 ps and a 250 ps
input edge of 14 ps at tt, 25 ps at ss_hot and 3 ps at ff_cold, against a 10 ps budget. A slow edge
only gains drive once it has passed the trip point, so it lags. The trip point was lowered by about
0.15 V with a long nfet (L = 0.3) and an lvt pfet, which also holds the trip point within about
20 mV from ss_hot to ff_cold. The skew is now 4.4 ps at tt, 9.7 ps at ss_hot and -1.0 ps at ff_cold.
The falling-edge skew is 44 to 63 ps, which the loop does not see because the detector compares
rising edges.

## sizing: the model's cgg parameter understates gate capacitance
The device parameter cgg read 0.76 fF/um for an nfet at L = 0.15 and 0.9 V, where the gate current
of an AC run gave 1.25 fF/um, because the parameter leaves out overlap and fringe capacitance. The
tables take Cgg from the AC run.

## coarse_cell: the select was read from the wrong latch node
The cell turned when ct was 1, because S was taken from the slave latch's internal node, which is
the inverse of ct. S now comes from the true output.

## coarse_cell: AOI and OAI cells were too slow
Putting the fb entry and the hold into every cell as AOI22 and OAI21 gates gave 165 ps a gate at
minimum size and 100 ps at 0.84/1.26 um at tt, from the stacked pfets and their own load. The cells
are plain NANDs now. The fb join and the hold are NANDs at line level, with two matching NANDs in
cell 0's turn path.

## coarse_cell: resting cells kept a stale ct
After a parallel load from 20 to 0 the line kept the old path, and out stuck after leaving TDC
mode, because a cell whose forward input rests never clocks its retiming flop. A chained select
(pin, pout) now lets a cell pass only behind passing cells and keeps the slave open while the cell
before it turns.

## coarse_cell: ratioed keepers could not be overwritten
Keepers made as weak inverters (L = 1 um) held the slave node at 0.66 V, so a 0 was never written.
The keepers are clocked now and are off while the latch is open.

## coarse_cell: the retiming took most of the rest phase
S settled about 600 ps after fin fell at tt, against a 625 ps rest at 800 MHz, because of three
clock inverters in the slave path and minimum gates driving the select inputs. The select logic
moved ahead of the slave, the slave enable is one gate from fin, and the select-side pfets were cut
to 0.84 um. S now settles about 310 ps after fin falls at tt.

## coarse_line: the first step was short
The step from code 0 to 1 was 65 ps at tt against about 114 ps for the others, because cell 0's
forward output had no tap load while the matching gates in the code-0 path were loaded. Cell 0's
forward output and the fb entry gate now carry the same load as a forward node.

## fine_line: loads on the output node missed one edge polarity
With loads on the output of a two-stage line, the falling edge barely saw them (9.5 ps rise step
against 6.5 ps fall), because the nfet switch conducts only once the node is below vdd - Vt. The
line has four stages now, with loads only on the internal nodes n1 and n2, one polarity each.

## fine_line: the retiming window closed at 800 MHz
A latch window of "in low and out low" closed because the line's own delay of 220 to 500 ps used up
the low phase, so the line stopped following the code above FCODE 11 at tt and above FCODE 1 at
ss_hot. The window is "in low" alone now.

## fine_line: the latch enable was too slow
A NOR enable with a stacked pull-up drove 32 pass-gate gates and took several cycles to flip the
latches. Two inverters of 0.84/1.68 um buffer the enable now.

## fine_line: the first edge after a load switched on was off by 5 ps
An idle load capacitor sat at 0 V instead of its rest level. An lvt follower now holds the n1 loads
near vdd - Vt and an nfet holds the n2 loads at vss. About 3 to 4 ps remains.

## div8: the divider stalled at first run
Keeper feedback devices of 0.42/0.8 um were nearly as strong as the two-pfet series pull-up, so the
first stage's dynamic node took about 400 ps to rise and the later stages never toggled. The keeper
feedback devices are 0.42/2 um now.

## div8: no strobe at ss_hot, 800 MHz
The strobe decode was a NOR3 (three series pfets) fed one inverter after the stage output, and it
settled after the REF falling edge that samples it. It is an active-low NAND3 now, with 366 ps of
slack at ss_hot (div8 bench, 800 MHz).

## div8: no controller clock at ss, 1.71 V, -40 C, 800 MHz
At the cold end of the slow corner the second stage's dynamic node x2 rose to only about 1.0 V in
q1's low phase, so its keeper pulled it back when q1 rose. q2 and q3 stopped, CLK_CTL gave no
period in 60 ns and the strobe came every second REF period. The div8 bench showed it (4 missing
periods, 19 strobe errors), and so did a deck of the whole okaskew core with its codes held. The
cause was the keeper's long-channel pull-down on x, which fought the two series pfets while the
latch was open and, with slow pfets and a cold nfet, nearly matched them. Widening the series
pfets to 0.84 um divided by 8 at ss but not at sf, 1.71 V, -40 C (periods of 14 REF periods) or
at ss, 1.62 V, -40 C (periods of 12), in runs by hand of that deck. The x keeper's pull-down of
each stage is footed by the stage's clock now, so it is off while the latch drives x, and q2's
driver is 7 % wider to carry the feet's load, which keeps CLK_CTL's phase within 5 ps. The divider
divides by 8 in those two runs too, and at every crossing of the specification's ranges at 400
and 800 MHz (`make div8-crossings`, doc/datasheet.md). With the feet the loop bench's update_displacement at tt
reads 1.878 fine steps against 1.467 before, though CLK_CTL's phase is kept (signoff/pending).

## inv_mux: an aligner between the two legs made the delays worse
A cross-coupled aligner between a and not-a turned the legs' skew into duty error (-8 and +10 ps at
ss_hot). It was removed, and the pass gate and the complement inverter were trimmed on their own to
a difference under 1 ps on the rising edge.

## inv_mux: one enable flop a leg could stretch the output
A request landing on the enable flop's sampling edge at ss_hot left the enable settling 790 ps late
and delayed y's rise by 49 ps (a phase of 0.461 T); closer still would give a runt. Each leg now has
a two-flop synchroniser clocked on its own falling edge.

## window_pd: a DC reference on the flop's db made it decide late
With db at a 0.7 to 0.9 V level the input pair is weak and integrates for about 100 ps, so a data
edge after the clock still won. The flops get a true and complement pair now.

## window_pd: sampling REF with fb-clocked flops put the window at -100 ps
The first detector sampled REF with flops clocked by fb through matched paths, and its window was
centred at -100 ps at tt and -77 ps at ff_cold. A sense-amplifier flop samples its data one aperture
after its clock (38, 55 and 79 ps at ff_cold, tt and ss_hot), which matched paths do not cancel. A
replica of the flop's front end in the data path left +18 to +27 ps. The detector is symmetric now:
one flop clocked by fb samples REF, a mirror flop clocked by REF samples fb, so the window is centred
at zero by construction and its width is the aperture less a tracking delay.

## window_pd: an inverter chain did not track the aperture
With an inverter-only data delay, sized right at tt, the fine window came out inverted at ff_cold and
too wide at ss_hot, because the aperture scales about 2.7 times from ff_cold to ss_hot while inverter
chains scale 1.4 to 1.7 times. The data path now passes a clocked copy of the flop's front end, and
the width is set by a loaded stage in the fine clock path.

## window_pd: the data path did not return low at ss_hot (open)
In one ss_hot mismatch sample (seed 4) the offset was -31 ps and the window 130 ps, because the
copied front end does not finish precharging within the 490 to 575 ps low phase. A reset of the data
through a NOR was tried and centres the window, but shrinks it at ss_hot to one fine step. Not
fixed yet.

## window_pd: no false-lock pattern (open)
With fb rising near REF's falling edge the fine pair reads (0,1), inside, instead of (1,0), because
REF out of rx has about 56 % duty at tt and its data falls slowly, so both flops see high data. Data
pulses shorter than T/2 less the window would fix it. Not fixed yet.

## controller: Icarus rejected constant selects in always_comb
Icarus printed "sorry: constant selects in always_* processes" for part-selects inside always_comb.
Those selects moved to continuous assignments.

## tap_select and the tdc bench: a whole two-step TDC deck does not finish
One nominal sample of the tdc bench (coarse line in TDC mode, 54 snapshot flops, tap_select and
fine_tdc, about 4,500 kit devices) ran for over 26 CPU-minutes without finishing. tap_select alone
is 1,358 devices. The bench stays out of the configuration, and the row tdc_error stays open, until
the deck fits. Two further mistakes were found on the way: the Vernier's LSB disagreed with the
thermometer slope because a flop's input capacitance changes once it is clocked (buffers now sit
between the chains and the flops), and the run chain of tap_select read a floating node through a
naming slip of its generator (found by a switch-level check).

## Loop decks: the simulator set trtol to 1 and took the kit's slow start
With any XSPICE device in a deck, ngspice lowers trtol from 7 to 1 for the whole circuit, which
multiplies the time steps; `set xtrtol=7` keeps the default. Without the kit's own settings
(`set ngbehavior=hsa` and `set ng_nomodcheck`), expanding 1,000 kit devices took 35 s, against
6 s with them. The loop benches write both into their .spiceinit and use KLU. The tracking-path
deck still runs at 11 to 18 s of CPU per simulated ns and the whole deck at about 40 s, so the
closed-loop runs are make targets outside CI.

## Loop bench: the open-loop characterisation read an unsettled output
The first segment of the open-loop run read skews that changed by up to 300 ps from cycle to cycle,
because inv_mux leaves its power-up state only after its synchronisers have seen several edges, and
changing legs takes as long. The first segment is 24 cycles now, the inversion is measured last,
and every segment must agree within 5 ps over its last four cycles or the bench stops.

## Line bench: successive edges differ by 4 ps at a held code
At tt and ff_cold, two successive rising edges at the same fine code differed by 3.8 and 4.0 ps,
which stopped the bench at its 3 ps settling check. A fine load that has just been switched on
charges its node over a few cycles. The check was widened to 5 ps and later replaced, as the next
entry on the line bench says.

## Line bench: its settling check failed a line that works
The bench stopped 4 cycles after a single coarse step at tt and ss_hot, reading 108 and 144 ps
between successive edges. A run of its own deck at tt (codes 15, 16, 17, 16, 15, 8 periods each)
showed every step taken by the first edge after the change: the check's window held an edge that
entered 0.3 ns before the next change and, with 2.2 ns in the line, met the new code. The bench's
25 ps step also spread the delay at a held code by 2 to 6 ps. The bench now takes only edges that
enter at least 1.3 T after a change and leave the line before the next one, at a 5 ps maximum step.
The coarse cell was left as it was.

## Loop deck: the controller in d_cosim drove none of its outputs
The closed loop at tt from a preset (370 ns) never locked, and every controller output stayed at 0,
even off, whose reset value is 1. The Icarus shim of d_cosim keeps one 32-bit word a port, and the
wrapper had a 78-bit input and a 62-bit output. The wrapper's ports are 32 bits or narrower now,
and tests/test_cosim.py passes a known pattern through the bridges and the wrapper. With the ports
split, the preset was still lost: the wrapper's write script started while the register block was
held by its own synchronised reset. The script now waits for that release and reads the codes back.

## fine_line: the fine span was 1.09 coarse steps at ss_hot
Loads switched by an nfet alone charge only to about vdd - Vt, so the falling edge saw a smaller
load (176 ps of span against a 164 ps coarse step at ss_hot). Switching the n1 loads through pfets
grew one edge's span to 300 ps and cut the other's to 171 ps, since a switch loads its node only on
the edge that starts from the rail it passes well. Each load now switches through a transmission
gate, and its MOS capacitor is at the shortest length. The span is 1.84 coarse steps at tt, 1.71 at
ff_cold and 1.65 at ss_hot.

## fine_line: the first edge after a load switched on was 25 ps slow
Idle n1 loads were held at 1.54 V, while in use at 800 MHz the switch only charged them to about
1.15 V, so the first edge through a newly switched load was 25 ps slow at tt and 31 ps at ss_hot.
Idle loads are now held at their node's resting level, vdd on n1 and vss on n2.

## fine_line: the delay at FT 16 settles over three periods at ss_hot
With the transmission-gate loads at FT 16, the falling-edge delay moves by up to 16 ps for about
three periods after a coarse step at ss_hot, because the loaded nodes do not finish a swing within
half a period. The loop samples its detector once every 8 periods, so this does not disturb
tracking. The line bench measures it as its own figure instead of stopping on it.

## Carry: edges between the switched cell and the fine line took the new FT with the old CT
A carry (CT c to c+1 with FT 16 to 16 - M at one instant, and back) displaced one CLK_OUT edge by
120.5 ps at tt, 79.5 ps at ff_cold and about 220 ps at ss_hot in the line bench. Cell c takes its
new select at the first fall F0 of its input after the update, and the first edge of the new path
is the next rise E1 there, but the fine line took FT whenever its own input rested low, so every
edge already between cell c and the fine line left with the old CT and the new FT, and for half of
all carries E1 reached the fine line while its input was high and its latches were shut.
Fix: a marker runs back through a copy of the return nands, driven by the cell selects, and its
edge at the fine line opens the latches for a short pulse. While hold is high (a controller cycle
before a carry to a cycle after) the latches open on that pulse alone, and every idle load hangs
on a shadow node that swings with its own node, so a latch may switch at either input level.

The timing argument, with N a return nand's delay and d_sw the retiming from F0 to the new select:
F0 reaches the return node r(c) 2N after cell c's input (carry up) or 4N (carry down), and E1
reaches it T/2 + 4N or T/2 + 2N after. The marker leaves its own stage d_sw + N after F0, so it
trails F0 by d_sw - N (up) or d_sw - 3N (down) all the way to the fine line. The write must fall
after F0 has left n1 and n2 and before E1 reaches n1: a window of about T/2 + 2N (up) or T/2 - 2N
(down) after F0, so the carry down sets the detector's delay. Measured in short carry decks built by
the line bench's own deck function (coarse line of commit a9b405e, 10 ps maximum step, schematic):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| d_sw, F0 to the new select | 326 to 355 ps | 429 to 459 ps | 251 to 277 ps |
| F0 from cell c's input to r(c), up / down | 99 / 242 ps | 137 / 326 ps | 74 / 186 ps |
| E1 after F0 at r(c), up / down | 752 / 493 ps | 804 / 448 ps | 719 / 525 ps |
| marker after F0 at r(c), up / down | 325 / 166 ps | 420 / 205 ps | 254 / 132 ps |
| marker against the return path, c = 26 | 3.8 to 7.7 ps early over 1666 to 2298 ps | | |
| marker against the return path, c = 13 | 0.8 to 21.8 ps early over 604 to 1137 ps | | |

The copy tracks the return path within 0.5 % at c = 26 and 3.6 % at c = 13 (ff_cold), against a
window of about 200 ps at ss_hot for the carry down, so the detector's delay and the latch write
decide the carry, not the copy.

## fine_line: the first carry enable opened 450 ps after mark
Four loaded inverters between mark and the write pulse put the enable 454 to 494 ps after mark at
tt, 16 ps after E1 had reached the fine line: the edge took the old loads and the latches were only
half written (carry deck at tt, 5 ps step). The pulse now starts two gates after mark.

## fine_line: a pass-gate latch could not be written by a short pulse
With the latches written through minimum pass gates against a ratioed keeper, writing a 1 took 214
ps at tt and 291 ps at ss_hot from the enable to the latch output, so the pulse ended before some
latches flipped, and the loads moved again when hold fell (a second displaced edge, 130 ps at tt).
A long-L keeper's channel loaded the latch node, and the pass gate's pfet waited for the enable's
complement. The latches are now set and reset by nfet stacks from ft and its complement: 68 to 115
ps at tt, 101 to 151 ps at ss_hot and 45 to 86 ps at ff_cold (the fine line alone, mark from a kit
buffer, schematic).

## Coarse line: rising and falling steps differed by 24 to 33 ps
With every nand pfet at 2.5 um the line bench's coarse step alternated 109 to 117 and 142 to 148 ps
at tt, by edge polarity and cell parity, so no integer M fitted both edges. A step adds the
forward and the return nand and moves the turn: with D = F - R (fall less rise delay of a gate),
the step for a rising cell input less that for a falling one is D(fw) - 2 D(turn) + 2 D(re, tin)
- D(re, rin). The forward and return nands drive a tap, a cell's inputs and a dummy; the turn
nand drives only its return nand's tin, so its D differs and nothing cancels it. Fix: the return
nand's tin pfet is 2.96 um (and the marker copy's select pfet with it). A six-cell sizing deck
(codes 2, 3, 4, schematic, 5 ps step) read D = -28.8 / -23.0 / -28.8 ps at tt / ss_hot / ff_cold
with 2.5 um; 3.0 um gave +10.3 at ss_hot and 3.2 um +7.5 / +21.7 / +2.9, so 2.96 um splits the
corners (about -5 / +8 / -8). A wider forward pfet (4 um with the dummy) gave -7 / +7 / -12 and
a narrower turn pfet +19 / +36 / +13. Line bench (circuits of commit 761ddd8, 20 ps step): the
rising and falling steps at one cell now differ by 2 to 6 ps at tt, 9 to 13 ps at ss_hot and 1 to
17 ps at ff_cold (the 20 ps step spreads ff_cold's sweep by a few ps). The ss_hot corner is the
open part: every pfet knob moves ss_hot about 1.25 times as far as tt.

## Carry down at ss_hot: the write did not finish inside its window
Line bench at ss_hot (commit 761ddd8, 20 ps step, M 9): the carry down moved one edge alone by 63
ps at CT 13 and 65 ps at CT 26, so the largest CLK_OUT interval deviation was 4.74 fine steps. The
bench's write timing (latch enable against the crossings of n2 and n1) showed the cause:

| carry, CT | tt | ss_hot | ff_cold |
|---|---|---|---|
| up, 13 to 14: enable after the last old edge at n2 / before the first new edge at n1 | 140 / 336 ps | 187 / 290 ps | 106 / 397 ps |
| down, 14 to 13 | 84 / 280 ps | 96 / 142 ps | 58 / 358 ps |
| up, 26 to 27 | 143 / 346 ps | 189 / 284 ps | 117 / 422 ps |
| down, 27 to 26 | 89 / 303 ps | 99 / 127 ps | 69 / 382 ps |

Cause, from a short carry deck built by the line bench's own deck function (CT 13 to 14 and back,
M 8 / 9 / 7, 20 ps step, schematic, circuits of commit 761ddd8, 172 s of CPU at ss_hot): the enable's four 4.2 um pfets drove about 100 fF of write gates and took 156 ps
from 20 to 80 %, and a set (a load turned on, the carry down) went enable, a, b through a 0.84 um
pfet, then g: the switches' gates settled 196 ps after the enable's mid-point, 54 ps after the first
new edge had reached n1.

Fix (commit 107f7f4): the enable's pulse pfets 8.4 um and the pulse nands' pull-downs 2.52 um, the
latch output pfet 1.26 um and the switch-gate inverter's nfet 0.84 um. The same deck then read, at
ss_hot, the enable 42 ps after the last old edge and the latch outputs (b and a; the deck did not
save g) settled 110 ps after it and 130 ps before the first new edge (carry down), 72 ps before it
on the carry up (the wider output pfet slows a reset); at ff_cold the enable 25 ps after the last
old edge. The line bench's figures below take g too. The carry down's
edge displacement fell from 63 to under 5 ps at ss_hot.

## Fine line: the latch node on the switch pfets displaced the first new edge
Attempt 3 first dropped each bit's g inverter and drove the switch pfet and the shadow nfet from the
latch node a (the same polarity), with the keeper pfet at 0.84 um, so a set turns a load on one gate
after the enable. In the short carry deck at ss_hot the write ended 121 ps before the first new edge,
yet that edge's n1-to-n2 delay was 34 ps short of the settled one (233 against 267 ps) and the carry
figure read 3.48 fine steps; with the g inverters kept (and the other sizes) it was within 5 ps. Not
traced further: the g inverters stay.

## Carry at ss_hot: a displaced edge with the write in time, and M fine steps against a coarse step (open)
Line bench at ss_hot (circuits of commit 107f7f4, bench of commit 7476fb3, 20 ps step, M 9,
1074 s of CPU): every write lands in its window (enable at least 42 ps after the last old edge,
switches' gates settled at least 66 ps before the first new edge), yet at the carry down from CT 27
to 26 one falling edge moved by 47.7 ps and the carry figure reads 3.76 fine steps (limit 1.5); the
rising edges and both CT 13 carries stay within 5.9 ps. Not traced: candidates are the first edge
over loads just switched on (as in the note above) and the coarse line's own first edge through
cell 26. Second, the steady delays either side of the carry differ:
With the write inside its window, the carry figure at ss_hot is set by the steady delays on either
side of the carry: at CT 13 the rising edge's delay is 3256 ps at CT 14 / FT 7 and 3221 ps at
CT 13 / FT 16 (short carry deck, M 9), so the fine line's upper 9 steps add 149 ps (16.6 ps a step)
against a 184 ps coarse step there, while the sweep's mean fine step is 20.7 ps. That 35 ps is
1.7 fine steps before any displaced edge. The next step is a fine line whose top steps equal its
mean (or an M taken at the carry's own codes, as the controller's trial carry does).

## Line bench: a swept code's early change left one edge at ss_hot
The bench of commit 107f7f4 changes a swept code once its taken edges have reached the switched
cell, judged by an upper estimate of that time. It held such a code for SKIP + 0.65 + one period
plus the estimate, as for a code whose edges must leave the line; but there the actual delay is
under the estimate and gives slack, and here the estimate itself is the deadline, so at ss_hot one
code's window held one edge of a polarity and the bench stopped. A swept code is now held SKIP plus
two whole periods plus the estimate (commit 7476fb3), and a test checks every code at every phase.

## Line bench: a 40 ps maximum step moved the steps
To cut the bench's CPU time (design review B6), the bench of commit 08d26d3 ran at tt with a 40 ps
maximum step (schematic, `LINE_MAX_STEP=40e-12`). It took 788 s of CPU against 1166 s at 20 ps,
but single coarse steps moved by up to 14 ps, so the largest step rose from 135.3 to 149.4 ps and
fine_over_coarse fell from 1.968 to 1.779, more than twice the 0.077 that a tenth of its margin
allows. The sweep's ratio M became 8 instead of 7, and the carry figure went from 1.281 to 0.771
fine steps. The bench keeps its 20 ps step.

## Line bench: a clock without breakpoints moved the carry figure
The pulse source's four breakpoints a period cost about 12 % of the bench's time points. The same
trapezoid as a clipped sine (a B source) with one flat PWL point a period to keep the time steps in
step with the clock took 882 s of CPU at tt against 1003 s (the one-run bench of commit 331c04a,
schematic), and its sweep figures stayed within 0.02 of the pulse's fine_over_coarse. But its carry
figure was 1.376 fine steps at a 20 ps step and 1.312 at 10 ps, a halving change of 0.064 against
the 0.019 that a tenth of the margin allows (the pulse source's pair: 1.281 and 1.299). The
breakpoints at each clock corner hold the edges' timing to the step, so the pulse source stays.

## Line bench: an output crossing before the first input edge
At ff_cold (commit 761ddd8) the sweep_high run, which starts from DC at CT 16, crossed vdd/2 at the
output 49 ps into the run, before any input edge, and the bench stopped on a stop edge before its
start edge. The bench now pairs only output crossings after the first input crossing, and its
figures at ff_cold were read again from the same run's tables with the bench's own code (commit
816cc6e).

## window_pd: the data did not return low at ss_hot
The replica's output stage fell through a 0.42 um nfet about 0.3 ns after its precharge, so the data
was low only 170 ps before the next edge and 2 of 20 mismatch samples ended unresolved. The fine
data is now a self-timed pulse, ended by the pin's own edge delayed about 0.4 T, which also ends it
before the other pin's half-period edge and gives the (1,0) pattern with CLK_FB at T/2.

## window_pd: the pulse chain slowed the data paths
The pulse chain's long-channel gates hung on the data input inverter, which cut the coarse window
from 120 to 95 ps and inverted the fine window. The chain has its own input from the pin now.

## saff: the latch hung at 0.7 V for a whole period
When the data turned during evaluation, one branch lost its path to ground and the latch stayed
half-way. An always-on bridge nfet between the input pair's drains holds a path.

## REF and FBR: the kit's clock gate and buffer did not match
Two copies of the kit's dlclkp_1 and clkbuf driving the snapshot's load differed by 12 to 29 ps at
ss_hot. REF, FBR and the snapshot clock now come from a hand-written arm gate with wide devices
(analog/arm_gate.spice), whose copies differ by under 1 ps there. Padding REF and FBR to the
snapshot clock's 300 fF cost about 1.1 mW at 800 MHz, so they carry only their own loads.

## pd bench: outputs read too early at ss_hot, and a 1 ps bracket missed
An output settled up to 1.3 ns after its clocking edge at ss_hot, so the bench now reads it 150 ps
after the next clocking edge. An unresolved probe split a 5 ps bracket so that 4 probes could not
reach 1 ps; the last run places probes 1 ps apart.

## Loop bench: the controller stepped twice a cycle
The adc bridges into d_cosim had separate low and high thresholds, so every slow clock edge went
from 0 through x to 1 in Icarus, and the controller saw two rising edges of CLK_CTL a cycle. The
bridges use one threshold now, and tests/test_cosim.py has a slow-edge case that fails on the old
setting. Every closed-loop figure taken before this fix was discarded.

## Loop bench: a preset took two register transfers
A preset (CTRL, CCODE, FCODE, then CTRL with start) crossed into the controller as several
handshakes, about 12 controller cycles. Writes on successive reg_clk cycles now travel as one
transfer, and CCODE and FCODE writes land without the manual bit.

## Bench tree: a drift load with its gate partly on
A single load whose gate voltage ramped gave a tree delay that did not rise steadily with the
voltage. The drift is a bank of 44 small switched loads now, each under a fine step, switched one
at a time.

## Bench tree: the jump was 1.5 fine steps at ss_hot
An nfet alone switching the jump load passed only part of the swing at ss_hot. The jump load
switches through a pass gate now.

## Bench tree: the inverted CLK_OUT did not pass at ss_hot
With branch buffers alone, each stage shrank CLK_OUT's short phase by 50 to 80 ps at ss_hot, and a
35 % high phase was lost. Lighter branch wires and two inverting levels helped, but with INV 1 the
tree still lost CLK_OUT at ss_hot. The cause was upstream, in rx (below): with CLK_OUT's duty at
about 53 % the inverted CLK_OUT passes the tree at every corner.

## Loop bench at ss_hot: lock lost two cycles after the preset (open)
At ss_hot the loop took the preset CCODE 6, FCODE 4, then raised LOL two cycles later and
re-acquired, which the tracking-path deck cannot do without the TDC, so the bench stopped without a
figure. The likeliest cause is a (1,0) window read before CLK_FB was running; not confirmed.

## rx: a low trip point stretched REF's high phase
rx's first stage had its trip point 0.15 V under vdd/2 (a wide nfet against a narrow lvt pfet), to
cancel a slow input edge's lag. Its falling output was fast and its rising output slow, so REF's high
phase grew to 57 % of T at tt and 62 % at ss_hot, CLK_OUT came out at 60/40 (tt) and 65/35 (ss_hot),
and rx on CLK_FB stretched it further until FBR's low phase vanished at ss_hot: the loop there lost
FBR and raised LOL two cycles after its preset. Every rx stage now has even rise and fall delays;
REF is within 1 % of 50 % at every corner and CLK_OUT is 52 to 53 % (open-loop deck of the tracking
path at 800 MHz, schematic). The pins' rise-delay difference between a CLK_IN edge and a CLK_FB edge
fell from 4 to 12 ps to 2 to 9 ps.

## Loop bench: the tree jump did not carry
The plan placed the lock code about two fine steps under the jump, but the loop rests where the
detector first reads inside, about half a window (two fine steps) above the code that nulls the
error, so the jump of about two fine steps never took FT under 0. The lock is now aimed at FCODE 0
or 1 from above, and a drift of loads switched off carries up.

## Bench tree: a larger bank lost the swing at ss_hot
Doubling the bank loads to 25 fF on three branch nodes, and then 64 loads of 18 fF on four, slowed
the nodes until the last branch node stopped swinging at ss_hot. The 64 loads sit on six nodes now
(the root and five branch levels), about 11 a node.

## Taps: the two benches loaded them differently
The line bench put 2 fF on each of the 54 taps and the loop deck about 7 fF (a mim cap that stood
for a snapshot flop and a tap selector, which revision 2 removed). A 2 kohm RC deck at tt puts a
snapshot saff's input at about 3 fF. The loop deck's coarse steps came out about 15 % (tt) to 35 %
(ss_hot) longer than the line bench's. The loop deck now loads each tap with a 4 fF mim cap (the
flop's input and its wire). The line bench with the same 4 fF failed at ss_hot: at the return from
its carry segment (CT 7 to 6, FT 8 to 16) one edge never left the line, so the bench's pairing of
input and output edges slipped by a period. The line bench keeps 2 fF until that is traced (open:
whether a carry down can drop a CLK_OUT pulse in the product).

## window_pd: the coarse window was under a coarse step
The coarse flops' window, 2a with matched clock and data paths, came to 115 / 130 / 85 ps at tt /
ss_hot / ff_cold (pd bench), under a coarse step at every corner. When the error fell between half
the window and a step less half the window, the loop stepped CCODE down and up on alternate cycles
(loop bench after the preset, at tt, ss_hot and ff_cold), and at ff_cold it lost lock. 10 fF on the
coarse clock's first stage widens the window to 204 / 284 / 145 ps (pd bench, nominal, CI run of commit 12aebc0). Two extra
inverters or a nand loaded like a line node widened it past the pd bench's +-150 ps search at
ss_hot.

## pd bench: the fine flops misread the far probes
To bracket the wider coarse window at ss_hot (past +-150 ps in 4 of 20 samples), the pd bench's
first run gained probes at +-200 ps. At ff_cold the fine flop fe read 1 at -200 ps, the
neighbouring cycle's data pulse, and every ff_cold run stopped on a non-monotonic reading (CI run
of commit 12aebc0). The fine flops are now judged only within +-150 ps; the far probes serve the
coarse flops.

## Loop: the detector's window sat early at the pins (CLK_FB's slow edge)
A loop plan that aimed the lock 1.5 fine steps above FCODE 0 (so that the tree jump would carry
down inside the held window) carried down at tt and ss_hot, but at ss_hot the loop then rested
59 ps from the pins after the drift, over static_phase_error's 50 ps, and at ff_cold it rested at
FCODE 3 and the jump never carried. Reading fe and fl cycle by cycle against the phase error at
the pins put the fine window at about -40 to +16 ps at tt and -60 to -3 ps at ss_hot: 12 and 30 ps
early (`signoff sim` of the loop bench at tt, ss_hot and ff_cold on the working tree before commit
98fe9fd, without the trim; schematic). Cause: CLK_FB comes from the bench tree's clkbuf_4 leaf
with 20-80 % falling edges of 72 ps (tt) and 122 ps (ss_hot) in those runs, CLK_IN from the 50 ohm
source with 31 ps edges, and rx passes a slower edge later: 15.0 ps at tt and 21.5 ps at ss_hot for
a 200 ps ramp against the source's edge (rxpair bench in the CI run of commit a465bdb, schematic).
The pd bench drove both pins from equal 50 ohm sources and could not see it. Fix: a 15 fF trim on
ref_in delays REF as the leaf's edge delays FBR at tt (the pair then differs by 0.09 / 5.29 / -2.31
ps at tt / ss_hot / ff_cold, the same run); the pd bench drives CLK_FB from a replica of the tree's
leaf, so its offset is the pins' for the tree's edge; the loop plan places the lock from the pd
bench's nominal window and offset instead of taking the window as centred.

## Loop bench: an open-loop skew near zero read as unsettled
At ss_hot the open loop at CCODE 1 read 0.6, 1248.9, 1248.6 and 1249.2 ps: one skew taken modulo
T on both sides of zero. The settling check took the plain spread (1248 ps) and stopped the bench.
It now takes the spread about the circular mean (2 ps).

## pd bench: the detector's flops remember their last decision
A search that alternated fl and fe probes read the fl flip 1.1 ps lower than the earlier bench
(tt, nominal, reltol 1e-4; decks of the earlier bench's front end and detector with chosen
probe sequences, on the working tree before commit dac2997, schematic): a sweep of CLK_FB from below flipped fl between -28.3 and -28.1 ps
at the source, a sweep from above between -29.4 and -29.1 ps, and a probe after one at +29 ps
(fl already 1) read as from above. Cause: each flop keeps about 1 ps of memory of its last
decision, and the earlier bench's ascending sweeps always approached a flip from below. Fix: each
fl probe follows a cycle 8 ps below it, and each fe probe follows the fl probe, so the probed flop
last decided 0; against a sweep in 0.1 ps steps this moves the fl flip by 0.1 to 0.2 ps and the
fe flip by 0.15 ps.

## pd bench: looser tolerances made the flops decide erratically
To cut the search's cost the flops' cycles ran at reltol 1e-3, then 3e-4 and 2e-4. After a
cycle 50 ps away the fe flop read 1 below its flip and 0 above it, its flip moved 0.5 to more
than 1 ps, fl read 5 ps off in one mismatch sample, and the pads' crossings moved by 0.7 ps
(tt, sweeps near each flip against reltol 1e-4, and sample 15 of the pd bench before commit
dac2997). A tighter chgtol or vntol at 1e-3 did not
help. Fix: the search keeps reltol 1e-4; only the fine line's deck runs at 1e-3, where its
largest step moved by 0.4 %.

## pd bench: stopping a run on time moved the decisions
The search stops ngspice once a cycle to place the next CLK_FB edge. With `stop when time > t`
the flops' decisions moved by more than 0.6 ps whenever the stop fell among the rising edges
(a stop late in the cycle changed nothing). Cause: a stop on time sets a breakpoint, and ngspice
takes a first-order step after every breakpoint. Fix: the runs stop on the level of a timer node
(a B source equal to time), which sets none; runs with and without such stops, with the CLK_FB
source altered at each, decided alike.

## pd bench: a shorter fine line deck changed the steps
A fine line deck with one rising and one falling edge a code, each code changed once the
falling edge had left, moved the largest step of one tt sample from 19.6 to 20.8 ps. Cause: the
switched loads charge through transmission gates and keep the last phases' timing; a low phase
57 ps short slowed the next falling edge by 3 ps. Fix: the deck keeps the earlier two periods a
code at 800 MHz, and runs at reltol 1e-3 with a 20 ps cap (largest step within 0.4 % of the
earlier deck).

## Loop bench: the tree jump was under three fine steps
The bench tree's jump of 75 fF on its last node gave 2.3 to 2.7 fine steps (CI run of commit
a465bdb), under the three that the loop's case asks for. 110 fF gave 3.2 steps at tt but 2.85 at
ff_cold (tree alone at ff_cold). 145 fF gave 3.67 / 3.75 / 3.42 fine steps at tt / ss_hot /
ff_cold (loop bench runs on the branch cpu), but at ss_hot the error after the jump passed the
coarse window and the controller moved CCODE alone (design review B3, since fixed), and with B3's
fine steps in lock (commit c14040c) the tree at ss_hot lost its swing after the carry: with the
drift bank on it passes a 46 % high phase but not 43 %, CLK_FB fell to 0.2 V and lock was lost.
170 fF, for ff_cold's longer fine step with the shadow loads, was withdrawn before its loop runs
ended. Cause: one pass gate isolates a large load (145 fF gave only 18 % more jump than 75 fF at
ss_hot) while the node it hangs on slows for all of it. Second attempt: the jump spread over nodes
of opposite polarity, 75 fF on n5 and 20 fF on n4 (56.3 / 80.7 / 39.6 ps in the tree alone at tt /
ss_hot / ff_cold, from 39.7 / 53.7 / 29.5 ps): 3.23 and 3.64 fine steps at tt and ss_hot, but 2.69
at ff_cold, whose fine step is longer against the tree's delay (14.75 ps against a 382 ps tree;
17.42 against 524 ps at tt; loop bench plans of commit 2eb2616). At ss_hot the tree alone passed
the jump with full swing, but in the closed loop CLK_FB's swing fell from 1.72 to about 1.5 V at
the jump, and at the carry down, 34 ns later, to under 0.6 V for good; the detector read outside,
LOL rose and the run held no lock (loop bench at ss_hot, commit 2eb2616). Third attempt: each
load has its own gate (a further 20 fF on n2), and the bench takes the fewest loads that give 3.2
steps within 65 ps of jump, the most the tree has carried through a carry at ss_hot (60.8 ps in
the CI run of commit 8cfb588): n5 and n4 at tt (3.23 steps), all three at ff_cold (3.36 steps),
n5 alone at ss_hot (61.2 ps, 2.39 steps, listed as loop_jump). Open: a bench tree that carries a
three-step jump and the bank with margin at ss_hot.

## pd bench: a looser search between cycles moved the window
To cut the search's CPU (design review B6), each cycle's low phase ran at reltol 1e-3, from
400 ps after the later pin edge to 100 ps before the next source edge, and at 1e-4 around the
rising edges. Sample 11 at tt then read a window of 52 ps against 56 ps, both flips 2 ps nearer
the centre, and saved 7 % of its CPU; sample 1's fe flip moved by one bracket (run by hand with
signoff's headers for those seeds, branch cpu-pd3 from commit 08d26d3, schematic). Likely cause:
the flops keep about 1 ps of memory of their last decision, so their state at the next rising
edges still carries the low phase, and looser steps there misplace it. Fix: none kept; the
search runs at 1e-4 throughout, and ngspice's bypass cuts its CPU instead. Raising either
deck's 20 ps cap fails as well: the search saved nothing at 40 ps and its fl flip moved by
0.9 ps, and the fine line's largest step read 25.51 ps against 21.47 ps at 40 ps (22.53 ps at 80 ps
even at reltol 1e-4).

## pd bench: bypass broke the fine line's operating point at ff_cold
With ngspice's bypass in the fine-line deck from the start, dynamic gmin stepping failed in 7 of
20 samples at ff_cold (`signoff sim signoff/okaskew.toml pd --corner ff_cold` at commit
275d7ea, schematic), and the bench stopped on the warning, as it must. Fix: the deck finds its
operating point without bypass and switches it on 1 ps into the run; ff_cold's 20 samples
then ran, and sample 2's largest fine step read 16.186 ps against 16.185 ps without bypass.

## Loop bench: a shorter closed run lost lock at ss_hot after the carry down
To cut the closed run's CPU (design review B6, attempt 3), the bench wrapper forced the preset
word into the controller's side of the command crossing for one CLK_CTL cycle once the
controller's reset had ended, instead of the register script's writes and the crossing, and
CLK_IN started at 1 ns instead of 68 ns: TRACK came at 28.4 / 28.8 / 20.6 ns at tt / ss_hot /
ff_cold instead of about 127 ns, and the closed run ended at 416 / 408 / 433 ns instead of 515 /
510 / 531 ns (`signoff sim signoff/okaskew.toml loop --corner C` on branch cpu-loop3 at commit
2d4c225, schematic; the exact run's segments were shortened too). tt and ff_cold held lock with
both carries (held 34 and 36 cycles, static phase error 31.3 and 20.6 ps, displacement 1.26 and
1.20 fine steps). At ss_hot the codes followed the baseline's cycle by cycle, 2/4 to 2/0 and the
carry down to 1/7 and 1/6, and then LOL: the phase error read 109 ps and CLK_OUT was parked.
The same deck with the preset forced three CLK_CTL cycles later (TRACK at 58.8 ns, about as long
after CLK_IN's start as the register path lets the line run before TRACK) lost lock the same way. Cause: at ss_hot with INV 1, CLK_OUT's high
phase is 44.7 to 45.0 % after the carry down, and the bench tree with 62 bank loads and the jump
load on no longer passes it whole: CLK_FB at the leaf swings only 0.9 to 1.1 V from that carry
on, with pulses that peak at 0.00 to 0.48 V among them, in the baseline run too (main at commit 08d26d3,
same command, which held lock and matched the CI run's figures exactly). The detector then reads
a feedback clock near rx's threshold, and whether the loop rides through is decided by
picosecond differences. Fix: none yet; the bench keeps the register path and CLK_IN from 68 ns,
whose ss_hot run is the one that CI has shown to hold. The held lock at ss_hot rests on that
degraded CLK_FB; a bench tree that passes CLK_OUT's high phase at ss_hot with margin is the
next step (design review B7, and clk_out_duty in signoff/pending).

## okaskew, okaskew_tdc: the whole deck ran without a supply
The first acquisition deck (the core instance with its snapshot and fine TDC) ran its 285 ns with
every node near 0 V. ngspice of this machine drops a node named vdd from an instance line of 99
nodes or more when the corner header defines `.param vdd`: a 100-node instance with a 1 kohm load
from its vdd port drew no current in a two-line test deck, while the same load on a short instance
drew 1.8 mA. The tracking deck passed vdd_ip from the top, so the loop bench never met it; inside
the core, xtrack (117 nodes), xtdc (147) and the snapshot (166) were passed vdd. The parent
subcircuits okaskew and okaskew_tdc now name their supply vpwr.

## fine_tdc: the flops' own loads and offset spoiled the 32-bit Vernier's thresholds
Three faults of the first two-arm Vernier (sizing/fine_tdc_lsb.py sweeps, 2 ps lead steps).
With the saff's d on the slow stage's output and db on its middle node, the flops of both arms
read 1 until about 5 LSB past their thresholds (tt): the saff decides well after its clock
crosses half supply, and the d/db crossing is half an inverter ahead of d. Near each threshold
the slow edge was also slower than in a free-running chain, because a saff's input pair is a
small capacitance until the flop is clocked and a large one after: at ss_hot the threshold
spacing was 21 ps where the stage difference was 17.5, and the LSB spread over corners more than
the fine step does. Fix: minimum buffers between every chain node and its flop, the clock's
buffer in the fast stage matching the data buffers in the slow stage, and the remaining offset
(2.6 to 2.7 LSB at all three corners) taken back with four more fine-line loads on the first
slow stage, so it follows the LSB. The offset in LSB grew to 3.4 to 3.5 when the stages were
widened (it is set by the saff and the buffers, not by the stage), so seven loads were needed;
on that loaded stage the first flop of each arm reads 1 LSB low against the others (DNL 0.8,
not fixed: the loads belong on a stage of their own). The sweep decks also stopped with
"timestep too small" at a source corner until the ideal start and stop sources got 50 ohm, and
a sample's ".option seed=N" after the corner header lost to the header's own seed=1, so every
mismatch seed gave the same figures (the header copy now carries the seed).

## tdc bench: the snapshot's supply read 0 V inside the instance
The first snapshot run read every q at 0 V: inside the snapshot instance (166 ports) the supply node
was at 0 V while the same node fed the rx and arm gate instances (tdc bench, tt, schematic, branch
tdcbench before commit 9334c6e). Cause: with the corner header's `.param vdd=1.8`, ngspice of this
machine sets a node named vdd to 0 V inside an instance of 99 nodes or more that is passed it; a
test subcircuit of two resistors across its supply ports read 0.9 V with 98 other ports and 0 V
with 99, and 0.9 V with 120 ports when the header was left out. Fix: the bench's decks name their
supply node vp; deck.py's top-level decks pass vdd_ip, and the core's parents now pass vpwr (the entry on okaskew and okaskew_tdc above).

## blocks_front bench: probes placed with tt's leaf lead missed their flips at the other corners
The detector deck first placed CLK_FB's source with the leaf replica's lead at tt (208.1 ps, the
pd bench's table holds it for every corner). The lead is 266.3 ps at ss_hot and 173.9 ps at
ff_cold, so every probe landed 58 ps or 34 ps off its flip, and three further decks of probes did
not reach it (schematic). The Vernier deck, placed the same way and with the pair's skew taken as
zero (5.3 ps at ss_hot), found its 15 to 16 step outside its close leads. Fix: a lead for each
corner, and the further decks and the Vernier's sources take the lead and the pair skew that the
detector deck has just measured.

## blocks_front bench: saff alone alternates its decision near the flip at ss_hot
Narrowing the lone saff's flip stopped with "not monotonic" at ss_hot (schematic): within about
0.5 ps of the flip the decision alternates. In 25 fs steps at vdd + 5 mV it read 1 up to 50.775 ps
(data after clock at the sources) and 0 from 50.8 ps, with a second near-balance at 50.975 ps
(resolved after 461 ps, reading 0), and another deck read 1 at 51.0 ps. The band is now the range
from the earliest data that reads 0 to the latest that reads 1 over both supply copies, which
takes the alternating range in: 0.48 ps at ss_hot, 0.075 ps at tt.

## bench tree: pass-gate bank loads made the tree's delay too steep over the corners
A drift bank of 64 pass-gate loads (nfet 0.42 um, pfet 0.84 um, 3.6 fF) on the ten clkinv_8
stages spanned 287 / 477 / 184 ps at tt / ss_hot / ff_cold, 1.66 times from tt to ss_hot, and
left the tree's delay at 986 / 1491 / 710 ps against the earlier tree's 949 / 1357 / 712 (tree
bench, schematic, design iteration). A MIM load that follows the node fully slows it as the
driver's resistance and the MIM's corner both move: small MIMs (1.2 to 1.4 um) carry their
0.15 um edge allowance, which makes them 28 % larger at ss_hot and 23 % smaller at ff_cold.
Loads on pfet switches alone did the same (1.68). Fix: every bank load on an nfet alone (1 um,
4.6 fF): it passes the load only to vdd - Vt, which weakens the pull more where vdd is lowest;
the bank spans 227 / 341 / 162 ps (1.50 from tt to ss_hot) and the tree's delay matches the
earlier tree's within 13 ps. Each nfet load slows its node's rising edge more than its falling
one, so the loads sit on nodes of both polarities in equal numbers.

## bench tree: CLK_FB's high phase grew by 2.0 to 2.3 % of T at ff_cold
With a plain chain of clkinv stages and the clkbuf_4 leaf, CLK_FB's high phase came out 2.00 to
2.28 % of T longer than CLK_OUT's at ff_cold (limit 2), 1.1 to 1.8 % at tt and -0.4 to +1.5 % at
ss_hot (tree bench, design iteration). Two causes: the leaf buffer's falling edge lags its
rising edge by 16 to 18 ps at every corner (its first stage has a weak hvt pfet), and the first
stages after the root, at ff_cold, add their own unequal rise and fall. Moving load between the
first odd and even nodes moved ff_cold and ss_hot in opposite directions (0.7 % of T down at
ff_cold, 1.4 % up at ss_hot). Fix: the branch buffer after the root inverter is the leaf's own
cell (clkbuf_4) with the leaf's load (20 fF), at an inverted point of the tree, so that its
slower falling edge delays the rising edges of CLK_FB as much as the leaf's delays the falling
ones: +0.35 to +0.96 % of T at tt, -0.67 to +1.30 % at ss_hot and +0.58 to +0.98 % at ff_cold
(tree bench on commit 77d4e6a, CLK_FB's high phase less CLK_OUT's). The spread at ss_hot is the
nfet-switched loads' memory of the phase before (a load charges towards vdd - Vt through a
switch that is nearly off, so it holds more charge after a longer phase): 60 % in reads 2.0 %
of T more than 40 % in there with the jump on, and 0.2 % with the bank and the jump off.

## tree bench: the operating point at ff_cold left the whole deck near mid-rail
The first eleven-copy decks at ff_cold started with every clock node, the root too, between 0.84
and 1.12 V: ngspice's gmin stepping reported success on that point, and the leaf then gave one
rising edge more than the root, which the bench read as a count mismatch. .nodeset on every
clock node found the right point but took 32 s of CPU in the operating point. Fix: the deck
skips gmin stepping (.options gminsteps=0), so ngspice falls back to source stepping (2.5 s), and
the bench fails a case whose clock nodes do not start within 10 % of vdd of their rest levels.

## blocks_line bench: an edge from the operating point is not a running clock's edge
The bench times the path from one held code's edges in a short deck (benches/blocks_line.py).
The first CLK_IN edge after the operating point read CT 27 8 ps late at tt against the steady
800 MHz open-loop deck at codes held (benches/blocks_line_check.py, 2.5 ps step), the second
edge 5 ps: each stage's delay depends on its last transitions, which a stage at rest since the
operating point lacks. Fix: a rising and a falling edge ahead of the taken pair. The falling
edge still reads 3.4 to 5.8 ps late at CT 25 to 27 (the rising one 1.1 ps at most); a rising
edge behind the pair moved both by about 1 ps either way and is not used. Not fixed.

## blocks_line bench: CT 1 is not a cell like the others
The path at each CT comes from CT 27's tap arrivals: forward to cell c's input, cell 27's turn,
back from cell c's return node. At CT 1 that read 12 ps over the direct run (tt, rising edge):
cell 1's return node (tap 53) carries the return join's input alone, without the dummy NAND that
loads every other return node, so cell 1 turns into a lighter node. Fix: CT 1 adds the
difference between the return stage into tap 53 and the one into tap 51, read in the same run;
the direct run and the steady deck now agree with it within 1.2 ps (tt). The other codes take two
in-run differences of the neighbours (a turning cell's input, a node driven through the turn
side): CT 2 to 26 agree within 1.8 ps (rising) and 4.1 ps (falling, CT 25) with the steady deck.

## blocks_line bench: the fine line's first edge after an FT change
Stepping FT one code a period, the first edge after each change read up to 4.2 ps off the
settled delay (falling, FT 16, tt) and 1.4 ps after FT 16 to 0; the fine line's comment has the
first edge after a load turns on see a whole step. The second edge was within 0.5 ps and the
third within 0.2 ps. Fix in the bench: three edges a code, the first one not taken, the code
changed while that first edge runs (changed between edges, the switch still moved while a slow
FT 16 edge left n2 at ss_hot). The loop's first edge after an update still sees the short step
(not fixed; the loop bench's displacement figure includes it). At CT 13, FT 16 the rising edge
reads 3.2 ps over the steady deck (the falling one 0.1 ps, FT 8 1.1 ps): the two coarse cells
that drive cout in the fine run are not the line's return join (a third cell moved it by 0.4 ps). Not
fixed.

## blocks_line bench: the operating point of the line deck
With .options bypass=1 the line deck's operating point at ff_cold "completed" true gmin stepping
with every kit buffer near vdd/2; without bypass it converged to the right levels. Latch states
set with .ic cost up to 0.8 s of CPU a node (4.5 times the load time per Newton iteration while
they were held; 64 s for the line deck at ff_cold) and .nodeset left cell 2 shut at ss_hot. Fix:
no bypass in these decks; latches held by switches to a rail through the operating point and
released 30 ps into the run; source stepping at once where gmin stepping fails (the line, fine
and tree decks at ff_cold).

## loop deck: the taps' 4 fF stand-ins are heavier than the snapshot
The open-loop path at CT 27 read 4515 ps at tt (10 ps step, first edge) with track_instance's
4 fF MIM load on each tap and 4187 ps with the snapshot disarmed on the taps as okaskew places it:
328 ps, about 6 ps a coarse cell. A saff's input while its clock is low is lighter than the
stand-in's 4 fF (the comment in benches/deck.py takes 3 fF and 1 fF of wire). The loop bench
and the blocks dict's path_ps follow the stand-ins; the TDC's taps_ps carry the snapshot. Not
fixed.

## Loop bench: the model's codes started the transistors off lock
The first two-run loop at tt (`signoff sim` on commit f991eb8, old bench tree) planned the lock from
the block runs and started the transistors at the model's codes, 5/1, where the model rested. The
transistors walked down and carried before the jump: the tracking deck's CLK_FB came 34 to 47 ps
later than the block runs gave (an open-loop run of the deck at CT 5 against the plan). Of that,
the bench tree alone (out_buf behind a kit buffer, a 50 % clock) read 26 ps faster than the same
tree behind the tracking path, at 10 and 20 ps steps alike (964.7 and 968.9 ps in the deck at
tt against 938.8 ps alone, new tree), and the line 3 to 7 ps. Fix: the line run, which drives the
tree as the loop does, gives the tree's delay with every load on, and the tree run only the
bank's and the jump's steps (benches/blocks_line.py).

## Block runs: two decks at a time ran the machine out of memory
Three loop benches and two model benches by hand, each running its line part's decks two at a time,
lost three ngspice runs to the kernel's out-of-memory killer: the taps deck (snapshot, fine TDC
and detector on the line in TDC mode) holds about 3.9 GB. Fix: the block runs go one at a time;
CI still runs several benches side by side, with the acquire deck at 4.6 GB.

## Model fit: the fine line's rising edge runs back at its top at ss_hot
The model bench at ss_hot stopped in the fit: the rising edge's delay at FT 16 read 4.3 ps under
FT 15 (3962.9 against 3967.2 ps from CLK_IN at CT 13, a 20 ps mean step; block runs on commit
4a37bf4). The fit had asked for a monotonic sweep. Fix: a step that runs back by less than half
the mean step is kept as the loop sees it; a larger one still stops the fit.

## Loop bench: no carry up at tt, and M 7 moved an edge by 1.8 fine steps
The two-run loop at tt (`signoff sim` on commit 9c0a443) rested a fine code under the model (4/2
against 4/3), so the drift, planned 0.5 fine step beyond the carry up, left it at FCODE 16 with no
carry. M, rounded from the block runs' 7.46, was 7; the deck's own coarse step at its 20 ps step
is about 6 % longer, and the carry down moved a CLK_OUT edge by 30.5 ps, 1.80 fine steps. Fix: 1.5
fine steps of drift beyond the carry up, and M rounded 0.4 higher (8 at tt).

## CI: benches side by side ran the machine out of memory
In the CI run by hand of commit ced1dbb the kernel's out-of-memory killer ended the acquire run and
two model-bench runs (their taps decks): signoff runs the benches side by side, and a deck on the
kit's continuous models holds a copy of every bin's model card for each transistor (max resident
size at tt: taps deck 3.9 GB, closed loop 2.7 GB, line deck 2.4 GB, the whole deck of the acquire
bench 4 GB and more). One block run at a time within a bench was not enough. Fix: every large
ngspice run takes its estimate in gigabyte tokens from one pool a machine (benches/deck.py,
memory and ngspice; lock files under TMPDIR, released when the run ends or its bench dies) and
waits while the pool is short; tests/test_memory_gate.py.

## Loop bench: the static reading before the drift was taken while the codes still moved
In the CI run by hand of commit ced1dbb the tt loop read 54.82 ps before the drift, over the 50 ps
of static_phase_error: the drift began six controller cycles after the jump, while the loop still
stepped after the carry down (3/7, resting at 3/6 a cycle later), so the reading was of a moving
loop. Fix: nine cycles from the jump to the drift (the steps to FCODE 0, fhold's cycle, the carry,
up to two steps after it and two cycles at rest), and the bench prints readings_at_rest and says
which reading, if any, saw the codes move in its frame or the one before. At tt (`signoff sim` on
commit 2fd306f) the readings were 19.1, 12.0 and -26.9 ps, all three at rest.

## Loop bench: at ff_cold the plan placed the lock 5.3 fine steps from where the loop rests
In that CI run the ff_cold loop (INV 1) took neither carry: the plan, which sums the block runs'
delays (CT, FT, the inverting leg, the tree), placed the rest at FCODE 2 of CCODE 4, but the model
and the transistors both rested at 3/4, 5.3 fine steps lower, so the jump moved FT within CCODE 3.
Fix: the model's settling from the preset judges the plan (benches/loop.py, plan_on_model): where
the model rests more than a fine step from the plan's rest, the plan's skew is corrected by that
many fine steps and the plan made again (three rounds at most, 41.8 ps at ff_cold); the other
polarity is planned where the decoder's leaves the drift short of the carry up. At ff_cold the
carry down now happens; the bench tree's bank, started at 50 of its 64 loads to place the lock,
falls 2.7 fine steps short of the carry up (listed).

## Acquire bench: the CLK_FB swing check failed on the periods where CLK_OUT is held
In the CI run by hand of commit a1d89a3 the acquire bench stopped with "CLK_FB swings only 0.000 V":
its check took the smallest swing over every period after the first CLK_FB edge, but CLK_OUT is
held low through OFF while the TDC reads, so CLK_FB rested for 8 periods (136 to 145 ns at tt).
The check was added with the bench tree (design review C4) and had not run on the acquire deck
before. Fix: a period is either held (under 10 % of vdd) or swings 90 % of vdd or more, and one in
between fails (lm.period_swings; fb_held_periods printed). On that run's waveforms: 8 periods
held, the smallest swing 102.6 % of vdd, LOCK in 12 cycles, no glitch.

## Model bench: the planted window fault crashed the fit at ss_hot instead of failing the sweep
In the same run the window_loads fault (the detector's fine-clock loads cut to seven) gave a fine
window of -8.6 ps at ss_hot, and the fit refused a window not above zero, so the faulted bench
exited with an error at ss_hot (tt read 130 cycles, ff_cold 14) and signoff counted no catch: a
crash is no catch. A window under zero is a measurement (the two fine flops' thresholds have
crossed, and between them fe and fl both read 1), which the detector's equations already model.
Fix: the fit keeps it (model/blocks.py; tests/test_model.py); on that run's faulted ss_hot blocks
no case of the sweep locks (`python3 -m model.run --sweep`).

## Block runs: over CI's CPU budget, and the taps deck at 3.7 GB
The nine block measurements of a CI run (the loop and model benches at three corners and the
fault run) took about 330 s of CPU each, and CI was 1,700 s over its 10,000 s. The decks carried
blocks whose outputs they never read: the taps deck held the fine TDC (1442 transistors) and the
window detector (268) whole, both big decks the carry marker (179, static at held codes), and the
line deck the whole bench tree (400) for one CLK_FB edge; the memory of a kit run grows with its
transistors (about 0.75 MB each). Fix (benches/blocks_line.py, benches/standin.py): each such
block as its input stage, the gates behind it as capacitors; the tree in a deck of its own behind
the line run's mux_y; bypass at reltol 5e-4; four Vernier leads; tree levels held two periods.
The taps deck holds about 3,000 transistors and 2.3 GB, and a call took 185 s against 280 s of the
earlier code side by side at tt (208 s against 341 s in another pair), 184 against 285 s at ss_hot
and 209 against 316 s at ff_cold: about two thirds. On the shared machine the same deck varied by
up to 25 % between runs. The outputs moved by 0.55 ps at most in path_ps, 0.43 ps in taps_ps,
0.04 ps in snapshot_clock_ps, 0.58 ps in the tree's delays and 0.12 ps in its jumps, 0.25 % in
the Vernier's lsb and 0.01 ps in its zero; the detector and flop figures did not move.

## Block runs: the tree's 26 ps in the line deck is CLK_FB's receiver
The bench tree behind the line run's own mux_y, replayed, with its leaf unloaded read 936.7 ps at
tt against 963.0 ps in the line deck, as slow as the tree alone behind a kit buffer (938.8 ps):
neither out_buf's drive nor the line's edges made the 26 ps of "Loop bench: the model's codes
started the transistors off lock". The leaf drives CLK_FB's receiver, about 15 fF. Fix: the replay
loads the leaf with okaskew_track's input stage on CLK_FB and reads 962.8 ps. The tree run, which
gives only the bank's and the jump's steps, still leaves its leaf unloaded.

## Block runs: an option changed in a paused ngspice run does not apply
Bypass was wanted in the transient alone, since it spoils the operating points of the line and
fine decks at ff_cold (source stepping fails, gmin stepping "completes" with the taps, cout and
the hold latch, or the fine line's nodes, near vdd/2): "stop when time > 0.1n", then "option
bypass=1" and "resume" gave the run without bypass to the last digit. Fix: bypass throughout; the
line deck holds its taps, cout and holdb at their rest levels through the operating point (as
its latches), which then equals the one without bypass within 0.1 uV; the fine deck runs without
bypass at ff_cold.

## Block runs: FT codes without their kit buffers moved the fine sweep
With the fine run's 17 code buffers left out (FT and INV straight from their sources, 102
transistors fewer), the first taken edge after each FT change read up to 0.4 ps earlier at FT 11
to 16 (tt): the buffers set when the load switches move against the untaken edge. Fix: the
buffers stay.

## pd bench: one warm cycle instead of two moved 4 of 40 fine flips
To save a cycle a sample, the search ran one warm cycle (the lead read on its rising edges) and made
cycle 1 the first fl probe's conditioning cycle, so the first probe came on the third cycle
(working tree of the branch pd-cpu on commit 6f293e7 against 6f293e7 itself, the 20 samples of
tt and of ss_hot run by hand in pairs side by side with signoff's headers, schematic): 1.2 and 1.1
fewer cycles a sample and 3.0 and 3.7 % less CPU, but at each corner 4 of the 40 fine flips moved
by their 1 ps bracket (tt samples 5, 12 (both flips) and 19; ss_hot samples 1 (both), 5 and 17)
and the half-period margin by up to 0.61 ps. Cause: every later probe sees one period less of
settling from the operating point, which moves the flops' decisions by about a tenth of a ps, and
a reading next to a flip then changes. A first version placed that cycle with the table's lead,
which is 73 ps short at ss_hot, so it landed above the fl flip and conditioned nothing. Fix: none
kept; the search keeps both warm cycles, and no change to its cycles before the last reading.

## pd bench: a shorter or coarser fine line deck moved the fine step
One period a code (the code changed a quarter period into the low phase, the next rise and fall
timed) gave largest steps of 23.37 / 31.73 / 17.73 ps against 21.56 / 28.80 / 17.23 ps at tt /
ss_hot / ff_cold (sample 3, the fine line deck alone, schematic): the first rising edge after a
change is slower, as the earlier note on a shorter deck found. A 25 ps cap moved the largest step
by up to 0.77 ps (ff_cold sample 3: 18.00 against 17.23 ps; tt sample 4: 19.16 against 18.75 ps)
and a 30 ps cap by 2.15 ps (ff_cold sample 3), against the 0.1 ps a change may move it; abstol
1e-10 with vntol 1e-5 moved it by 0.07 ps and saved no CPU (tt sample 2). Fix: none; the deck
keeps two periods a code at a 20 ps cap, and ends once the last code's rising edge has left the
line.

## Acquire bench: any change to the steps before the release moved the first residue by one LSB
Four attempts to cut the acquire run's CPU at tt (`signoff sim signoff/okaskew.toml acquire
--corner tt`, schematic, each against the old bench's FT 10 after FINE, trial carry to 4/2, -2.96 ps
after LOCK) all kept LOCK in 12 cycles, no glitch, CORRECT at 4/3 and fb_swing_pct 102.6, and all
read the first residue one LSB lower: FT 9 after FINE, trial carry to 4/1.
(1) The register script writing CTRL on the reg_clk edge that sees ID answer (release at 82.5
instead of 92.5 ns): -3.13 ps, 1220 s of CPU. (2) The same with ngspice's step cap lifted
(`set nostepsizelimit`, re-read at each resume) until 65 ns: -3.16 ps, 1134 s side by side with
(1). (3) The old timeline, the cap lifted and xtrtol 20 until 82 ns (8 periods before the release),
CLK_IN as a B source of time without breakpoints, 4 ns after LOCK: first CLK_FB edge 7 ps later,
+0.90 ps, 875 s against 1226 s for the old bench side by side. (4) As (3) with CLK_IN a pulse
source: first CLK_FB edge unchanged, -3.32 ps, 924 s against 1136 s for the old bench beside it.
Cause: the reading sits at a decode boundary (r1 = 3 against 2 LSB at K0 11/8), and the deck's
state at the release carries the step sequence before it; (4) changes nothing after the release
but that history and the stop. Fix: none merged; the bench keeps its steps and timeline, and only
the stop after LOCK is shorter (4 ns: three CLK_IN edges, -2.94 ps on the old run's waveforms).
The lifted cap stays in benches/deck.py (closed_loop lift_until, off by default) for when the
residue is read away from a boundary.

## Loop bench: a clock without breakpoints moved the carry's displacement
Cutting the loop's transistor runs, CLK_IN's pulse source was written as the same trapezoid in a B
source of time, without the pulse's four breakpoints a period (branch smooth; `signoff sim` at tt
and ff_cold, schematic, beside other runs). The runs took 929 and 1193 s of CPU against 1284 and
1591 s for the pulse source, but ff_cold's update_displacement read 1.606 fine steps against
1.499, tt's largest static reading 33.16 ps against 23.64 ps (one of its three readings taken while
the codes still moved), and settle_error_pct 3.1 / 24.7 % against 18.3 / 19.7 %. The deck already
moves its figures by more than the halving rule allows at its 20 ps step (loop_time_step), and the
clock's corners are what hold CLK_IN's edges to the step. Fix: none merged; the pulse source stays,
and the CPU stays over its budget (ci_cpu) rather than the loop's edges losing their breakpoints.
