"""Loop deck builder, and the memory gate that every bench's ngspice run passes."""
import contextlib
import fcntl
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

N_CT, N_FT, N_Q, N_FDC = 28, 16, 54, 32
PARENTS = ["analog/coarse_line.spice", "analog/snapshot.spice", "analog/okaskew_track.spice",
           "analog/okaskew_tdc.spice", "analog/okaskew.spice", "benches/tree.spice"]


# Memory gate. An ngspice run on the kit's continuous models holds a copy of every bin's model
# card for each transistor (about 0.75 MB): the closed loop holds 2.7 GB, the block runs' taps
# deck 2.3 GB and their line deck 1.75 GB (max resident sizes at tt, /usr/bin/time). signoff runs
# the benches side by side, and in the CI run by hand of commit ced1dbb the kernel killed three
# such runs for memory.
# Each run takes its estimate in gigabyte tokens from one pool a machine (lock files under TMPDIR,
# released when the run ends or its bench dies) and waits while the pool is short. The pool is
# the machine's memory less MEMORY_RESERVE_GB for Python, Icarus and the system.
MEMORY_RESERVE_GB = 3
MEMORY_DIR = Path(os.environ.get("TMPDIR", "/tmp")) / "okaskew-ngspice-memory"
MEMORY_POLL_S = 2.0


def memory_pool_gb():
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemTotal:"):
                return max(1, int(int(line.split()[1]) / 1024 ** 2) - MEMORY_RESERVE_GB)
    raise BenchError("/proc/meminfo gives no MemTotal")


@contextlib.contextmanager
def memory(gigabytes):
    """Hold gigabytes (rounded up, at most the pool) of the machine's ngspice memory pool."""
    pool = memory_pool_gb()
    need = max(1, min(pool, int(-(-gigabytes // 1))))
    MEMORY_DIR.mkdir(parents=True, exist_ok=True)
    held = []
    waited = False
    try:
        while True:
            with open(MEMORY_DIR / "gate", "a") as gate:
                fcntl.flock(gate, fcntl.LOCK_EX)
                for k in range(pool):
                    handle = open(MEMORY_DIR / f"token{k}", "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    held.append(handle)
                    if len(held) == need:
                        break
                if len(held) < need:
                    for handle in held:
                        handle.close()
                    held = []
            if held:
                break
            if not waited:
                progress(f"waiting for {need} GB of the {pool} GB ngspice pool")
                waited = True
            time.sleep(MEMORY_POLL_S)
        yield
    finally:
        for handle in held:
            handle.close()


def ngspice(args, cwd, log, gigabytes):
    """Run ngspice (args after the command) in cwd with its output to the open file log, holding
    its memory estimate; return the exit code and the CPU seconds it used."""
    with memory(gigabytes):
        process = subprocess.Popen(["ngspice"] + list(args), cwd=cwd, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def bus(name, width):
    return [f"{name}{i}" for i in range(width)]


def core_ports():
    return (["clk_in", "clk_fb", "clk_out", "clk_ctl", "fb_seen", "fe", "fl", "ce", "cl"]
            + bus("q", N_Q) + bus("fdc", N_FDC) + bus("ct", N_CT) + bus("ft", N_FT)
            + ["inv", "off", "tdc", "arm_c", "arm_f", "fb_clr", "fhold", "vdd_ip", "0"])


# The cosim wrapper's ports in declaration order, each no wider than 32 bits
# (the Icarus shim keeps one word a port), each a list of nodes LSB first.
# benches/ctrl_cosim.sv declares the same layout; check_layout compares them.
COSIM_INPUTS = [
    ("in_control", ["clk_ctl", "rst_n", "fb_seen", "fe", "fl", "ce", "cl", "reg_clk"]),
    ("in_q_low", bus("q", N_Q)[:27]),
    ("in_q_high", bus("q", N_Q)[27:]),
    ("in_fdc", bus("fdc", N_FDC)),
]
COSIM_OUTPUTS = [
    ("out_ct", bus("ct", N_CT)),
    ("out_ft", bus("ft", N_FT)),
    ("out_control", ["inv", "off", "tdc", "arm_c", "arm_f", "fb_clr", "lock", "lol", "fhold"]),
    ("out_codes", bus("ccode", 5) + bus("fcode", 5)),
    ("out_status", ["preset_failed", "preset_applied"]),
    ("out_state", bus("state", 4)),
]
CTRL_IN = [n for _, nodes in COSIM_INPUTS for n in nodes]
CTRL_OUT = [n for _, nodes in COSIM_OUTPUTS for n in nodes]
# Outputs that drive analog blocks pass a kit buffer; the rest are monitors
BUFFERED = set(bus("ct", N_CT) + bus("ft", N_FT) + ["inv", "off", "tdc", "arm_c", "arm_f", "fb_clr", "fhold"])
COSIM_SOURCE = ROOT / "benches/ctrl_cosim.sv"


def check_layout(source=COSIM_SOURCE):
    """Fail unless the wrapper declares the ports of COSIM_INPUTS and COSIM_OUTPUTS, in order."""
    import re
    text = Path(source).read_text()
    header = text[text.index("module ctrl_cosim"):text.index(");")]
    declared = [(d, int(h) - int(l) + 1 if h else 1, n) for d, h, l, n in
                re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header)]
    expected = ([("input", len(nodes), name) for name, nodes in COSIM_INPUTS]
                + [("output", len(nodes), name) for name, nodes in COSIM_OUTPUTS])
    if declared != expected:
        raise BenchError(f"ctrl_cosim.sv ports {declared} differ from deck.py's layout {expected}")
    if any(width > 32 for _, width, _ in declared):
        raise BenchError("a cosim port is wider than 32 bits")


def cosim_node_lists(inputs, outputs):
    """d_cosim node lists: ports in order, each port MSB first."""
    in_nodes = [inputs[n] for _, nodes in COSIM_INPUTS for n in reversed(nodes)]
    out_nodes = [outputs[n] for _, nodes in COSIM_OUTPUTS for n in reversed(nodes)]
    return in_nodes, out_nodes


# One thread, the kit's own settings, and the default trtol kept with d_cosim
# present: ngspice otherwise drops trtol to 1 for every XSPICE device, which
# multiplies the time steps of the whole deck.
XTRTOL = 7
SPICEINIT = f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset xtrtol={XTRTOL}\n"
OPTIONS = ".options method=trap klu bypass=1"


class BenchError(RuntimeError):
    pass


def env():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        }
    except KeyError as missing:
        raise BenchError(f"signoff environment variable {missing} is not set")


def compile_controller(workdir, defines):
    """Compile the controller and its cosim wrapper with Icarus."""
    check_layout()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "ctrl"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "benches/ctrl_cosim.sv")]
    cmd = ["iverilog", "-g2012", "-s", "ctrl_cosim", "-o", str(out)]
    cmd += [f"-D{k}={v}" if v is not None else f"-D{k}" for k, v in defines.items()]
    cmd += sources
    result = subprocess.run(cmd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stderr)
    return out


def includes(e):
    lines = [f".include {e['header']}", f".include {KIT_CELLS}", f".include {e['netlist']}"]
    lines += [f".include {ROOT / p}" for p in PARENTS]
    return lines


def bridge_models(vddx):
    """Bridges and d_cosim with every delay set (XSPICE defaults to 1 ns)."""
    return [
        # one threshold: between in_low and in_high the bridge gives an unknown, and
        # 0 to x to 1 is two rising edges in Verilog: the controller stepped twice a cycle
        f".model ctl_in adc_bridge in_low={0.5 * vddx:.4f} in_high={0.5 * vddx:.4f} "
        "rise_delay=1p fall_delay=1p",
        f".model ctl_out dac_bridge out_low=0 out_high={vddx:.3f} out_undef={vddx / 2:.3f} "
        "t_rise=40p t_fall=40p input_load=1f",
        f'.model ctl_model d_cosim simulation="ivlng" sim_args=["ctrl"] delay=1p',
    ]


def controller_lines(vddx, idle=()):
    """d_cosim instance with bridges; each analog-driving output through a kit buffer.

    Inputs named in idle are tied low (blocks left out of the deck).
    """
    lines = bridge_models(vddx)
    dig_in = {n: f"d_{n}" for n in CTRL_IN}
    dig_out = {n: f"d_{n}" for n in CTRL_OUT}
    lines.append(f"actl_in [{' '.join('0' if n in idle else n for n in CTRL_IN)}] "
                 f"[{' '.join(dig_in[n] for n in CTRL_IN)}] ctl_in")
    in_nodes, out_nodes = cosim_node_lists(dig_in, dig_out)
    lines.append(f"actl [{' '.join(in_nodes)}] [{' '.join(out_nodes)}] ctl_model")
    lines.append(f"actl_out [{' '.join(dig_out[n] for n in CTRL_OUT)}] "
                 f"[{' '.join(('l_' + n) if n in BUFFERED else ('m_' + n) for n in CTRL_OUT)}] ctl_out")
    for n in CTRL_OUT:
        if n in BUFFERED:
            lines.append(f"xbuf_{n} l_{n} 0 0 vdd_aux vdd_aux {n} sky130_fd_sc_hd__buf_2")
    return lines


def source_lines(freq_hz, vddx, edge_ps=50, start=1e-9):
    """CLK_IN from a 50 ohm source, reg_clk, supplies; the tree comes from tree_lines."""
    period = 1.0 / freq_hz
    high = period / 2 - edge_ps * 1e-12
    return [
        "vdd_ip vdd_ip 0 {vdd}",
        "vdd_aux vdd_aux 0 {vdd}",
        "vdd_tree vdd_tree 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {{vdd}} {start:.4e} {edge_ps}p {edge_ps}p {high:.6e} {period:.6e})",
        "rclk clk_src clk_in 50",
        "cpad clk_in 0 150f",
        "vreg reg_clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)",
    ]


N_BANK = 64          # small switched loads of the bench tree (benches/tree.spice)


def tree_lines(jumps, bank):
    """Bench tree from CLK_OUT to CLK_FB; the jump's three gates (jump, jumpx, jumpy: a load
    pair each on n10/n11, n6/n7 and n3/n4) and each bank load's gate as source values or pwl."""
    if len(bank) != N_BANK:
        raise BenchError(f"the bench tree has {N_BANK} bank loads, not {len(bank)}")
    if len(jumps) != 3:
        raise BenchError(f"the bench tree has 3 jump loads, not {len(jumps)}")
    lines = ["xtree clk_out clk_fb jump jumpb jumpx jumpxb jumpy jumpyb " + " ".join(bus("bank", N_BANK))
             + " vdd_tree 0 bench_tree"]
    for name, value in zip(("jump", "jumpx", "jumpy"), jumps):
        lines += [f"v{name} {name} 0 {value}", f"e{name}b {name}b 0 vdd_tree {name} 1"]
    lines += [f"vbank{k} bank{k} 0 {value}" for k, value in enumerate(bank)]
    return lines


def run_ngspice(deck_text, workdir, name, stop=False, gigabytes=1, pauses=0):
    """Run one deck in batch mode, holding gigabytes of the memory pool; fail on any error. With
    stop, the deck's own "stop when" condition may end the run: ngspice then reports the run
    interrupted after "condition met". pauses counts the deck's own further "stop when" halts
    that its control section resumes from (each also reported as a met condition)."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        code, _ = ngspice(["-b", deck.name], workdir, handle, gigabytes)
    text = log.read_text(errors="replace")
    if code != 0 or interrupted_otherwise(text, stop, pauses) or "fatal" in text.lower():
        tail = "\n".join(text.splitlines()[-30:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {code}):\n{tail}")
    return text


def interrupted_otherwise(text, stop=False, pauses=0):
    """True when an ngspice log shows an interruption that is not one of the deck's own halts:
    each halt reports a met "stop when" condition, and there are at most pauses of them, and one
    more with stop."""
    text = text.lower()
    halts = text.count("simulation interrupted")
    met = text.count("condition met: stop")
    if not (stop or pauses):
        return halts > 0
    return halts > met or met > pauses + (1 if stop else 0)


def read_table(path, names):
    """Read an ngspice wrdata file (time, value pairs) into time and a dict of arrays."""
    import numpy as np
    if not path.exists():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise BenchError(f"{path.name}: expected {2 * len(names)} columns, found {data.shape}")
    return data[:, 0], {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def progress(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", flush=True)


def core_instance():
    return "xcore " + " ".join(core_ports()) + " okaskew"


def track_instance():
    """Tracking path alone; the idle TDC blocks are left as their load on the taps."""
    ports = (["clk_in", "clk_fb", "clk_out", "clk_ctl", "ref", "ref_in", "fbr", "fb_seen", "fe", "fl", "ce", "cl"]
             + bus("tap", N_Q) + bus("ct", N_CT) + bus("ft", N_FT)
             + ["inv", "off", "tdc", "fb_clr", "fhold", "vdd_ip", "0"])
    lines = ["xtrack " + " ".join(ports) + " okaskew_track"]
    # 4 fF a tap for a snapshot saff input and its wire. It is heavier than the flop's input with
    # its clock low, so the coarse steps read long.
    # 7 fF (w=1.75) stood for a tap selector that is gone, and stretched the coarse steps.
    lines += [f"xtapload{k} tap{k} 0 sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3" for k in range(N_Q)]
    return lines


MONITORS = (["clk_in", "clk_fb", "clk_out", "clk_ctl", "m_lock", "m_lol", "inv", "off", "fe", "fl", "ce", "cl",
             "m_preset_applied", "m_preset_failed"]
            + bus("m_ccode", 5) + bus("m_fcode", 5))


def check_controller(t, w, vddx):
    """Fail unless the co-simulated controller drove its outputs: off is high in reset."""
    import numpy as np
    if not np.any(w["off"] > vddx / 2):
        raise BenchError("the controller in d_cosim never drove off high (its reset value): "
                         "its outputs are not reaching the deck")


def tran_line(t_end, tmax, liftable=False):
    """Transient with its maximum step set (design review A2). A liftable cap is TSTEP with no
    fourth argument: ngspice caps the step at TSTEP unless the variable nostepsizelimit is set,
    when the cap is t_end / 50; it reads the variable again at every resume."""
    if liftable:
        return f".tran {tmax:.3e} {t_end:.4e}"
    return f".tran {tmax:.3e} {t_end:.4e} 0 {tmax:.3e}"


def control_run(stop=None, lift_until=None, lift_trtol=XTRTOL):
    """The control section's run: with lift_until, the step cap is lifted (nostepsizelimit) and
    the truncation error's factor set to lift_trtol from the start to lift_until, then the run
    resumes at the deck's cap and XTRTOL (ngspice reads both variables again at every resume);
    stop ends the run early."""
    if lift_until is None:
        return ([f"stop when {stop}"] if stop else []) + ["run"]
    lines = ["set nostepsizelimit", f"set xtrtol={lift_trtol:g}", f"stop when time > {lift_until:.4e}", "run",
             "unset nostepsizelimit", f"set xtrtol={XTRTOL:g}", "delete all"]
    return lines + ([f"stop when {stop}"] if stop else []) + ["resume"]


def closed_loop(e, vddx, freq_hz, defines, t_end, name, start, stimulus, tmax, full=True, probes=(),
                stop=None, lift_until=None, lift_trtol=XTRTOL):
    """Run the transistor deck with the controller in d_cosim; return time and waveforms.

    CLK_IN starts at start, after the register writes. stimulus holds the lines that
    drive the bench tree's jump and drift inputs; probes are further nodes to record.
    stop, an ngspice condition such as "v(x) > 0.5", ends the run early once it holds.
    lift_until lifts the step cap tmax from the start to that time, with the truncation
    error's factor lift_trtol (control_run), for a stretch whose waveforms no figure reads;
    the default keeps the cap throughout.
    """
    compile_controller(e["dir"], defines)
    lines = [f"* okaskew closed loop ({name})"] + includes(e)
    lines += source_lines(freq_hz, vddx, start=start)
    lines += list(stimulus)
    lines += ["vrst rst_n 0 pwl(0 0 0.4n 0 0.5n {vdd})"]
    if full:
        lines += [core_instance()]
        lines += controller_lines(vddx)
    else:
        lines += track_instance()
        lines += controller_lines(vddx, idle=set(bus("q", N_Q) + bus("fdc", N_FDC)))
        lines += [f"cidle_{n} {n} 0 1f" for n in ("arm_c", "arm_f")]
    names = list(MONITORS) + list(probes)
    lines += [
        OPTIONS,
        tran_line(t_end, tmax, liftable=lift_until is not None),
        # keep only what is read back: all nodes of this deck fill gigabytes
        ".save " + " ".join(f"v({m})" for m in names) + " i(vdd_ip)",
        ".control",
    ] + control_run(stop, lift_until, lift_trtol) + [
        f"wrdata {name}.txt " + " ".join(f"v({m})" for m in names) + " i(vdd_ip)",
        ".endc", ".end",
    ]
    # max resident size at tt: 2.7 GB for the tracking deck, 4 GB and more for the whole one
    run_ngspice("\n".join(lines) + "\n", e["dir"], name, stop=bool(stop), gigabytes=5 if full else 3,
                pauses=0 if lift_until is None else 1)
    t, w = read_table(e["dir"] / f"{name}.txt", names + ["i_vdd"])
    check_controller(t, w, vddx)
    return t, w
