# Design review

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case they worked through. The table gives the fix that the design
carries, the test or run that shows it, and where that stands now. "Open" means that the run that
would show the fix does not exist yet or has not passed. A second round of cases found later by
reading the plan is at the end.

## First round

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | Reference-loss watchdog aliases when reg_clk and CLK_IN share a crystal; restart waits for reg_clk | high | self-paced req/ack heartbeat, 32 reg_clk timeout, asynchronous restart flag, keepers in div8 | logic bench cases at reg_clk 10, 50, 100 MHz and reference stops of 0.2 and 5 us | open: div8 has keepers; the heartbeat is not built (next logic issue) |
| R2 | An inverted solution next to code 0 is pinned there; 24 cells are too short at ff_cold, 400 MHz | high | decode both solutions and take one 2 coarse steps from either end; 28 cells; the other polarity after an end-of-range LOL | controller testbench (tests/rtl/tb_ctrl.sv): both cases next to code 0, end-of-range relock; line bench coarse_span_ps at ff_cold; model sweep | partly shown: RTL cases pass; model sweep not built |
| R3 | Re-acquisition from lock leaves a runt and can lock half a period off | high | inv_mux OFF state, CLK_OUT parked around LOAD and on LOL, codes cleared before measuring, (1,0) window raises LOL | controller testbench (large step while locked, relock); loop and acquire benches count CLK_OUT phases under 40 % of T | open: the loop and acquire runs are outside CI (make loop, make acquire); the controller testbench passes its large-step case; inv_mux's own deck gave no phase under 0.484 T over 210 changes of inv and off |
| R4 | Supply-induced jitter at ss_hot about twice the budget | medium | line_bias: supply-independent drive for both lines | line bench supply_jitter_pp_ps at every corner | open: line_bias not built |
| R5 | Lock count runs past 16 with inversion and the tree's rise/fall swap | high | RESIDUE measurement and one CORRECT update after SETTLE | model lock_cycles_max at every corner; acquire on transistors at tt | partly shown: the controller testbench locks at cycle 13 on an ideal stand-in; the model and the acquisition on transistors are not run |
| R6 | The fine window can close with mismatch | high | window >= one fine step plus 3 sigma of its width at every corner | pd bench window_fine_steps, 20 samples a corner | met at tt (1.95) and ff_cold (3.66) in CI; open at ss_hot, where 2 of 20 samples end unresolved |
| R7 | The fine TDC and CAL see edges of the wrong polarity | high | tap_select normalises to a rising edge with a polarity leg matched in the stop path | tdc bench with delays on even and odd taps | open: the tdc bench is written but does not finish in CI's time; tap_select's decode agreed with a switch-level check in 52 cases (development deck) |
| R8 | Snapshot, fine TDC and PD measure against different edges | medium | one REF net clocks the snapshot; fine stop, PD reference and CLK_FB's entry come from REF or replicas of its path | tdc bench error across the range; acquire's residue at tt | open: neither runs in CI yet; the snapshot clock and the fine stop share one clock gate and buffer type (analog/snapshot.spice) |
| R9 | A coarse/fine carry acts on different edges | high | ct and ft retimed inside the lines; the carry's fine change acts on the edge that crossed the switched coarse cell | loop run with a carry, glitches counted | open: a carry in the loop run is not forced yet (second round, case 3) |
| R10 | The TDC needs tighter flops and a matched Vernier | medium | TDC saff sigma <= 0.6 ps; Vernier LSB 0.6 to 0.9 fine steps; each sample read with its own units | tdc bench, 20 samples a corner | open: the tdc bench does not finish in CI's time |
| R11 | A transistor loop from reset cannot fit CI | medium | loop bench from preset codes; acquire from reset at tt only; CPU budget per bench | CI's own time, printed by .ci/run | CI takes about 27 minutes on 8 cores; the loop (about an hour a corner) and the acquisition (over two hours) are make targets outside CI, and the rows they hold stay open |
| R12 | The receivers' slew-dependent skew is unbudgeted | medium | 10 ps in the phase-error budget; rx designed for it; CLK_FB fed from the real tree | loop static phase error at the pins, every corner | rx skew 4.4 / 9.7 / -1.0 ps at tt / ss_hot / ff_cold in rx's development deck (schematic); the loop run is outside CI |
| R13 | The divider's corners were paired the easy way | medium | div8 works 400 to 800 MHz at every corner, keepers included | div8 case at 400 and 800 MHz, every corner | shown in div8's development deck at 400 and 800 MHz at all three corners, including a 0.5 us stop at ss_hot (schematic, not in CI) |
| R14 | Code-at-end and drift cases undefined in lock | medium | LOL after 4 cycles at an end; re-acquisition with the other polarity | controller testbench: drift into the short end gives LOL and relock with INV 1 | shown in the controller testbench |

## Second round

| case | failing case | fix | status |
|---|---|---|---|
| 1 | A self-biased receiver turns noise into edges when its input stops | rx is DC-coupled CMOS with no feedback bias, so a static input gives a static output | fixed: rx is DC-coupled, and the rxhold bench (row rx_static) shows no output edge with either input held low or high under supply steps and ripple, at all three corners in CI |
| 2 | CAL counts a coarse step in TDC LSBs, so K is off by the LSB-to-fine-step ratio | measure a known number of fine loads with the same TDC in CAL and form K from both counts | open: CAL has no analog path yet |
| 3 | The fine line cannot tell which edge crossed the switched coarse cell | an update signal from coarse_line that travels with the first edge through the new path | open |
| 4 | Reference stops near the heartbeat timeout break the restart | a kit-device detector on REF sets the restart flag; the heartbeat reports status only | open: the heartbeat is not built |
