"""Build the controller for Icarus and run model cases through cocotb."""
import json
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import find_libpython
import cocotb_tools.config

from .blocks import fit
from .cases import normalise

ROOT = Path(__file__).resolve().parent.parent
TOP = "okaskew_ctrl"
TEST_MODULE = "model.cocotb_bench"
MARKER = ".okaskew_model"


class CosimError(RuntimeError):
    """The build or the run failed, or left no results."""


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError("no RTL sources in rtl/")
    return sources


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(blocks, cases, workdir, log=print):
    """Run every case in one Icarus process; returns one result dict a case.

    blocks: the block-measurement dict or a path to its JSON file. The build, the case and
    result files and the simulator's log go into workdir, which is cleared first."""
    if not isinstance(blocks, dict):
        with open(blocks) as handle:
            blocks = json.load(handle)
    fit(blocks)
    cases = [normalise(case) for case in cases]
    if not cases:
        raise CosimError("no cases")

    # Fresh work folder: nothing is kept between calls, and a folder not made here is left alone
    workdir = Path(workdir).resolve()
    if workdir.exists() and any(workdir.iterdir()):
        if not (workdir / MARKER).exists():
            raise CosimError(f"{workdir} holds other files; give an empty or new folder")
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / MARKER).write_text("model run folder, cleared by every run\n")
    paths = {name: workdir / f"{name}.json" for name in ("blocks", "cases", "results")}
    paths["blocks"].write_text(json.dumps(blocks))
    paths["cases"].write_text(json.dumps(cases))
    simulation = workdir / "okaskew_ctrl.vvp"
    log_path = workdir / "sim.log"

    # Build
    cpu_before = child_cpu()
    command = ["iverilog", "-g2012", "-o", str(simulation), "-s", TOP, *map(str, rtl_sources())]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode:
        raise CosimError(f"iverilog failed:\n{built.stderr}")

    # Run: cocotb's VPI library in vvp, the bench module on this Python
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise CosimError("libpython not found for cocotb")
    env = dict(os.environ)
    env.update({
        "PATH": env.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir),
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + [p for p in sys.path if p]),
        "PYTHONDONTWRITEBYTECODE": "1",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{libpython};{cocotb_tools.config.pygpi_entry_point()}",
        "COCOTB_TOPLEVEL": TOP,
        "COCOTB_TEST_MODULES": TEST_MODULE,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(workdir / "results.xml"),
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_ANSI_OUTPUT": "0",
        "OKASKEW_BLOCKS": str(paths["blocks"]),
        "OKASKEW_CASES": str(paths["cases"]),
        "OKASKEW_RESULTS": str(paths["results"]),
    })
    command = ["vvp", "-m", cocotb_tools.config.lib_entry("vpi", "icarus"), str(simulation), "-none"]
    with open(log_path, "w") as sim_log:
        process = subprocess.Popen(command, cwd=workdir, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sim_log.write(line)
            if line.startswith("case "):
                log(line.rstrip())
        process.wait()
    cpu = child_cpu() - cpu_before

    if process.returncode:
        raise CosimError(f"vvp exited with {process.returncode}; see {log_path}")
    xml = (workdir / "results.xml").read_text() if (workdir / "results.xml").exists() else ""
    if "<testcase" not in xml or "<failure" in xml or "<error" in xml:
        raise CosimError(f"the cocotb test failed; see {log_path}")
    if not paths["results"].exists():
        raise CosimError(f"no results; see {log_path}")
    results = json.loads(paths["results"].read_text())
    if len(results) != len(cases):
        raise CosimError(f"{len(results)} results for {len(cases)} cases")
    log(f"{len(cases)} cases in {cpu:.1f} s of CPU (build and run)")
    run_cases.last_cpu_s = cpu
    return results


run_cases.last_cpu_s = None
