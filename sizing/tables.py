#!/usr/bin/env python3
"""Sizing tables from kit benches: gm/ID per device, delay per gate."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_HEADER = "/work/hdr/tt.spice"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

DEVICES = [
    # name, polarity, widths (um)
    ("nfet_01v8", "n", 1.0),
    ("nfet_01v8_lvt", "n", 1.0),
    ("pfet_01v8", "p", 1.0),
]
LENGTHS = [0.15, 0.30]
VDS = 0.9
VGS_STEP = 0.025
AC_FREQUENCY = 1e8

LOADS_FF = [1, 2, 5, 10, 20]
GATE_SIZES = [(0.65, 1.0), (1.0, 2.0)]
PERIOD_NS = 2.0


def junction(width):
    """Single-finger junction areas and perimeters (um^2, um)."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def header_vdd(header):
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line, re.I)
            if match:
                return float(match.group(1))
    raise SystemExit(f"error: no '.param vdd=' in {header}")


def run_deck(workdir, name, text):
    """Run one ngspice deck in batch mode and return its standard output."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run([NGSPICE, "-b", path], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise SystemExit(f"error: ngspice failed on {path} (see {name}.log)")
    return log


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"error: garbled table {path}")
    return names, data


def gmid_deck(header, device, polarity, width, count):
    """DC sweep of one device a length, and an array biased on the same grid for AC Cgg."""
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID of {model}", f".include {header}", ""]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={width} l={length} {junction(width)}")
        inner = f"@m.xm{index}.m{model}"
        saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]", f"vd{index}#branch"]
    lines.append("vg g 0 0")
    lines.append("")

    # gate capacitance array: one device per bias point, each with its own gate source
    for index, length in enumerate(LENGTHS):
        for point in range(count):
            vgs = sign * point * VGS_STEP
            lines.append(f"vc{index}_{point} c{index}_{point} 0 dc {vgs:.4f} ac 1")
            lines.append(f"xc{index}_{point} d{index} c{index}_{point} 0 0 {model} w={width} l={length} {junction(width)}")
    branches = [f"vc{index}_{point}#branch" for index in range(len(LENGTHS)) for point in range(count)]

    stop = sign * (count - 1) * VGS_STEP
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saves + branches),
        f"dc vg 0 {stop:.4f} {sign * VGS_STEP}",
        "wrdata dc.txt " + " ".join(saves),
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "wrdata ac.txt " + " ".join(branches),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def gmid_table(header, workdir, vdd, device, polarity, width):
    count = int(round(vdd / VGS_STEP)) + 1
    run_deck(workdir, f"gmid_{device}", gmid_deck(header, device, polarity, width, count))
    _, dc = read_table(os.path.join(workdir, "dc.txt"))
    _, ac = read_table(os.path.join(workdir, "ac.txt"))
    if dc.shape[0] != count or ac.shape[0] != 1:
        raise SystemExit(f"error: {device}: expected {count} sweep points, got {dc.shape[0]}")

    rows = []
    imaginary = ac[0, 2::2]
    for index, length in enumerate(LENGTHS):
        column = 1 + 5 * index
        current = np.abs(dc[:, column])
        gm = np.abs(dc[:, column + 1])
        gds = np.abs(dc[:, column + 2])
        cgg_intrinsic = np.abs(dc[:, column + 3])
        terminal = np.abs(dc[:, column + 4])
        cgg = np.abs(imaginary[index * count:(index + 1) * count]) / (2 * math.pi * AC_FREQUENCY)
        vgs = np.abs(dc[:, 0])

        # check the device parameter against the terminal current's slope
        slope = np.gradient(terminal, vgs)
        strong = current > 1e-6 * width
        ratio = slope[strong] / gm[strong]
        if ratio.size == 0 or np.any(ratio < 0.7) or np.any(ratio > 1.05):
            raise SystemExit(f"error: {device} l={length}: [gm] disagrees with dI/dV "
                             f"(ratio {ratio.min():.2f} to {ratio.max():.2f})")
        print(f"  {device} l={length}: [gm] against terminal dI/dVGS "
              f"{ratio.min():.3f} to {ratio.max():.3f} (source resistance), "
              f"Cgg at VGS=vdd/2 {np.interp(vdd / 2, vgs, cgg) * 1e15 / width:.2f} fF/um "
              f"(intrinsic {np.interp(vdd / 2, vgs, cgg_intrinsic) * 1e15 / width:.2f})")

        for k in range(1, count):
            gm_id = gm[k] / current[k] if current[k] > 0 else 0.0
            ft = gm[k] / (2 * math.pi * cgg[k])
            rows.append((length, vgs[k], current[k] / width, gm_id, gm[k] / width * 1e3,
                         gds[k] / width * 1e3, cgg[k] / width * 1e15, ft / 1e9))
    return rows


def write_csv(path, columns, rows, formats):
    with open(path, "w") as handle:
        handle.write("# generated by sizing/tables.py; do not edit\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")
    print(f"  wrote {os.path.relpath(path)}")


def gate_lines(kind, name, inputs, output, wn, wp):
    """An inverter or NAND2 of kit devices; inputs is (a,) or (a, b), a next to the output."""
    if kind == "inv":
        (a,) = inputs
        return [
            f"x{name}n {output} {a} vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}",
            f"x{name}p {output} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junction(wp)}",
        ]
    a, b = inputs
    return [
        f"x{name}na {output} {a} {name}_s vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}",
        f"x{name}nb {name}_s {b} vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {junction(wn)}",
        f"x{name}pa {output} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junction(wp)}",
        f"x{name}pb {output} {b} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {junction(wp)}",
        f"Cw_{name}_s {name}_s vss 0.5f $ wire estimate",
    ]


def delay_deck(header, vdd, kind, wn, wp, pin):
    """Shaper, driver and device under test of the same gate, one chain a load."""
    half = PERIOD_NS / 2
    lines = [f"* {kind} delay wn={wn} wp={wp}", f".include {header}", "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p {half - 0.05}n {PERIOD_NS}n)", ""]
    measures = []
    for index, load in enumerate(LOADS_FF):
        tag = f"k{index}"
        shaped, driven, output = f"s{tag}", f"a{tag}", f"y{tag}"
        if kind == "inv":
            lines += gate_lines(kind, f"sh{tag}", ("in",), shaped, wn, wp)
            lines += gate_lines(kind, f"dr{tag}", (shaped,), driven, wn, wp)
            lines += gate_lines(kind, f"ut{tag}", (driven,), output, wn, wp)
        else:
            lines += gate_lines(kind, f"sh{tag}", ("in", "vdd"), shaped, wn, wp)
            lines += gate_lines(kind, f"dr{tag}", (shaped, "vdd"), driven, wn, wp)
            pins = (driven, "vdd") if pin == "a" else ("vdd", driven)
            lines += gate_lines(kind, f"ut{tag}", pins, output, wn, wp)
        lines.append(f"Cload{tag} {output} vss {load}f")
        lines.append("")

        # second period, input rising then falling
        mid, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
        measures += [
            f".meas tran fall_{tag} trig v({driven}) val={mid} rise=2 targ v({output}) val={mid} fall=2",
            f".meas tran rise_{tag} trig v({driven}) val={mid} fall=2 targ v({output}) val={mid} rise=2",
            f".meas tran tf_{tag} trig v({output}) val={high} fall=2 targ v({output}) val={low} fall=2",
            f".meas tran tr_{tag} trig v({output}) val={low} rise=2 targ v({output}) val={high} rise=2",
            f".meas tran ti_{tag} trig v({driven}) val={low} rise=2 targ v({driven}) val={high} rise=2",
        ]
    lines += measures
    lines += [".options method=trap", f".tran 1p {2.2 * PERIOD_NS + 0.2}n", ".end", ""]
    return "\n".join(lines)


def parse_measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-0-9.eE+]+)", log, re.M)
        if not match:
            raise SystemExit(f"error: measure {name} failed")
        values[name] = float(match.group(1))
    return values


def delay_table(header, workdir, vdd, kind):
    rows = []
    pins = ["a"] if kind == "inv" else ["a", "b"]
    for wn, wp in GATE_SIZES:
        for pin in pins:
            name = f"delay_{kind}_{wn}_{wp}_{pin}"
            log = run_deck(workdir, name, delay_deck(header, vdd, kind, wn, wp, pin))
            for index, load in enumerate(LOADS_FF):
                tag = f"k{index}"
                keys = [f"{q}_{tag}" for q in ("fall", "rise", "tf", "tr", "ti")]
                value = parse_measures(log, keys)
                row = [value[key] * 1e12 for key in keys]
                if min(row) <= 0:
                    raise SystemExit(f"error: {name} load {load} fF: non-positive time {row}")
                rows.append([wn, wp] + ([pin] if kind != "inv" else []) + [load] + row)
            print(f"  {kind} wn={wn} wp={wp} pin {pin}: fall {rows[-5][-5]:.1f} to {rows[-1][-5]:.1f} ps, "
                  f"rise {rows[-5][-4]:.1f} to {rows[-1][-4]:.1f} ps over {LOADS_FF[0]} to {LOADS_FF[-1]} fF")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", nargs="?", default=os.environ.get("SIGNOFF_HEADER", DEFAULT_HEADER),
                        help="corner header (models, .temp, .param vdd)")
    parser.add_argument("--out", default=HERE, help="folder for the CSV files")
    parser.add_argument("--work", default=None, help="scratch folder for decks and logs")
    arguments = parser.parse_args()

    header = os.path.abspath(arguments.header)
    corner = os.path.splitext(os.path.basename(header))[0]
    suffix = "" if corner == "tt" else "_" + corner
    vdd = header_vdd(header)
    workdir = arguments.work or tempfile.mkdtemp(prefix="sizing_")
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    print(f"corner {corner}, vdd {vdd} V, header {header}, work {workdir}")

    # gm/ID tables
    columns = ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "gm_per_w_ms_per_um",
               "gds_per_w_ms_per_um", "cgg_per_w_ff_per_um", "ft_ghz"]
    formats = [".2f", ".3f", ".4e", ".3f", ".4f", ".4f", ".4f", ".3f"]
    for device, polarity, width in DEVICES:
        print(f"gm/ID sweep {device}, VDS {VDS} V, W {width} um")
        rows = gmid_table(header, workdir, vdd, device, polarity, width)
        write_csv(os.path.join(arguments.out, f"gmid_{device}{suffix}.csv"), columns, rows, formats)

    # delay tables
    times = ["tphl_ps", "tplh_ps", "fall_slew_ps", "rise_slew_ps", "input_rise_slew_ps"]
    print("inverter delay against load")
    rows = delay_table(header, workdir, vdd, "inv")
    write_csv(os.path.join(arguments.out, f"delay_inv{suffix}.csv"),
              ["wn_um", "wp_um", "load_ff"] + times, rows, [".2f", ".2f", "g"] + [".2f"] * 5)
    print("NAND2 delay against load (other input high)")
    rows = delay_table(header, workdir, vdd, "nand2")
    write_csv(os.path.join(arguments.out, f"delay_nand2{suffix}.csv"),
              ["wn_um", "wp_um", "input", "load_ff"] + times, rows, [".2f", ".2f", "s", "g"] + [".2f"] * 5)
    print("done")


if __name__ == "__main__":
    sys.exit(main())
