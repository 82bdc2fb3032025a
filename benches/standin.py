"""Stand-ins for blocks whose outputs a deck does not read.

A block on a timed net loads it through its input stage: the transistors whose gates sit on the
net and the devices that share their channel nodes (a NAND's stack, a kit latch). input_stage
cuts a subcircuit to that stage; the gates that the dropped devices put on the stage's outputs,
and on the block's other inputs, become capacitors to ground. The timed net then sees the same
gates, the same Miller coupling through their switching outputs, and those outputs' loads
within the capacitance estimate below. Every kit transistor costs a deck a copy of the kit's
binned model cards (about 0.8 MB) and its evaluation at every Newton iteration.
"""
import re
from pathlib import Path

# Gate charge of a kit inverter (nfet 1 um, pfet 2 um) over a 0 to 1.8 V swing of its input with its
# output switching, tt: 1.26 fF per um of gate width at L 0.15 and 2.69 fF at L 0.45, so
# C = W (4.8 L + 0.55) fF (W, L in um). The nfet alone took 1.47 fF/um, the pfet alone 1.08.
GATE_FF_PER_UM2 = 4.8
GATE_FF_PER_UM = 0.55

MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_", re.I)


class StandinError(ValueError):
    pass


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number: 1.68, 640000u (the kit's cells, read under its scale of 1e-6: 0.64)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise StandinError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def library(*texts):
    """{subcircuit name: (ports, element lines)} from SPICE texts, continuation lines joined and
    comment lines dropped. The first definition of a name is kept, as ngspice does."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"^[ \t]*\.subckt[ \t]+(\S+)([^\n]*)\n(.*?)^[ \t]*\.ends\b", text,
                                 re.M | re.S | re.I):
            name = match.group(1).lower()
            ports = [p for p in match.group(2).split() if "=" not in p]
            lines = [line for line in match.group(3).splitlines()
                     if line.strip() and not line.lstrip().startswith("*")]
            found.setdefault(name, (ports, lines))
    return found


class Element:
    """One element line: name, nodes, model (subcircuits and kit devices) and parameters."""

    def __init__(self, line):
        self.line = line
        words = line.split("$")[0].split()
        self.name = words[0]
        kind = self.name[0].lower()
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.params[key.lower()] = value
        plain = [w for w in words[1:] if "=" not in w]
        if kind == "x":
            self.nodes, self.model = plain[:-1], plain[-1].lower()
            self.value = None
        elif kind == "c":
            self.nodes, self.model, self.value = plain[:2], None, plain[2]
        else:
            raise StandinError(f"element {self.name}: only subcircuits, kit devices and capacitors are handled")
        self.kind = ("mos" if self.model and MOS.match(self.model)
                     else "cap" if kind == "c" or (self.model and MIM.match(self.model))
                     else "sub")

    def gate_ff(self):
        if number(self.params.get("m", "1")) != 1 or number(self.params.get("mult", "1")) != 1:
            raise StandinError(f"{self.name}: multiplier not handled")
        w, l = number(self.params["w"]), number(self.params["l"])
        return w * (GATE_FF_PER_UM2 * l + GATE_FF_PER_UM)

    def channel(self, lib):
        """Nodes this element can drive or pass: a transistor's drain and source, a subcircuit's
        ports that are not gate loads alone."""
        if self.kind == "mos":
            return {self.nodes[0], self.nodes[2]}
        if self.kind == "sub":
            ports = lib[self.model][0] if self.model in lib else None
            if ports is None or len(ports) != len(self.nodes):
                raise StandinError(f"{self.name}: subcircuit {self.model} not found or its ports differ")
            return {node for node, port in zip(self.nodes, ports) if port_load(lib, self.model, port) is None}
        return set(self.nodes)

    def gates(self, lib):
        """{node: fF} of the pure gate loads this element puts on its nodes."""
        if self.kind == "mos":
            return {self.nodes[1]: self.gate_ff()}
        if self.kind == "sub":
            ports = lib[self.model][0]
            loads = {}
            for node, port in zip(self.nodes, ports):
                load = port_load(lib, self.model, port)
                if load is not None:
                    loads[node] = loads.get(node, 0.0) + load
            return loads
        return {}


_PORT_LOADS = {}


def port_load(lib, name, port):
    """Gate capacitance (fF) that subcircuit name puts on its port, or None where the port also
    reaches a channel, a capacitor or another element (it is then no pure input)."""
    key = (id(lib), name, port.lower())
    if key in _PORT_LOADS:
        return _PORT_LOADS[key]
    _PORT_LOADS[key] = None         # a recursion through the same port is no pure input
    ports, lines = lib[name]
    total = 0.0
    pure = True
    for line in lines:
        element = Element(line)
        if port not in element.nodes:
            continue
        if element.kind == "mos":
            if port in (element.nodes[0], element.nodes[2]):
                pure = False
            if element.nodes[1] == port:
                total += element.gate_ff()
            if element.nodes[3] == port:
                pure = False
        elif element.kind == "sub":
            if element.model not in lib:
                raise StandinError(f"{name}: subcircuit {element.model} not found")
            inner = lib[element.model][0]
            for node, inner_port in zip(element.nodes, inner):
                if node == port:
                    load = port_load(lib, element.model, inner_port)
                    if load is None:
                        pure = False
                    else:
                        total += load
        else:
            pure = False
    _PORT_LOADS[key] = total if pure else None
    return _PORT_LOADS[key]


RAILS = ("vdd", "vss", "vpwr", "vgnd", "vpb", "vnb")     # the project's supplies and the kit cells'


def input_stage(lib, name, inputs, new_name, supplies=RAILS, ground="vss", reason=""):
    """Subcircuit text: name cut to the input stage on the ports in inputs, ports unchanged.

    Kept: every transistor or subcircuit with a terminal on an input, and every one that shares a
    channel node with a kept one (a stack, a latch). Each node those drive, and each other port,
    gets a capacitor to ground for the gates of the dropped devices on it; capacitors between kept
    nodes and the supplies stay. Raises StandinError where a kept gate would be left undriven."""
    ports, lines = lib[name]
    inputs = set(inputs)
    if not inputs <= set(ports):
        raise StandinError(f"{name} has no port {sorted(inputs - set(ports))}")
    if ground not in ports:
        ground = next((p for p in ports if p.lower() == "vgnd"), ground)
    elements = [Element(line) for line in lines]
    rails = {p for p in ports if p.lower() in {s.lower() for s in supplies}}
    kept = [e for e in elements if e.kind != "cap" and set(e.nodes) & inputs]
    driven = set()
    while True:
        driven = set().union(*(e.channel(lib) for e in kept)) - rails - inputs if kept else set()
        more = [e for e in elements if e.kind != "cap" and e not in kept and e.channel(lib) & driven]
        if not more:
            break
        kept += more
    known = driven | set(ports) | rails
    for element in kept:
        loose = set(element.nodes) - known
        if loose:
            raise StandinError(f"{name}: kept {element.name} would leave {sorted(loose)} undriven")
    dropped = [e for e in elements if e not in kept]
    loads = {}
    caps = []
    for element in dropped:
        if element.kind == "cap":
            inside = [n for n in element.nodes if n in known]
            if len(inside) == 2 and set(element.nodes) & rails:
                caps.append(element.line)
            elif inside and not set(inside) <= rails:
                raise StandinError(f"{name}: capacitor {element.name} joins a kept node to a dropped one")
            continue
        if element.channel(lib) & known - rails - set(ports) - inputs:
            raise StandinError(f"{name}: dropped {element.name} shares a channel with the kept stage")
        for node, ff in element.gates(lib).items():
            if node in driven or (node in ports and node not in rails):
                loads.setdefault(node, []).append((element.name, ff))
    out = [f"* {name} cut to its input stage on {', '.join(sorted(inputs))}" + (f": {reason}" if reason else ""),
           f".subckt {new_name} {' '.join(ports)}"]
    out += [e.line for e in kept] + caps
    for node in sorted(loads):
        total = sum(ff for _, ff in loads[node])
        names = [n for n, _ in loads[node]]
        listed = ", ".join(names[:6]) + (f" and {len(names) - 6} more" if len(names) > 6 else "")
        label = re.sub(r"\W", "_", node)
        out.append(f"Cstandin_{label} {node} {ground} {total:.2f}f $ the dropped gates of {listed} "
                   f"(W (4.8 L + 0.55) fF each)")
    out.append(".ends")
    return "\n".join(out) + "\n", len(kept)


def project_library(root, kit_cells, *more):
    """Subcircuits of analog/, the kit's standard cells and the files more."""
    texts = [p.read_text() for p in sorted((Path(root) / "analog").glob("*.spice"))]
    texts += [Path(kit_cells).read_text()] + [Path(p).read_text() for p in more]
    return library(*texts)


def transistors(lib, name):
    """Kit transistors of subcircuit name, its subcircuits counted through."""
    count = 0
    for line in lib[name][1]:
        element = Element(line)
        if element.kind == "mos":
            count += 1
        elif element.kind == "sub":
            if element.model not in lib:
                raise StandinError(f"{name}: subcircuit {element.model} not found")
            count += transistors(lib, element.model)
    return count
