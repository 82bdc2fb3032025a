#!/usr/bin/env python3
"""tdc bench (design review R19, A3): not rebuilt yet; it fails rather than print a figure.

Planned structure, per sample (architecture.md, Benches), each a short run of only the
blocks that step needs, with the delays of the sample in segments of one transient:
  1. snapshot run: rx pair from two 50 ohm sources (800 MHz, CLK_FB leading CLK_IN by the
     known delays), arm gates, coarse_line in TDC mode, snapshot (saff); q -> N, INV
     (tdcdecode.decode_snapshot);
  2. line run: coarse_line at CT N, FT 8 with fine_line and inv_mux, for the delay it adds;
  3. Vernier runs: fine line in the FB path, fine_tdc (32 stages) read before and after the
     fine load (r1, r2) and after the trial carry (r3); counts -> K, M, final CT and FT
     (tdcdecode.fine, calibrate_k, trial_carry, calibrate_m, correct);
  4. the final codes' delay on transistors against the known delay, in fine steps.
The reading's arithmetic (benches/tdcdecode.py) is built and tested; the runs are not.
"""
import sys

sys.stderr.write("tdc: the bench's simulation runs are not built yet (issue 16 part 3); no figure\n")
sys.exit(1)
