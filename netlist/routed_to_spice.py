"""Types the routed clugain_dec (the flow's final Verilog) out as SPICE of sg13g2_stdcell."""

import argparse
import hashlib
import re
import sys
from pathlib import Path

SUBCKT = "clugain_dec"
PORTS = ["g[2]", "g[1]", "g[0]", "f[2]", "f[1]", "f[0]", "sw1[2]", "sw1[1]", "sw1[0]",
         *[f"sw2[{bit}]" for bit in range(11, -1, -1)]]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
IDENTIFIER = r"\\\S+\s|[A-Za-z_][\w$]*"


class NetlistError(Exception):
    pass


def read_cells(path):
    """Pin order and device count of each subcircuit in the kit's SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    cells = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and words[0][0].isalpha():
            cells[name]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def clean_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name


def bus_bits(declaration, name):
    match = re.fullmatch(r"\[(\d+):(\d+)\]", declaration.replace(" ", "")) if declaration else None
    if not match:
        return [name]
    high, low = int(match[1]), int(match[2])
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def read_verilog(path):
    """Ports, instances and aliases of the one module in a flat structural netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    name, _, body = modules[0]
    if clean_name(name) != SUBCKT:
        raise NetlistError(f"{path}: module {name}, not {SUBCKT}")

    ports = []
    aliases = []
    instances = []
    for statement in re.split(r";", body):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            match = re.fullmatch(r"\w+\s*(\[[^\]]*\])?\s*(.+)", statement, flags=re.S)
            for port in match[2].split(","):
                ports += bus_bits(match[1], clean_name(port))
        elif keyword == "wire":
            continue
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
            aliases.append((net_name(match[1]), net_name(match[2])))
        else:
            match = re.fullmatch(rf"({IDENTIFIER})\s*({IDENTIFIER})\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"{path}: cannot read '{statement[:60]}'")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match[3]):
                pins[pin] = net_name(net) if net.strip() else None
            instances.append((clean_name(match[1]), clean_name(match[2]), pins))
    return ports, aliases, instances


def net_name(text):
    text = text.strip()
    if re.fullmatch(r"\d*'[bBhH][0-9a-fA-F]+", text):
        raise NetlistError(f"constant {text} in the netlist: the flow should have placed a tie cell")
    match = re.fullmatch(r"\\(\S+)|([A-Za-z_][\w$]*)\s*(\[\d+\])?", text)
    if not match:
        raise NetlistError(f"cannot read net '{text}'")
    return match[1] or match[2] + (match[3] or "")


def resolve(aliases, ports):
    """A map from every aliased net to one name, a port's where the group has one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined by an assign")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return {net: root(net) for net in parent}


def type_out(verilog, kit_spice, source):
    ports, aliases, instances = read_verilog(verilog)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{verilog}: ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    cells = read_cells(kit_spice)
    rename = resolve(aliases, set(ports))
    digest = hashlib.sha256(Path(verilog).read_bytes()).hexdigest()[:16]

    lines = []
    left_out = {}
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{verilog}: {instance} is a {cell}, which the kit's SPICE does not hold")
        if cells[cell]["devices"] == 0:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        nodes = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(rename.get(pins[pin], pins[pin]))
            else:
                raise NetlistError(f"{verilog}: pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{verilog}: {instance} ({cell}) has no pin {', '.join(sorted(unknown))}")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError(f"{verilog}: no cell with devices")

    header = [
        f"* Generated by netlist/routed_to_spice.py from {Path(verilog).name} (sha256 {digest}) of {source}, do not edit",
        "* clugain_dec: the routed gain decoder as sg13g2_stdcell subcircuits, vdd and vss to every cell",
    ]
    if left_out:
        counts = ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items()))
        header.append(f"* Left out because their subcircuits hold no devices: {counts}")
    else:
        header.append("* The fill cells of the routed block hold no devices and are not in the flow's netlist.")
    body = [f".subckt {SUBCKT} {' '.join(PORTS)} vdd vss", *lines, f".ends {SUBCKT}"]
    return "\n".join(header + [""] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="the flow's 6_final.v")
    parser.add_argument("--kit-spice", required=True, help="sg13g2_stdcell.spice of the PDK")
    parser.add_argument("--source", required=True, help="the flow run, for the first line")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    Path(args.output).write_text(type_out(args.verilog, args.kit_spice, args.source))


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"routed_to_spice: {error}")
