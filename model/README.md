# okaskew edge-by-edge model

The model runs the controller's own RTL (`rtl/okaskew_ctrl.sv`, on Icarus under cocotb) against a
Python model of the analog blocks that moves one clock edge at a time. Every rising and falling edge
of CLK_IN, REF, CLK_OUT, CLK_FB and FBR is an event with its own time, so duty error, the inversion
leg, a parallel load opening the line and a tree that changes under a locked loop all act as they do
on the deck. The block delays come from a blocks file, the JSON dict that the block benches write at
one corner, so a run is the loop at that corner as far as those measurements reach.

One controller cycle is one CLK_CTL edge. At each edge cocotb reads the controller's outputs (ct, ft,
inv, off, tdc, arm_c, arm_f, fb_clr, fhold), the model runs that cycle's eight REF periods edge by
edge at those codes, and the words it forms (q, fdc, fe, fl, ce, cl, fb_seen) are on the controller's
inputs before the next edge. The register port is driven as a driver would drive it, at its own
reg_clk: it waits for ID to answer, then writes CTRL (auto relock and start), or for a preset
CARRY, CCODE, FCODE and CTRL (manual and start), and then polls STATUS and LOCK_CYCLES.

## Running it

You run one case from the project root. A single acquisition at 800 MHz, with CLK_FB 150 ps after
CLK_IN at CT 0, a tree jump of three fine steps six cycles after LOCK and 12 bank loads switched off
after it:

```
python3 -m model.run --corner tt --freq 800 --phase-ps 150 --jump-steps 3 --drift-loads 12
```

The blocks file defaults to `tests/cases/blocks_CORNER.json`; `--blocks FILE` gives another, and
its corner must match `--corner`. The run prints its progress and then the snapshot's N and INV,
the two-step reading (CT, FT, INV at CORRECT) and its error at the pins, LOCK in controller cycles
from the first CLK_FB edge (the model's count, the sequencer's own count and the LOCK_CYCLES
register), the final codes, RANGE_ERR, CAL_ERR and LOL, the phase error while locked, and the
settling after the jump. It exits with 1 when the loop does not lock.

| option | meaning |
|---|---|
| `--freq MHz` | CLK_IN frequency (default 800) |
| `--phase-ps`, `--phase-deg` | CLK_FB less CLK_IN at the pins at the starting codes; the model adds that wire to the tree |
| `--tree-ps`, `--banks` | the tree delay, or the bank loads on (default every one) |
| `--preset CT FT INV`, `--m M` | start from preset codes and carry ratio, as the loop bench does |
| `--jump-steps S` | a tree jump of S fine steps, six cycles after LOCK |
| `--drift-loads N` | N bank loads switched off one a cycle, 14 cycles after the jump |
| `--tdc-ps P` | TDC mode: a tree of P ps, reporting the two-step reading and its error |
| `--seed S` | seed of the flops' decisions inside their band |
| `--sweep` | the lock-time sweep instead of one case (`--freqs`, `--phases`, `--no-boundaries`) |
| `--workdir DIR`, `--json FILE` | keep the build and run files; write the results |

`make model-sweep CORNER=tt` runs the lock-time sweep: 9 frequencies from 400 to 800 MHz by 64
initial phases, and each snapshot decode boundary at -1 and +1 ps, with trees that do and do not
need inversion. It writes `build/model/sweep_CORNER.json`.

## From Python

```python
from model.blocks import fit, load          # fit(raw: dict) -> Blocks; load(path) -> Blocks
from model.cosim import run_cases           # run_cases(blocks, cases, workdir, log=print) -> list[dict]
from model.cases import sweep_cases         # sweep_cases(freqs, phases, boundaries=True, blocks=None, seed=1, **case_keys) -> list[dict]
```

`run_cases` takes the blocks dict (or a path to its JSON) and a list of case dicts, builds the RTL
with iverilog into `workdir` (cleared first, so nothing carries over between calls) and runs every
case in one vvp process, with a reset between cases. It raises `CosimError` when the build, the
simulator or any case fails. `sweep_cases` needs `blocks` (a `Blocks`) for the decode boundaries;
`phases` is a count spread over a period or a list of fractions of one.

A case is a dict with `kind` set to `acquisition`, `preset` or `tdc`. Keys left out take these defaults:

| key | default | meaning |
|---|---|---|
| `freq_hz`, `seed`, `name` | 8e8, 1, "" | |
| `phase_ps` | none | CLK_FB less CLK_IN at the pins at the starting codes (CT 0, FT 8, INV 0, or the preset) |
| `banks`, `tree_ps` | every load, none | the tree at the start |
| `start_ps` | 0 | CLK_IN's first edge after the case's reset |
| `reg_clk_hz` | 50e6 | the register port's clock |
| `hold_cycles` | 6 (tdc: 2) | cycles run after LOCK |
| `max_cycles` | 200 | cycles from reset before the case stops unlocked |
| `jump_ps`, `jump_loads`, `jump_steps` | none | tree jump: in ps, by the tree's own jump loads (1 to 3), or in fine steps |
| `jump_at_ns`, `jump_after_lock` | none, 6 | when the jump comes: a time, or cycles after LOCK |
| `jump_off_at_ns` | none | when the jump's loads switch off again (the loop bench's carry up) |
| `drift_loads`, `drift_every_ns` | 0, one cycle | bank loads switched off one at a time |
| `drift_at_ns`, `drift_after_jump`, `after_drift` | none, 14, 10 | when the drift starts, and the cycles run after it |
| `ct`, `ft`, `inv`, `m`, `cycles` | (preset) required, required, 0, 8, 40 | preset codes, CARRY register, cycles run after the preset is taken |
| `tdc_ps` | (tdc) required | the tree delay whose reading is checked |

Each result dict holds:

| key | meaning |
|---|---|
| `locked`, `lock_cycle` | LOCK seen, and the controller cycle from reset where it rose |
| `lock_cycles` | controller cycles from the first CLK_FB edge at the pins to LOCK, counted as the sequencer counts |
| `lock_cycles_rtl`, `lock_cycles_reg` | the sequencer's own count, and LOCK_CYCLES as the driver read it |
| `lock_from_preset`, `preset_cycle` | (preset) cycles from the preset to LOCK |
| `snapshot`, `reading` | N and INV from the snapshot; CT, FT, INV at CORRECT with `error_ps` at the pins and `error_steps` |
| `ct`, `ft`, `inv`, `lock` | codes and LOCK at the end |
| `range_err`, `cal_err`, `lol`, `status_reg`, `halts` | STATUS's sticky bits (and the LOL pin) as seen, the last STATUS read, the times HALT was passed |
| `phase_error_ps` | mean phase error at the pins over the locked cycles before any jump |
| `start_skew_ps`, `tree_ps`, `first_fb_ns` | CLK_FB less CLK_IN at the starting codes, the tree at the start, the first CLK_FB edge |
| `settling` | after a jump: `area_ps_ns`, `settle_cycles`, `final_error_ps`, `peak_error_ps`, `jump_cycle`, `jump_t_ns`, `window_end_cycle`, `complete` |
| `carries` | each carry in TRACK: cycle, time, direction, codes before and after |
| `min_phase_pct`, `max_displacement_steps`, `max_displacement_locked_steps` | CLK_OUT's shortest phase in % of T; the largest change of CLK_OUT's rising-edge delay between successive edges, in fine steps, over the run and while locked |
| `trace` | one entry a controller cycle: `cycle`, `t_ns`, `state`, `ct`, `ft`, `inv`, `lock`, `lol`, `off`, `error_ps` (mean phase error at the pins over the CLK_FB edges nearest that cycle's REF edges) |
| `cpu_s` | the case's CPU time in the simulator process |

The settling after a jump is measured over the CLK_FB edges from the jump to the drift's start (or
the run's end). The final error is the mean over the last three cycles of that window, the area is
the sum of |error - final error| over the edges times the period (ps*ns), and `settle_cycles` counts
the cycles from the jump to the last code change in the window. The loop bench's settling on
transistors compares with the same figure.

## The blocks file

`model/blocks.py` fits the parameters and rejects a file with a missing, extra or non-numeric key,
a coarse path that does not increase with CT, a fine sweep that is not monotonic, or taps out of
order. Times are in ps at 50 % of vdd. The coarse delay comes from `path_ps` at FT 0 and INV 0 for
every CT (interpolated between the codes measured), the fine delay from the FT sweep at one CT,
each for the rising and the falling edge. With INV 1, CLK_OUT rises from the edge that falls
through both lines at INV 0, so the model takes that edge's delay and adds the INV leg, fitted
linear in CT from the INV 1 entries. The tree delay is interpolated against the bank count, and
the jump loads add their measured delay.

The two-step TDC's keys (`taps_ps`, `snapshot_clock_ps`, `vernier`, and `taps_fall_ps` if given)
come together or not at all. A file without them (the loop bench's, whose model only tracks from
preset codes) fits a model that tracks; a case that reads the snapshot or the Vernier, or the
sweep's decode boundaries, stops with `BlocksError`.

`tests/cases/blocks_tt.json` is an example written by hand from the tt figures in
doc/datasheet.md; the figures the datasheet does not give are plausible values, listed in its
`notes`. No figure from it is a measurement of the circuit.

Some timing has no block bench. The model assumes it, and a blocks file may set it under `model`:

| key | value | meaning |
|---|---|---|
| `ctl_delay_ps` | 250 | REF rising edge to CLK_CTL (div8 and its buffer) |
| `code_delay_ps` | 300 | CLK_CTL to a new code at the lines; a REF edge after that sees it |
| `open_cells_per_period` | 2 | a parallel load of CT opens the line this fast |
| `mux_release_periods` | 1 | inv_mux's handshake out of OFF |
| `pd_pulse_ps` | 500 | window_pd's data pulse, which sets the half-period pattern |
| `tree_fall_less_rise_ps` | 0 | the tree's falling edge against its rising edge |

## What the model does and leaves out

The snapshot samples FBR through each tap's delay at REF plus the snapshot clock, with the
polarity removed, and the controller takes the word of the last armed REF edge before its own edge
(design review D5: the word is taken whole). The Vernier sets flop i where FBR leads REF by more
than zero + (i - 15) LSB. The detector is strobed at frame edge 6: REF clocks B and D, the FBR edge
within half a period of it clocks A and C, and a flop that is not clocked keeps its output. Its
windows are centred at the pd bench's offset at the pins. Every flop whose input lies inside the
saff band decides at random from the case's seed, with a probability that follows its margin
across the band, so a run is the same for the same seed. fb_seen is set by the first FBR edge
after fb_clr falls.

The model leaves these out:

- noise and jitter of any kind, and mismatch other than the band's random decisions;
- edge shapes: runts, slews and pulse shrinking in the lines are not modelled, so `min_phase_pct`
  shows a short phase and not its swing;
- the carry's own displacement: CT and FT change together on one edge, so the carry error of the
  line bench (up to 3.76 fine steps at ss_hot) is not reproduced;
- the taps' dependence on CT (taps are measured at CT 0), and the falling edge's tap delays unless
  the file gives `taps_fall_ps`;
- the fine line's settling over several periods after a code change, and the Vernier's DNL;
- the reference stopping and restarting, ref_detect and div8's keepers;
- the metastability of the fb_seen flop and of the controller's synchronisers.

## Figures on the example file

`make model-sweep CORNER=tt` on `tests/cases/blocks_tt.json` (the model with the hand-written tt
blocks, not a corner's benches) ran 852 cases, 576 on the grid and 276 at 138 decode boundaries.
Every case locked without RANGE_ERR, CAL_ERR or LOL, in 12 or 13 controller cycles from the first
CLK_FB edge (13 at 400 to 650 MHz, where SETTLE takes a cycle). 410 cases locked with INV 1. The
largest phase error while locked was 19.8 ps, and CLK_OUT's shortest phase 45.4 % of T. Over
three runs the build and simulation took 10.4 to 10.6 s of CPU, and the whole command 11.4 to
13.1 s (user and system time of one thread).
