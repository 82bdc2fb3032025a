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
     - open: the line bench's carry segment displaces one edge by 120.5 ps at tt and 220 ps at ss_hot (carry_error_ps); the fine line retimes on its own input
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
     - div8 works from 400 to 800 MHz at every corner, keepers included
     - div8 at 400 and 800 MHz at every corner
     - open: div8's development deck is not kept; the loop runs it at 800 MHz at every corner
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
     - open: as R9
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
     - fixed: tests/test_cosim.py passes; in the loop bench at tt and ff_cold the controller drove off, the preset codes appeared and LOCK was held (CI). At ss_hot the preset was not read back, because LOL followed it two cycles later (see A5)
   * - A2
     - Every closed-loop deck ran at a 5 ps step without a stated maximum, and the pd bench capped its step at 20 ps while measuring an offset in ps
     - medium
     - Each deck sets its maximum step: the largest whose figures move by under a tenth of their margin when it is halved
     - halving runs at tt, recorded in doc/datasheet.md
     - partly shown: line bench 5 ps against 2.5 ps and pd bench 20 ps against 10 ps at tt, every figure within a tenth of its margin; loop bench at 20 ps shown only on its open-loop figures (fine step 10.68 against 10.62 ps); the closed-loop pair is not run
   * - A3
     - The two-step TDC deck never finished (about 4,500 devices, 26 CPU-minutes for one sample)
     - high
     - Revision 2: sequential two-step TDC without a tap selector
     - tdc bench in CI; acquire in CI at tt
     - open: the sequential two-step TDC and the acquisition on transistors are not built yet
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
     - open: in CI the loop held lock 22 cycles at tt and 23 at ff_cold (5 and 7 updates) but made no carry, because the drift moved the tree by about 5.6 of the 10.6 fine steps a carry needed at tt; at ss_hot the bench stopped after the loop lost lock two cycles after its preset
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
     - partly fixed: every ss_hot sample resolves now, but the spread misses at ss_hot (pd_offset -16.5 ps, pd_window 0.27 fine steps, 20 samples); met at tt and ff_cold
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
     - open: the sequencer's SETTLE and the acquisition bench are not built yet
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
     - fixed for the lines: coarse 0.90 mW at CT 5 and fine 0.18 mW at tt (line bench); power_analog 4.25 mW at tt in the loop run (CI), met, but over the plan's 3.55 mW because REF and FBR pass two wide arm gates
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
     - open: the revised sequencer is not built yet
   * - R16
     - The detector and the fine TDC nulled another pair than the coarse TDC, leaving CLK_FB about 120 ps late at the pins
     - high
     - REF and FBR come from two copies of one hand-written arm gate (analog/arm_gate.spice), equally loaded; the snapshot is clocked by a third copy
     - pd bench with the pair and its mismatch; loop static phase error at the pins
     - fixed in the circuit: the pd bench includes the pair with mismatch (offset met at tt and ff_cold); static phase error at the pins 26.2 ps at tt and 26.5 ps at ff_cold in the loop run (CI); ss_hot open
   * - R17
     - Carries had no coarse-to-fine ratio: a carry by K moved 156 ps instead of 14 ps
     - high
     - A carry ratio M in its own register, used by every carry; written here by the loop bench from its open-loop measurement until state CARRY measures it
     - tb_ctrl carry cases; loop bench carries at every corner
     - partly shown: register CARRY and tb_ctrl's carry cases pass; no carry happened in a transistor loop run yet (A5)
   * - R18
     - The fine TDC's range missed the inverted residue at ff_cold
     - high
     - About 32 stages; a saturated reading moves FT by half its range and reads again
     - model sweep at ff_cold; logic bench range case
     - open: the 32-stage Vernier and the saturation rule are not built yet
   * - R19
     - The tdc bench could not form the sequential reading within CI's time
     - medium
     - The reading is built from short runs of only the blocks each step needs
     - tdc bench CPU time at tt, then tdc_error at every corner
     - open: the tdc bench is not rebuilt yet
