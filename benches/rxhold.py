"""Receivers with a stopped input under supply disturbance: no output edges."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeasure as lm  # noqa: E402

T_END = 400e-9


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"rxhold bench: {missing} is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    # supply: a 1 MHz ripple, a 10 MHz ripple and a 100 mV step on each rail
    deck = f"""* rx with stopped inputs
.include {header}
.include {netlist}
vdd vdd 0 dc {vdd} sin({vdd} 25m 10meg) 
vbump vdd_rx vdd pwl(0 0 100n 0 100.2n 0.1 250n 0.1 250.2n 0)
vgnd vss 0 pwl(0 0 150n 0 150.2n 0.05 300n 0.05 300.2n 0)
rlow src_low pad_low 50
vlow src_low 0 0
rhigh src_high pad_high 50
vhigh src_high 0 {vdd}
xrx_low pad_low out_low vdd_rx vss rx
xrx_high pad_high out_high vdd_rx vss rx
cl_low out_low vss 20f
cl_high out_high vss 20f
.options method=trap
.tran 50p {T_END:.4e} 0 50p
.control
run
wrdata rxhold.txt v(out_low) v(out_high) v(vdd_rx) v(vss)
.endc
.end
"""
    (work / "rxhold.sp").write_text(deck)
    print("[rxhold] running ngspice", flush=True)
    with open(work / "rxhold.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "rxhold.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (work / "rxhold.txt").exists():
        sys.exit("rxhold bench: ngspice failed, see rxhold.log")
    data = np.loadtxt(work / "rxhold.txt")
    if data.ndim != 2 or data.shape[1] != 8:
        sys.exit(f"rxhold bench: unexpected table shape {data.shape}")
    t = data[:, 0]
    edges = 0
    worst = 0.0
    for column, rest in ((1, 0.0), (3, 1.0)):
        v = data[:, column]
        supply = data[:, 5] - data[:, 7]
        edges += lm.crossings(t, v - data[:, 7], vdd / 2, True).size
        edges += lm.crossings(t, v - data[:, 7], vdd / 2, False).size
        worst = max(worst, float(np.max(np.abs(v - data[:, 7] - rest * supply))))
    print(f"static_edges = {edges}")
    print(f"static_excursion_mv = {worst * 1e3:.2f}")


if __name__ == "__main__":
    main()
