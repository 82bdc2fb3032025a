"""Controller reset test on Icarus: unknown outputs after reset."""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def unknown_bits(text):
    """Largest count of unknown output bits reported by the reset test; fails on a missing report."""
    counts = [int(n) for n in re.findall(r"(\d+) unknown output bits", text)]
    summary = re.search(r"^(\d+) passed, (\d+) failed$", text, re.M)
    if not counts or summary is None:
        raise ValueError("the reset test printed no unknown-bit count or no summary")
    return max(counts), int(summary.group(2))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    work.mkdir(parents=True, exist_ok=True)
    print("[logic] compiling the reset test", flush=True)
    binary = work / "tb_reset.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tests/rtl/tb_reset.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(binary)] + sources,
                           capture_output=True, text=True)
    if built.returncode != 0:
        print(built.stderr, file=sys.stderr)
        sys.exit("logic bench: iverilog failed")
    print("[logic] running the reset test", flush=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (work / "tb_reset.log").write_text(ran.stdout + ran.stderr)
    try:
        unknown, failed = unknown_bits(ran.stdout)
    except ValueError as error:
        sys.exit(f"logic bench: {error}")
    print(f"[logic] reset test: {failed} failed checks", flush=True)
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
