"""Stage 1's devices found by their connections, so that the noise bench can probe the schematic
and the extracted netlist alike (the extractor renumbers every device and splits it into fingers)."""

import re

from .records import MeasureError

PORTS = ["inp", "inn", "outp", "outn", "sw[2]", "sw[1]", "sw[0]", "vbp", "vbn", "vdd", "vss"]
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RSIL = "rsil"


def joined_lines(text):
    """The netlist's lines with each continuation line joined to the one before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(text, cell):
    """(ports, [(name, nodes, model)]) of the MOS and rsil lines in one subcircuit."""
    devices, inside, ports = [], False, None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif inside and keyword.startswith(".ends"):
            break
        elif inside and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model in (NMOS, PMOS) and len(nodes) == 4:
                devices.append((words[0].lower(), nodes, model))
            elif model == RSIL and len(nodes) == 3:
                devices.append((words[0].lower(), nodes[:2], model))
    if ports is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise MeasureError(f"{cell} holds no MOS or rsil device")
    return ports, devices


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"{text} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def gate_geometry(text, cell, names):
    """Total gate area (m^2) and the one gate length (m) of a group of MOS devices in a subcircuit."""
    wanted, area, lengths = {name.lower() for name in names}, 0.0, set()
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0].lower() in wanted:
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise MeasureError(f"{words[0]} has no w or l")
            width, length = spice_number(sizes["w"]), spice_number(sizes["l"])
            area += width * length
            lengths.add(round(length, 12))
            wanted.discard(words[0].lower())
    if wanted:
        raise MeasureError(f"no line for {', '.join(sorted(wanted))} in {cell}")
    if len(lengths) != 1:
        raise MeasureError(f"the group has {len(lengths)} gate lengths, not one")
    return area, lengths.pop()


def read_cell(text, cell):
    """Stage 1's devices, after checking its ports."""
    ports, devices = read_subckt(text, cell)
    if ports != PORTS:
        raise MeasureError(f"{cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return devices


def mos(devices, model, gate, channel=None):
    """Names of the MOS devices of one model on one gate net, with channel as drain or source if given."""
    return [name for name, (drain, node, source, _), kind in
            ((name, nodes, kind) for name, nodes, kind in devices if kind in (NMOS, PMOS))
            if kind == model and node == gate and (channel is None or channel in (drain, source))]


def chain(devices, start, end):
    """Names of the rsil segments in series from start to end, through nets that join two segments and
    nothing else."""
    touches = {}
    for name, nodes, kind in devices:
        for node in nodes:
            touches.setdefault(node, []).append((name, kind))

    def through(node):
        return len(touches.get(node, [])) == 2 and all(kind == RSIL for _, kind in touches[node])

    for name, nodes, kind in devices:
        if kind != RSIL or start not in nodes:
            continue
        path, node, last = [name], nodes[1] if nodes[0] == start else nodes[0], name
        while node != end and through(node):
            last = next(other for other, _ in touches[node] if other != last)
            other_nodes = next(nodes for name, nodes, _ in devices if name == last)
            node = other_nodes[1] if other_nodes[0] == node else other_nodes[0]
            path.append(last)
        if node == end:
            return path
    raise MeasureError(f"no chain of rsil segments from {start} to {end}")


def points(devices):
    """The device groups that the hand formula reads, each a non-empty list of names."""
    groups = {
        "pair": mos(devices, NMOS, "inn"),
        "bleed": mos(devices, PMOS, "vbp", "outp"),
        "tail": mos(devices, NMOS, "vbn", "sp"),
        "switch1": mos(devices, NMOS, "sw[0]"),
        "switch2": mos(devices, NMOS, "sw[1]"),
        "switch3": mos(devices, NMOS, "sw[2]"),
        "load": chain(devices, "vdd", "outp"),
        "rs0": chain(devices, "sp", "sn"),
        "rs1": chain(devices, "sp", "d1p") + chain(devices, "d1n", "sn"),
        "rs2": chain(devices, "sp", "d2p") + chain(devices, "d2n", "sn"),
    }
    empty = [group for group, names in groups.items() if not names]
    if empty:
        raise MeasureError(f"stage 1 has no device for {', '.join(empty)}")
    return groups


def probes(groups, instance="xdut.xch.xs1"):
    """ngspice lines that sum each group's operating-point values into the s1_* vectors."""
    def total(group, kind, parameter):
        terms = [f"abs(@n.{instance}.{name}.n{kind}[{parameter}])" for name in groups[group]]
        return " + ".join(terms)

    def resistance(group):
        return " + ".join(f"@n.{instance}.{name}.nr1[r_dc]" for name in groups[group])

    values = {
        "s1_tail_a": total("tail", NMOS, "ids"),
        "s1_bleed_a": total("bleed", PMOS, "ids"),
        "s1_id1_a": total("pair", NMOS, "ids"),
        "s1_gm1_s": total("pair", NMOS, "gm"),
        "s1_gmb_s": total("pair", NMOS, "gmb"),
        "s1_gds1_s": total("pair", NMOS, "gds"),
        "s1_gm3_s": total("bleed", PMOS, "gm"),
        "s1_gds3_s": total("bleed", PMOS, "gds"),
        "s1_sfl1_a2": total("pair", NMOS, "sfl"),
        "s1_sfl3_a2": total("bleed", PMOS, "sfl"),
        "s1_rl_ohm": resistance("load"),
        "s1_rs0_ohm": resistance("rs0"),
        "s1_rs1_ohm": resistance("rs1"),
        "s1_rs2_ohm": resistance("rs2"),
        "s1_gsw1_s": total("switch1", NMOS, "gds"),
        "s1_gsw2_s": total("switch2", NMOS, "gds"),
        "s1_gsw3_s": total("switch3", NMOS, "gds"),
    }
    lines = []
    for name, expression in values.items():
        # long sums are built a term at a time, to stay within ngspice's line length
        terms = re.split(r" \+ ", expression)
        lines.append(f"let {name} = {terms[0]}")
        lines += [f"let {name} = {name} + {term}" for term in terms[1:]]
    return lines, list(values)
