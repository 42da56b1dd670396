"""Writes a SPICE subcircuit of sky130_fd_sc_hd cells from a Yosys gate-level Verilog netlist."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    ports = {}
    text = Path(path).read_text(errors="replace").replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match[1]] = [word for word in match[2].split() if "=" not in word]
    return ports


def net_name(text):
    text = text.strip()
    if text == "1'b0" or text == "1'h0":
        return "VSS"
    if text == "1'b1" or text == "1'h1":
        return "VDD"
    match = re.fullmatch(r"\\?([\w$]+)\s*\[(\d+)\]", text)
    if match:
        return f"{match[1]}{match[2]}"
    return text.lstrip("\\").strip()


def expand(text, widths):
    """One net per bit, most significant first, as Verilog orders a bus."""
    name = text.strip().lstrip("\\").strip()
    if name in widths and widths[name] > 1:
        return [f"{name}{bit}" for bit in range(widths[name] - 1, -1, -1)]
    return [net_name(text)]


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\\?\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise SystemExit("no module in the netlist")
    name, header, body = module[1].lstrip("\\"), module[2], module[3]
    order = [port.strip().lstrip("\\").strip() for port in header.split(",") if port.strip()]

    widths, directions, aliases, instances = {}, {}, [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement)
        if declaration:
            width = abs(int(declaration[2]) - int(declaration[3])) + 1 if declaration[2] else 1
            for net in declaration[4].split(","):
                net = net.strip().lstrip("\\").strip()
                widths[net] = max(width, widths.get(net, 1))
                if declaration[1] != "wire":
                    directions[net] = declaration[1]
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if assign:
            aliases.append((assign[1], assign[2]))
            continue
        instance = re.fullmatch(r"(\S+)\s+(\\?\S+)\s*\((.*)\)", statement)
        if not instance:
            raise SystemExit(f"cannot read: {statement}")
        pins = {pin: net for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instance[3])}
        instances.append((instance[1], instance[2].lstrip("\\").strip(), pins))
    return name, order, widths, directions, aliases, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, supplies VDD and VSS included")
    arguments = parser.parse_args()

    name, order, widths, directions, aliases, instances = parse(Path(arguments.verilog).read_text())
    library = kit_ports(arguments.kit_spice)

    # merge assigned nets, keeping the port name
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    bits_of_ports = {bit for port in order for bit in expand(port, widths)}
    for left, right in aliases:
        for one, other in zip(expand(left, widths), expand(right, widths)):
            one, other = root(one), root(other)
            if one == other:
                continue
            keep, drop = (one, other) if one in ("VDD", "VSS") or one.rstrip("0123456789") in directions else (other, one)
            if drop in ("VDD", "VSS"):
                keep, drop = drop, keep
            if drop in bits_of_ports or drop in ("VDD", "VSS"):
                raise SystemExit(f"ports {keep} and {drop} are one net; buffer one of them in synthesis")
            parent[drop] = keep

    bits = [bit for port in order for bit in expand(port, widths)]
    wanted = arguments.ports.split()
    if sorted(wanted) != sorted(["VDD", "VSS", *bits]):
        raise SystemExit(f"ports {wanted} do not match the module's {bits}")

    lines = [f".subckt {name} {' '.join(wanted)}"]
    for cell, label, pins in instances:
        if cell not in library:
            raise SystemExit(f"{cell} is not in {arguments.kit_spice}")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(root(net_name(pins[pin])) if pins[pin] else f"unconnected_{label}_{pin}")
            else:
                raise SystemExit(f"{label} ({cell}) leaves pin {pin} open")
        instance = "x" + re.sub(r"\W", "_", label).strip("_")
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
