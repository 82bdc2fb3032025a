# The closed-loop deck's run: the liftable step cap, its control section, the halts it allows
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import acquire  # noqa: E402
import deck  # noqa: E402

# How ngspice 45 reports halts in batch mode (acquire run logs): a "stop when" halt of "run",
# then one of "resume"
RUN_HALT = ("31: condition met: stop  when v(lk_int) > 0.5\n"
            "doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n")
RESUME_HALT = ("33: condition met: stop  when v(lk_int) > 0.5\n"
               "doAnalyses: pause requested\n\nsimulation interrupted\n")
LIFT_HALT = RUN_HALT.replace("v(lk_int) > 0.5", "time > 6.5000e-08")


def test_tran_line_keeps_the_fourth_argument_unless_liftable():
    assert deck.tran_line(315e-9, 20e-12) == ".tran 2.000e-11 3.1500e-07 0 2.000e-11"
    assert deck.tran_line(315e-9, 20e-12, liftable=True) == ".tran 2.000e-11 3.1500e-07"


def test_control_run_without_lift_is_the_old_run():
    assert deck.control_run() == ["run"]
    assert deck.control_run("v(x) > 0.5") == ["stop when v(x) > 0.5", "run"]


def test_control_run_lifts_then_resumes_at_the_cap_with_the_stop():
    lines = deck.control_run("v(x) > 0.5", 65e-9, 20)
    assert lines == ["set nostepsizelimit", "set xtrtol=20", "stop when time > 6.5000e-08", "run",
                     "unset nostepsizelimit", "set xtrtol=7", "delete all", "stop when v(x) > 0.5",
                     "resume"]
    assert f"set xtrtol={deck.XTRTOL}" in deck.SPICEINIT
    # the lock stop is set only after the lift's halt is cleared, so it cannot end the lift
    assert lines.index("stop when v(x) > 0.5") > lines.index("delete all")


def test_halts_of_the_deck_are_not_failures():
    assert not deck.interrupted_otherwise("no halt\n")
    assert not deck.interrupted_otherwise(RUN_HALT, stop=True)
    assert not deck.interrupted_otherwise(LIFT_HALT, pauses=1)
    assert not deck.interrupted_otherwise(LIFT_HALT + RESUME_HALT, stop=True, pauses=1)


def test_other_interruptions_fail():
    assert deck.interrupted_otherwise(RUN_HALT)                       # no stop was asked for
    assert deck.interrupted_otherwise("run simulation interrupted\n", stop=True)
    assert deck.interrupted_otherwise(RUN_HALT + RESUME_HALT, stop=True)   # one halt too many
    assert deck.interrupted_otherwise(LIFT_HALT + "simulation interrupted\n", stop=True, pauses=1)


def test_acquire_run_holds_lock_and_stop():
    # the release on CLK_CTL edge 7: the first edge 7.35 ns after CLK_IN starts (tb_start.sv)
    release = acquire.T_START + 7.35e-9 + 6 * acquire.FRAME
    # the stop after LOCK lies inside the run
    assert acquire.T_END > release + 16 * acquire.FRAME + acquire.STOP_AFTER_LOCK


def test_start_write_timeline_on_icarus(tmp_path):
    # tests/rtl/tb_start.sv: the start write and its transfer, edge by edge
    vvp = tmp_path / "tb_start.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_start",
                               *sources, str(ROOT / "benches/ctrl_cosim.sv"),
                               str(ROOT / "tests/rtl/tb_start.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         env=dict(os.environ))
    assert run.returncode == 0, run.stderr
    assert "6 passed, 0 failed" in run.stdout, run.stdout


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-q"]))
