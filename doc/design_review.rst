Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and again after the first closed loop, when its netlists, benches and runs were read. Each row below
is a failing case that the review worked through, the fix that the design carries (or the reason for
none), the test or run that covers it, and where it stands. "Open" means that the run that would
show the fix does not exist yet or has not passed. Figures are from schematic simulations unless a
row says otherwise.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The reference-loss watchdog aliases when reg_clk and CLK_IN share a crystal, and a restart
       waits for reg_clk
     - high
     - A kit-device detector on REF sets a restart flag; the register domain's heartbeat reports
       status only; div8 keeps its state through a stop (keepers)
     - logic bench cases with the reference stopped for 1 us and 4 us; a short transistor bench of
       the detector at every corner
     - open: div8 has keepers; the detector and the heartbeat are not built
   * - R2
     - An inverted solution next to code 0 is pinned there; 24 cells are too short at ff_cold,
       400 MHz
     - high
     - Decode both solutions and take one at least 2 coarse steps from either end; 28 cells; the
       other polarity after an end-of-range LOL
     - tests/rtl/tb_ctrl.sv (both cases next to code 0, end-of-range relock); line bench
       coarse_span_ps; model sweep
     - partly shown: the RTL cases pass; the model sweep is not built
   * - R3
     - Re-acquisition from lock leaves a runt and can lock half a period off
     - high
     - inv_mux OFF state; CLK_OUT parked around LOAD and on LOL; codes cleared before measuring; a
       (1,0) window raises LOL
     - tb_ctrl large-step case; loop bench glitch count; pd bench half-period case (A6)
     - partly shown: the detector gives (1, 0) at T/2 (A6); the loop's glitch count is open
   * - R4
     - Supply-induced jitter at ss_hot is about twice the budget
     - medium
     - line_bias: supply-independent drive for both lines
     - line bench supply_jitter_pp_ps at every corner
     - open: line_bias is not built
   * - R5
     - The lock count runs past 16 with inversion and the tree's rise and fall swap
     - high
     - A RESIDUE reading and one CORRECT update after SETTLE
     - model lock_cycles_max at every corner; acquire at tt
     - open: the model and the transistor acquisition are not built
   * - R6
     - The fine window can close with mismatch
     - high
     - Window at least one fine step plus 3 sigma of its width at every corner
     - pd bench window_fine_steps, 20 samples a corner
     - met at tt and ff_cold; open at ss_hot (A7)
   * - R7
     - The fine TDC and CAL see edges of the wrong polarity
     - high
     - Revision 2: the fine TDC reads REF against FBR after the coarse load, so no tap polarity
       reaches it
     - tdc bench
     - open: the tdc bench is not in the configuration
   * - R8
     - Snapshot, fine TDC and detector measure against different edges
     - medium
     - One REF net clocks the snapshot; FBR, a replica of REF's path, feeds the detector, the
       fine TDC and the TDC-mode entry (R16)
     - tdc bench error across the range; loop static phase error at the pins
     - see R16; the tdc bench is not in the configuration
   * - R9
     - A coarse and fine carry act on different edges
     - high
     - ct and ft retimed inside the lines; the carry's fine change acts on the edge that crossed
       the switched coarse cell
     - loop bench with a carry each way, glitches counted (A5)
     - carried on as B1 (below), which replaces it: the marker through a copy of the return NANDs and the controller's fhold; open at ss_hot after three recorded attempts
   * - R10
     - The TDC needs tighter flops and a matched Vernier
     - medium
     - TDC saff sigma at most 0.6 ps; Vernier LSB 0.6 to 0.9 fine steps
     - tdc bench, 20 samples a corner
     - open: the tdc bench is not in the configuration
   * - R11
     - A transistor loop from reset cannot fit CI
     - medium
     - Loop bench from preset codes; acquisition from reset at tt only; a CPU budget for each bench
     - CI's wall and CPU time, printed by .ci/run
     - see A2
   * - R12
     - The receivers' slew-dependent skew is unbudgeted
     - medium
     - 10 ps in the phase-error budget; rx designed for it; CLK_FB fed from the real tree
     - loop static phase error at the pins, every corner
     - see the loop rows
   * - R13
     - The divider's corners were paired the easy way
     - medium
     - div8 works from 400 to 800 MHz at every corner, keepers included; each x keeper's pull-down is footed by its stage's clock
     - div8 bench: rows div8_slow_cold and div8_slow_cold_strobe (ss, 1.71 V, -40 C); `make div8-crossings`
     - fixed: divides by 8, strobe every 8 REF periods, at 400 and 800 MHz at every corner and crossing (make div8-crossings on commit 604873a, schematic)
   * - R14
     - Code-at-end and drift cases are undefined in lock
     - medium
     - LOL after 4 cycles at an end; re-acquisition with the other polarity
     - tb_ctrl: a drift into the short end gives LOL and relock with INV 1
     - fixed: tb_ctrl passes the case

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - A self-biased receiver turns noise into edges when its input stops
     - high
     - rx is DC-coupled CMOS with no feedback bias, so a static input gives a static output
     - rxhold bench, row rx_static, every corner
     - fixed: 0 edges at tt, ss_hot and ff_cold in CI
   * - S2
     - CAL counts a coarse step in TDC LSBs, so K is off by the LSB-to-fine-step ratio
     - high
     - Revision 2: CAL reads the fine TDC before and after a known fine load and divides by the
       fine steps moved
     - tdc bench; logic bench CAL_ERR case
     - open: CAL has no analog path yet
   * - S3
     - The fine line cannot tell which edge crossed the switched coarse cell
     - high
     - The fine change of a carry acts on the edge that crossed the switched coarse cell
     - line bench carry segment; loop bench with a carry each way (A5)
     - as R9: carried on as B1
   * - S4
     - Reference stops near the heartbeat timeout break the restart
     - medium
     - A kit-device detector on REF sets the restart flag; the heartbeat reports status only
     - logic bench reference-stop cases; detector bench
     - open: not built

After the first loop
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - A1
     - The co-simulated controller drove no output: the Icarus shim keeps one 32-bit word a port and the wrapper had a 78-bit input and a 62-bit output; the register writes of the preset were also dropped while the register block was still in reset
     - high
     - Wrapper ports of at most 32 bits; the write script waits for the register block's reset release
     - tests/test_cosim.py (a known pattern through the bridges and the wrapper); loop bench check that off is driven high and the preset appears
     - fixed: tests/test_cosim.py passes; in the loop bench the controller drove off, the preset codes appeared in the first tracking cycle and LOCK was held at tt, ss_hot and ff_cold (the CI run of commit 12aebc0). The register read-back of CCODE comes after tracking has begun and may see a moved code, so the bench checks the first tracking cycle's codes on the deck instead
   * - A2
     - Every closed-loop deck ran at a 5 ps step without a stated maximum, and the pd bench capped its step at 20 ps while measuring an offset in ps
     - medium
     - Each deck sets its maximum step: the largest whose figures move by under a tenth of their margin when it is halved
     - halving runs at tt, recorded in doc/datasheet.md
     - partly shown: line bench 5 ps against 2.5 ps and pd bench 20 ps against 10 ps at tt (pd repeated on the bench with the leaf replica, commit 98fe9fd: every figure within a tenth of its margin); rxpair 2 against 1 ps (within 0.02 ps); the loop pair at tt on one plan (20 against 10 ps, loop.py --plan) moved phase error 42.13 to 38.98 ps, held 27 to 28 and updates 15 to 17, since the 10 ps run rested a fine code higher: not met, listed as loop_time_step
   * - A3
     - The two-step TDC deck never finished (about 4,500 devices, 26 CPU-minutes for one sample)
     - high
     - Revision 2: sequential two-step TDC without a tap selector
     - tdc bench in CI; acquire in CI at tt
     - fixed for the acquisition: tap_select is gone; the whole deck (core with snapshot and the 1,442-device fine_tdc, controller in d_cosim) ran from reset to LOCK at tt in 1,244 s of CPU, about 5 s a simulated ns (acquire bench by hand on commit f2fa10d with fine_tdc of commit 2659a96; in CI's configuration). Open for the tdc bench: about 730 s of CPU a sample at tt, kept out of CI (R19)
   * - A4
     - The line bench's settling check failed a line that works: its window admitted edges that met the next code, and its 25 ps step spread the delay by 2 to 6 ps
     - high
     - Judge only edges that leave the line before the next change; cap the step at 5 ps or less; the coarse cell unchanged
     - line bench at every corner
     - fixed: the line bench gives every line row a figure at tt, ss_hot and ff_cold (CI)
   * - A5
     - No transistor run needed a carry, so the one-edge carry was never exercised
     - high
     - The loop run includes a carry each way inside its held window
     - loop bench at every corner: carries, glitches, phase error, held count
     - shown: at every corner the loop bench carries down at the jump and up at the end of the drift, both inside the held window, with the jump inside it too (carries_down 1, carries_up 1, jump_in_window 1, dropped_pulses 0 at tt, ss_hot and ff_cold; the CI run of commit a465bdb); the carries' displaced edges are R9's glitches
   * - A6
     - The window detector read (0,1) with CLK_FB rising on REF's falling edge, where the controller needs (1,0)
     - high
     - The fine data is a self-timed pulse that ends about 0.4 T after its own pin's edge, before the other pin's half-period edge
     - pd bench half-period case at every corner (own row pd_half_period)
     - fixed: (fe, fl) reads (1, 0) with CLK_FB at T/2 -100, -40, +40 and +100 ps at every corner and every mismatch sample (pd bench, rows pd_half_period_pattern and pd_half_period_margin)
   * - A7
     - 2 of 20 mismatch samples at ss_hot ended unresolved: the detector's data path did not precharge within the low phase at 800 MHz
     - high
     - The self-timed pulse no longer waits for the precharge; saff has an always-on bridge so it cannot hang half-way
     - pd bench, 20 samples at every corner
     - partly fixed: every ss_hot sample resolves; pd_window met at ss_hot with the new receiver alone (1.07 fine steps, 20 samples), 0.93 after the coarse window was widened (C3), 0.24 once CLK_FB came from the leaf replica (C7: window sigma 12.9 ps); pd_offset -18.2 to 7.7 ps at ss_hot; both met at tt and ff_cold (pd bench, the CI run of commit a465bdb); listed after three attempts
   * - A8
     - The review table was not where the specification puts it
     - low
     - This file, doc/design_review.rst; one doc/ folder
     - reading the tree
     - fixed
   * - A9
     - A parallel load opens the coarse line about two cells a period, so LOAD to N needs about N/2 periods
     - medium
     - SETTLE lasts until N/2 + 5 periods have passed
     - acquisition at tt with a large N; model sweep
     - fixed in the RTL: SETTLE lasts ceil((N/2 + 5) / 8) - 1 cycles after LOAD's cycle (none to two), counted from the edge that loads N; tb_ctrl passes with N up to 25. On transistors at tt the acquire bench loaded N 3 (no SETTLE cycle) and read r1 one cycle later. The run with a large N and the model sweep are not made
   * - A10
     - The fine span was 1.09 coarse steps at ss_hot; the coarse steps alternated between about 107 and 130 ps at tt
     - high
     - Each fine load switches through a transmission gate, so both edges see it
     - line bench fine_over_coarse at every corner
     - fixed: fine_over_coarse 1.88 at tt, 1.79 at ss_hot, 1.72 at ff_cold (line bench, CI)
   * - A11
     - The coarse line took 2.96 mW at code 20, 800 MHz, tt, of 5 mW for the whole IP
     - medium
     - Each line's power printed at the code the bench tree needs at 800 MHz; REF and FBR carry only their own loads
     - line bench power at the loop's code; power_analog in the loop run at tt
     - fixed for the lines (line bench power at the loop's code); power_analog 4.22 mW at tt in the loop run (the CI run of commit a465bdb), met
   * - A12
     - The datasheet's block figures came from development decks that the repository does not keep
     - medium
     - Figures in the docs come from benches of the configuration or make targets; the rest were dropped
     - reading doc/datasheet.md against signoff/okaskew.toml
     - fixed: every figure in doc/datasheet.md names a bench of signoff/okaskew.toml; the development-deck figures were dropped
   * - R15
     - FT was set to the middle code after the snapshot, so r1 saturated the Vernier in a quarter to a half of starts
     - high
     - FT rests at 8 from reset and after every LOL
     - model sweep over 64 phases; tb_ctrl checks FT in WAIT_FB and CTDC
     - fixed in the RTL: FT resets to 8 and HALT returns it to 8; tests/rtl/tb_ctrl.sv checks FCODE 8 and ft 0x00ff on every WAIT_FB and CTDC cycle (105 checks pass) and after every LOL; in the acquire bench at tt the snapshot was taken with FT 8 (state history in its log). The model sweep covers it
   * - R16
     - The detector and the fine TDC nulled another pair than the coarse TDC, leaving CLK_FB about 120 ps late at the pins
     - high
     - REF and FBR come from two copies of one hand-written arm gate (analog/arm_gate.spice), equally loaded; the snapshot is clocked by a third copy
     - pd bench with the pair and its mismatch; loop static phase error at the pins
     - fixed in the circuit: the pd bench includes the pair with mismatch and, since C7, CLK_FB from a replica of the tree's leaf and REF's trim; the loop's phase error at the pins is 33.1 / 31.4 / 27.7 ps at tt / ss_hot / ff_cold with the codes steady (the CI run of commit a465bdb), within 50 ps
   * - R17
     - Carries had no coarse-to-fine ratio: a carry by K moved 156 ps instead of 14 ps
     - high
     - A carry ratio M in its own register, used by every carry; written here by the loop bench from its open-loop measurement until state CARRY measures it
     - tb_ctrl carry cases; loop bench carries at every corner
     - fixed in the RTL: state CAL measures K from the steps moved and state CARRY makes a trial carry at M0 and measures M, kept for every later carry (register 8 reads M in use, register 9 K); tb_ctrl reads K 11 and M 10 against the stand-in's 10.7 and 10.6, a written M0 of 9 against a 9-step line, and both CAL_ERR paths (K out of range, M out of range) with lock still reached; on transistors the acquire bench makes the trial carry and CORRECT (tt). The loop bench keeps its preset M (manual start)
   * - R18
     - The fine TDC's range missed the inverted residue at ff_cold
     - high
     - About 32 stages; a saturated reading moves FT by half its range and reads again
     - model sweep at ff_cold; logic bench range case
     - fixed in the RTL: a count of 0 or 32 moves FT to that end and reads again, a second one sets RANGE_ERR (tb_ctrl: one saturated reading then lock at cycle 13; two, RANGE_ERR and a relock once the residue is in range); fine_tdc has 32 outputs (two 16-stage arms). The model sweep at ff_cold is still to come
   * - R19
     - The tdc bench could not form the sequential reading within CI's time
     - medium
     - The reading is built from short runs of only the blocks each step needs
     - tdc bench CPU time at tt, then tdc_error at every corner
     - open: benches/tdc.py forms the reading from short runs (snapshot, line at the codes used, Vernier r1, r2, r3) and counts only, but takes about 730 s of CPU a sample at tt (line runs 153 to 169 s each, Vernier runs about 57 s), so it is not in the configuration; by hand 1.79 / 0.73 / 0.85 fine steps nominal at tt / ss_hot / ff_cold with a work-in-progress fine_tdc (signoff/pending, tdc_error)

While closing the loop
----------------------

Found in the loop, line and pd runs of this cut; each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - rx's first stage tripped 0.15 V under vdd/2 (to cancel a slow edge's lag), which stretched REF's high phase to 57 % of T at tt and 62 % at ss_hot; CLK_OUT came out 60/40 (14 glitches at tt) and FBR's low phase vanished at ss_hot, where the loop lost lock after its preset and the inverted CLK_OUT did not pass the tree
     - high
     - Every rx stage has even rise and fall delays, so REF follows CLK_IN's 50 % within about 1 % of T
     - loop bench at every corner (clk_out_high_pct, glitches, held cycles, inverted at ss_hot); rxhold
     - fixed: CLK_OUT's high phase at lock 53.6 / 44.5 (INV 1) / 47.7 % at tt / ss_hot / ff_cold; lock held at every corner, INV 1 at ss_hot (the CI run of commit 12aebc0); rx_static met. Left open: the lines add 2 to 3 % of T (clk_out_duty); without the low trip point rx passes CLK_FB's slower edge later, which C7 trims
   * - C2
     - The line bench loaded each tap with 2 fF and the loop deck with about 7 fF (a flop and a tap selector that revision 2 removed); the loop deck's coarse steps were 15 to 35 % longer than the line bench's
     - medium
     - The loop deck loads each tap with 4 fF: a snapshot saff's input (about 3 fF, RC deck at tt) and its wire
     - line bench and loop bench at every corner
     - partly fixed: the loop deck has 4 fF; the line bench with 4 fF lost an edge at the return from its carry segment at ss_hot (a run before the CI run), so it keeps 2 fF; listed as line_tap_load. The 4 fF MIM is about twice a saff's input with its clock low, so the coarse steps and spans of the line and loop benches are upper figures
   * - C3
     - The coarse window (2a: 115 / 130 / 85 ps) was under a coarse step at every corner; after the preset the loop stepped CCODE down and up on alternate cycles at tt, ss_hot and ff_cold, and lost lock at ff_cold
     - high
     - 10 fF on the coarse clock's first stage: coarse window 204 / 284 / 145 ps (pd bench, nominal); the pd bench searches to +-200 ps
     - pd bench coarse_window_ps; loop bench codes by cycle
     - fixed: no CCODE step-back in the loop runs (the CI run of commit 12aebc0); it cost pd_window at ss_hot 1.07 to 0.93 fine steps (A7)
   * - C4
     - The tree jump could not carry down: the loop rests where the detector first reads inside, about half a window above the null, not at the planned code
     - medium
     - The lock is aimed inside the window's upper edge from FCODE 0; a 64-load bank drifts the tree for the carry up
     - loop bench carries; tests/test_loopplan.py
     - fixed: the plan rests the loop from the detector's window edge (C7), and the jump carries down inside the held window at every corner (the CI run of commit a465bdb)
   * - C5
     - A larger drift bank (25 fF loads on three branch nodes, then 18 fF on four) stopped the last branch node's swing at ss_hot
     - medium
     - 64 loads of 18 fF on six nodes (the root and five branch levels), about 11 a node; no inverter trunk, so the shorter solution at ss_hot is the inverted one
     - loop bench tree runs at every corner
     - fixed (the CI run of commit 12aebc0)
   * - C6
     - CI took 3763 s, over the 60-minute bound: signoff hands out runs in the order of the locked rows, so the pd bench's 63 runs went out before the 40-minute loop runs
     - high
     - The pd bench drops its fourth run and far probes (about 28 % less CPU a run)
     - CI wall and CPU time, printed by .ci/run
     - carried on as B6 (below): the locked file now lists the closed loop's rows first, so signoff hands out the loop runs first and ci_order is gone; the CPU budget is B6's
   * - C7
     - The detector's fine window sat 12 ps (tt) to 30 ps (ss_hot) early at the pins: rx passes CLK_FB's slow leaf edge (20-80 % 72 ps at tt, 122 ps at ss_hot) later than CLK_IN's 31 ps source edge, 15.0 ps at tt and 21.5 ps at ss_hot for a 200 ps ramp (rxpair, the CI run of commit a465bdb), and the pd bench, with equal 50 ohm sources on both pins, did not see it. A plan that rested the loop at the window's late edge after the drift gave 59 ps at ss_hot, over static_phase_error's 50 (signoff sim of the loop bench at each corner on the working tree before commit 98fe9fd, schematic)
     - high
     - A 15 fF trim (mim) on ref_in delays REF as the leaf's edge delays FBR at tt; the pd bench drives CLK_FB from a replica of the tree's leaf, so its offset is the pins' for the tree's edge; the loop plan places the lock from the pd bench's window and offset
     - rxpair bench at every corner (pair_skew_ps, own row rx_pair_skew within +-10 ps, the architecture's budget); pd bench; loop bench phase_error_ps
     - fixed in the circuit: pair skew 0.09 / 5.29 / -2.31 ps at tt / ss_hot / ff_cold (rxpair, own row rx_pair_skew met); pd_window still met at tt and ff_cold with the leaf replica, and pd_offset at ff_cold (at tt only with the pd bench's equal REF and FBR loads, B2); the loop's phase error at the pins 33.1 / 31.4 / 27.7 ps with the codes steady (the CI run of commit a465bdb)
   * - C8
     - The loop bench's open loop read a skew near zero as 0.6 and 1249 ps and stopped on its settling check (ss_hot, CCODE 1)
     - low
     - The settling check takes the spread about the circular mean
     - tests/test_loopmeasure.py (test_circular_spread_across_the_wrap); loop bench at ss_hot
     - fixed

After the loop locked
---------------------

A fresh review of the netlists, the controller and the benches of the loop's first landing (the CI
run of commit a465bdb) worked cases B1 to B5 through them; B6 is CI's own time on a fresh clone.
Line-bench figures are from `signoff sim signoff/okaskew.toml line` on the commits named; loop-bench
figures from the CI run of commit 82aff51 (`bash .ci/run` on a clean clone; the CI run of commit
de5f033 gave the same loop figures), all schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - B1
     - A carry moves one to six CLK_OUT edges by a whole coarse step: CT acts at the switched cell at the first fall of its input, FT at the fine line's next rest, so every edge between them leaves with old CT and new FT; for half the carries the first new edge reaches the fine line while its input is high
     - high
     - A copy of the return NANDs driven by the cell selects (coarse_line) flips `mark` as the first edge of the new path crosses the switched cell; fine_line writes its latches on an edge of mark while the controller holds them (fhold), and its idle loads hang on shadow nodes so a load may join at either input level; the return NAND's tin pfet balances rising and falling steps
     - line bench carry segments at CT 13 and 26 each way, every corner (carry_displacement_line, own row); loop bench update_displacement and no_glitch
     - open after three recorded attempts: line bench 1.28 / 3.76 / 1.30 fine steps at tt / ss_hot / ff_cold (limit 1.5; attempt 3, commits 107f7f4 and 7476fb3); loop bench update_displacement 1.38 / 4.46 / 1.27 fine steps and glitches 0 / 8 / 0, each with a carry down and a carry up inside the held window; listed as update_displacement, carry_displacement_line and no_glitch
   * - B2
     - The window detector's mismatch misses at ss_hot (pd_window 0.24 fine steps, pd_offset -18.2 ps)
     - high
     - Larger latch nfets, tails and replica inverters in the four fine-window flops, then re-centre; a run that gives mismatch to one device group at a time first
     - pd bench, 20 samples at every corner
     - open after three recorded attempts of the detector: pd_window 0.239 and pd_offset -18.79 to 8.13 ps at ss_hot (pd bench of commit dac2997, same seeds); the area step is next. pd_offset also fails at tt with okaskew_track's unequal REF and FBR loads and div8's strobe (mean plus 3 sigma over +15 ps); the pd bench's equal 35 fF loads hide it
   * - B3
     - While LOCK is high a coarse-outside reading moves CT alone, so one edge moves by a coarse step
     - high
     - With LOCK high a coarse-outside reading takes a fine step in its direction (carrying under the fhold protocol); COARSE_LIMIT (2) readings in a row raise LOL, which parks CLK_OUT through OFF before any coarse move
     - tests/rtl/tb_ctrl.sv (one reading each way, two in a row, LOCK low, and a check on every edge that CT never moves alone while LOCK is high); loop bench jump
     - fixed in the RTL (tb_ctrl 91 checks pass); the loop bench holds lock through the jump and both carries at every corner (34 / 32 / 36 cycles, 17 / 21 / 20 updates, no LOL), and CCODE moved only in carries; whether a coarse-outside reading came in the loop runs was not read from their waveforms
   * - B4
     - The glitch count (phases under 40 % of T at vdd/2) hid a displaced edge at ff_cold and any runt that never crosses vdd/2
     - medium
     - The loop and line benches print the largest change of CLK_OUT's same-polarity interval from T at a code update, in fine steps (own rows update_displacement and carry_displacement_line, at most 1.5 at every corner); glitches also count runts between 10 and 90 % of vdd
     - tests/test_loopmeasure.py (a known displacement, both orders, a one-step update, runts high and low, a runt shorter than a sample, garbled traces, and the loop's report path on synthetic runs)
     - fixed: the measurement and its rows are in; the rows stay listed while B1 is open
   * - B5
     - Static phase error is judged without mismatch: a 3 sigma part rests 51 to 54 ps from the null at ss_hot
     - high
     - B2's area; the budget carries the window edge's 3 sigma
     - loop bench with the nominal detector; a loop run on the two worst pd seeds at ss_hot, outside CI
     - open: waits on B2 (attempt 3 of the detector recorded); the seeded loop runs are not made. With the nominal detector static_phase_error is 31.2 / 28.8 / 29.8 ps
   * - B6
     - CI took 18,444 to 25,000 s of CPU, over a 2-core machine's 120 minutes
     - high
     - A CPU budget for every bench, 7,500 s for CI now and 10,000 s once the tdc bench and the acquisition join
     - .ci/run's printed CPU time; each bench's CPU time in the README
     - open after three attempts: the CI run of commit de5f033 took 18,485 s of CPU and 4,671 s of wall time on 8 cores (loop 3,543 / 3,254 / 4,659 s, pd 3,880 s, line 3,074 s); about 2.6 hours on 2 cores. Attempt 1 (commits dac2997, 190eb06: one adaptive search a pd sample, one survey run for both polarities, CLK_IN from 68 ns) cut the pd bench from 6,700 to about 4,400 s. Attempt 2 (branches cpuloop and cpupd, `signoff sim` runs, not merged) cut about 4 % of the loop and 6 % of the pd bench. Attempt 3 (merged in de5f033: device bypass in the pd decks, the line bench as one run, shorter survey segments and one tree run in the loop) cut CI from 19,950 s (CI run of commit 82aff51) to 18,485 s, every row's figure unchanged at its printed precision but pd's, which moved by under a tenth of their margins (doc/datasheet.md, Bench CPU time); a forced preset with CLK_IN from 1 ns (closed runs of 416 / 408 / 433 ns) lost lock at ss_hot after the carry down and was taken back (doc/failures.md, B7). Listed as ci_cpu; the model's settling run with a short transistor run is next; attempt 4, the two-run loop (C5): 11,658 s (commit ced1dbb, two runs lost to out-of-memory kills); attempt 5, the memory gate and the loop at rest before its drift: 13,257 s (CI run by hand of commit af157f2, SIGNOFF OPEN); a branch that cuts the block runs by a third (blocks-cpu) is not merged (signoff/pending, ci_cpu)
   * - B7
     - The loop bench's tree jump was 2.3 to 2.7 fine steps, under the three that the model's agreement row is about
     - medium
     - Three jump loads on their own gates (75 fF on n5, 20 fF on n4 and n2, nodes of opposite polarity); the bench takes the fewest that give 3.2 fine steps within 65 ps of jump
     - loop bench jump_steps at every corner
     - open at ss_hot after three attempts (145 fF on n5; 75 and 20 fF on n5 and n4; the chosen set): 3.22 / 2.37 / 3.44 fine steps at tt / ss_hot / ff_cold. At ss_hot 93 ps (3.64 steps, commit 2eb2616) and 84 ps (145 fF, commit c14040c) both lost CLK_FB's swing after the carry down and with it lock; the tree at ss_hot keeps n5's 75 fF (61 ps); listed as loop_jump (doc/failures.md). Even so, after the carry down at ss_hot CLK_FB swings only 0.9 to 1.1 V at the leaf (CLK_OUT's high phase with INV 1 is 44.7 to 45.0 % there), and a closed run that reached TRACK 100 ns sooner lost lock on it (loop bench at ss_hot on commits 08d26d3 and 2d4c225, doc/failures.md): the next tree must pass that phase with margin. Attempt 4 (commit 77d4e6a): a new bench tree of clkinv stages at fanout 4 or less whose own bench (rows tree_swing, tree_high_change, tree_slew) passes 40 to 60 % high phases at full swing with every load on and gives 4.0 / 4.0 / 3.4 fine steps of jump with its three gates (70 / 103 / 50 ps); fixed in the CI run by hand of commit af157f2 (schematic): the loop on this tree took jumps of 4.12 / 3.30 / 4.03 fine steps (loop_jump met) with CLK_FB at 102.3 / 103.0 / 102.9 % of vdd or more; at ff_cold its drift bank falls 2.7 fine steps short of the carry up (loop_carry_up in signoff/pending)

The two-step TDC on transistors
-------------------------------

Found while building the sequential TDC and the acquisition run (architecture revision 4); schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D1
     - The first acquisition deck ran 285 ns with every node near 0 V: ngspice drops a node named vdd from an instance line of 99 nodes or more when the corner header defines .param vdd, and the core passed vdd to the track path (117 nodes), the TDC (147) and the snapshot (166)
     - high
     - The core's parents okaskew and okaskew_tdc name their supply vpwr; the tdc bench's decks use vp
     - a 100-node test deck (no current in a load on the dropped node); the acquire bench's clocks and lock
     - fixed: the acquire bench locks at tt (doc/failures.md)
   * - D2
     - The acquisition's trial carry at M0 11 moved a CLK_OUT edge by 57 ps at tt (the line's coarse step is 6.6 to 9.2 fine steps), leaving a low phase of 521.7 ps, 41.7 % of T; at ss_hot the same trial would move one by about 114 ps, a glitch
     - high
     - M0 (the CARRY register's reset) is 8
     - acquire bench at tt
     - fixed at tt: with M0 8 the narrowest phase after the release is no glitch (glitches 0, acquire bench by hand on commit f2fa10d); ss_hot and ff_cold not run
   * - D3
     - Before the release CLK_OUT passes one pulse: the deck's operating point is solved with the controller's outputs at 0, so inv_mux starts with a leg enabled and parks at CLK_IN's first edges
     - low
     - none in the circuit (inv_mux has no reset); the acquire bench judges glitches and counts cycles from the release
     - acquire bench (it reports the edges before the release)
     - open: a reset for inv_mux's state, or off reaching it before CLK_IN runs, is not built
   * - D4
     - FINE and CORRECT load FT in one update, so a residue that asks for several fine steps less shortens one CLK_OUT phase by all of them: with the work-in-progress fine_tdc a CORRECT of a coarse step and four fine steps down made one short phase at tt (acquire by hand, fine_tdc of the vernier32 work in progress)
     - medium
     - none yet; with the final fine_tdc the residue at tt asked for one fine step and no phase was short
     - acquire bench at tt; the model sweep for the largest FINE and CORRECT moves at each corner
     - open: moves above about 60 ps down (2 to 3 fine steps at ss_hot) would be glitches at 800 MHz; splitting them costs cycles of the lock budget
   * - D5
     - The controller takes the snapshot (decoded into CT and INV) on CTDC's last edge and the fine TDC's count on the last edges of RESIDUE, CAL and CARRY while arm_c or arm_f is still high, so a flop clocked by the REF edge just before that CLK_CTL edge may be changing as it is sampled, with no synchroniser between
     - medium
     - none yet: the readings are the same at every armed edge once the loop is static, so only a bit near its threshold can differ; the plan's fix is to drop arm a REF edge before the controller's edge or to sample one cycle after arm falls (a cycle each)
     - acquire bench (tt in CI, ss_hot and ff_cold by hand: each decoded N and count gave a lock in 12 cycles); tb_ctrl does not model it
     - open: found in the review of the acquisition's netlists and RTL (design review C1)


After the acquisition ran on transistors
----------------------------------------

The fourth round read the fine TDC, snapshot, core netlists, sequencer, decoder, the acquire, tdc
and decode scripts and the bench tree (architecture revision 4); schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - The snapshot and Vernier words are sampled on the CLK_CTL edge that ends their armed cycle, while their flops are still clocked (the project's D5 above): a late boundary bit can load a code that neither reading asks for
     - high
     - Arm both only in the first REF periods of a controller cycle (div8's frame strobe into the arm gates), so the words are static two REF periods before the sampling edge
     - the acquire bench's shortest time from a change of q or fdc to the sampling edge; a logic bench case
     - open: not built in this cut
   * - C2
     - A saturated residue moves FT to an end without a carry; FINE can then move no step and CAL keeps K0 without CAL_ERR. The model's sweep at tt on the hand-written example blocks found FINE moving FT by under three steps in 455 of 852 cases, CAL keeping K0 there without CAL_ERR
     - high
     - The first saturation is a carry with FT back to 8 and a second reading; FINE moves at least three steps; a kept K0 or M0 sets CAL_ERR; K0 resets to the Vernier's ratio
     - logic bench case with a residue beyond the Vernier's range; a tdc bench delay that saturates
     - open: not built in this cut
   * - C3
     - The decoder and the tdc bench's decode count the last cell's turn (taps 26 and 27, two gates apart) as half a step
     - medium
     - N = (t + 1) >> 1 from tap 27 on, in the decoder and in benches/tdcdecode.py
     - a tdc bench case at 400 MHz on taps 27 to 29; the model's decode boundaries at +-1 ps
     - open: not built in this cut (the model's sweep already runs every decode boundary at +-1 ps)
   * - C4
     - The bench tree did not pass a 45 % high phase at ss_hot (CLK_FB at 0.9 to 1.1 V after the carry down), and its jump was 2.37 fine steps there
     - high
     - A bench tree of inverting clkinv stages at fanout 4 or less (benches/tree.spice, sizing/tree_fanout.py), bank and jump loads spread over ten nodes, its own bench; the loop and acquire benches fail a run whose CLK_FB swings under 90 % of vdd
     - tree bench rows tree_swing, tree_high_change, tree_slew at every corner; loop_jump; fb_swing_pct in the loop and acquire benches
     - fixed (CI run by hand of commit af157f2, schematic): tree bench smallest swing 105.6 / 105.2 / 105.2 % of vdd, high-phase change 0.96 / 1.31 / 0.99 % of T, slowest edge 5.3 / 8.7 / 4.1 % of T; the loop's CLK_FB swung at least 102.3 / 103.0 / 102.9 % of vdd, the acquisition's 102.6 % in the periods it ran (8 held through OFF), and the jump was 4.12 / 3.30 / 4.03 fine steps
   * - C5
     - The loop bench took over 30 minutes a corner (open-loop plan runs, then 510 to 531 ns closed)
     - high
     - The specification's two runs: the block runs (benches/blocks.py) and the edge-by-edge model (model/) for the settling from preset codes, then the tracking deck on transistors from the model's codes, started in tracking through the controller's reset state (benches/ctrl_cosim.sv, PRESET_AT_RESET), with the jump, the drift and the jump's return; the model runs the same case and settle_error_pct compares the settling after the jump
     - loop bench at every corner; model_agreement; ci_cpu
     - open: built and run in CI (CI run by hand of commit af157f2, schematic): the loop held 32 / 32 / 32 cycles with static phase errors of 26.9 / 31.1 / 24.4 ps, every reading at rest; the model's settling now judges the plan (41.8 ps moved at ff_cold, where the bench tree's bank falls 2.7 fine steps short of the carry up: loop_carry_up); settle_error_pct 18.6 / 21.4 / 20.2 % (model_agreement, three attempts recorded in signoff/pending); lock_time_model 13 / 15 / 13 cycles; CI's CPU is still over 10,000 s (ci_cpu): the loop's transistor runs of 369 to 372 ns took 1,390 to 1,930 s a corner
   * - C6
     - The power goal leaves the routed controller 0.9 mW, not the plan's 1.0 mW
     - medium
     - Controller budget 0.8 mW, clock gating where it idles in TRACK
     - the flow's power_mw and the goal power_total_mw
     - open: the flow is not built
