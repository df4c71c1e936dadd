#!/usr/bin/env python3
"""Write the SPICE netlist of the mapped sar_logic from Yosys's Verilog netlist."""

import argparse
import os
import re
import sys

TOP = "sar_logic"

# Port order of the analog top's sar_logic instance
PORTS = (
    ["CLK", "RST_N", "START", "TEST"]
    + [f"TCODE{index}" for index in range(7, -1, -1)]
    + ["DEC", "SAMPLE", "CMPCLK"]
    + [f"BP_N{index}" for index in range(8, -1, -1)]
    + [f"D{index}" for index in range(7, -1, -1)]
    + ["DONE", "VDD", "VSS"]
)

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def identifier(token):
    """Plain name of a Verilog identifier, escaped or not."""
    token = token.strip()
    if token.startswith("\\"):
        return token[1:].strip()
    return token


# Net reference: name or escaped name, with an optional bit select
NET_RE = re.compile(r"^\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[\s*(\d+)\s*\])?\s*$")


def parse_net(text):
    match = NET_RE.match(text)
    if not match:
        raise NetlistError(f"unsupported net expression '{text.strip()}'")
    name = identifier(match.group(1))
    return (name, None if match.group(2) is None else int(match.group(2)))


def read_verilog(path):
    """Ports, cell instances and assigns of the top module of a flat Yosys netlist."""
    with open(path) as handle:
        text = strip_comments(handle.read())

    match = re.search(rf"\bmodule\s+{TOP}\b(.*?)\bendmodule\b", text, flags=re.S)
    if not match:
        raise NetlistError(f"{path}: module {TOP} not found")
    body = match.group(1)
    header, _, body = body.partition(";")

    ports = {}
    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.match(r"^(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$",
                               statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            if kind in ("input", "output", "inout"):
                for name in names.split(","):
                    width = None if msb is None else (int(msb), int(lsb))
                    ports[identifier(name)] = (kind, width)
            continue
        assign = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement)
        if assign:
            assigns.append((parse_net(assign.group(1)), parse_net(assign.group(2))))
            continue
        cell = re.match(r"^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", statement)
        if cell:
            cell_type, name, pin_text = cell.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pin_text):
                pins[pin] = parse_net(net) if net.strip() else None
            instances.append((identifier(cell_type), identifier(name), pins))
            continue
        raise NetlistError(f"{path}: unsupported statement '{statement[:60]}'")
    return ports, instances, assigns


def read_cell_library(path):
    """Subcircuit text and pin order of every cell in the kit's SPICE library."""
    subcircuits = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            block = [line]
            index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                block.append(lines[index])
                index += 1
            if index == len(lines):
                raise NetlistError(f"{path}: unterminated subcircuit '{line}'")
            block.append(lines[index])
            header = [block[0]]
            for continued in block[1:]:
                if not continued.startswith("+"):
                    break
                header.append(continued[1:])
            words = " ".join(header).split()
            subcircuits[words[1]] = (words[2:], block)
        index += 1
    return subcircuits


def read_outputs(path):
    """Output pins of every cell in the kit's blackbox Verilog."""
    with open(path) as handle:
        text = strip_comments(handle.read())
    outputs = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, flags=re.S):
        outputs[name] = set()
        for declaration in re.findall(r"\boutput\s+([^;]+);", body):
            outputs[name].update(part.strip() for part in declaration.split(","))
    return outputs


def dependencies(cell, subcircuits, seen):
    """The cell and every library cell that its subcircuit instantiates."""
    if cell in seen:
        return
    if cell not in subcircuits:
        raise NetlistError(f"cell {cell} is not in the kit's SPICE library")
    seen.append(cell)
    _, block = subcircuits[cell]
    logical = []
    for line in block[1:-1]:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    for line in logical:
        words = line.split()
        if words and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.startswith(CELL_PREFIX):
                dependencies(model, subcircuits, seen)


class NetNames:
    """SPICE names of Verilog nets: ports as NAME<index>, internal nets plain alphanumerics."""

    def __init__(self, ports):
        self.ports = ports
        self.names = {}
        self.taken = {port.upper() for port in PORTS}

    def unique(self, base):
        candidate = base
        count = 1
        while candidate.upper() in self.taken:
            count += 1
            candidate = f"{base}x{count}"
        self.taken.add(candidate.upper())
        return candidate

    def __call__(self, net):
        if net in self.names:
            return self.names[net]
        name, bit = net
        if name in self.ports:
            spice = name if bit is None else f"{name}{bit}"
            if spice not in PORTS:
                raise NetlistError(f"port bit {spice} is not a port of the subcircuit")
        else:
            base = re.sub(r"[^A-Za-z0-9]", "", name) + ("" if bit is None else str(bit))
            if not base or base[0].isdigit():
                base = "n" + base
            spice = self.unique(base)
        self.names[net] = spice
        return spice


def build(verilog, library, blackbox, output):
    ports, instances, assigns = read_verilog(verilog)
    subcircuits = read_cell_library(library)
    outputs = read_outputs(blackbox)

    expected = {re.sub(r"\d+$", "", port) for port in PORTS} - {"VDD", "VSS"}
    if set(ports) != expected:
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(expected)}")

    # Internal aliases are merged. Two ports cannot share a node in a subcircuit, so the synthesis
    # must leave none.
    alias = {}
    for left, right in assigns:
        if left[0] in ports and right[0] in ports:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        if left[0] in ports:
            left, right = right, left
        alias[left] = right

    def resolve(net):
        while net in alias:
            net = alias[net]
        return net

    names = NetNames(ports)
    used = []
    lines = []
    driven = set()
    for cell_type, instance, pins in instances:
        if not cell_type.startswith(CELL_PREFIX):
            raise NetlistError(f"instance {instance} is of {cell_type}, not a kit cell")
        dependencies(cell_type, subcircuits, used)
        order, _ = subcircuits[cell_type]
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(names(resolve(pins[pin])))
                if pin in outputs.get(cell_type, ()):
                    driven.add(nodes[-1])
            elif pin in outputs.get(cell_type, ()):
                nodes.append(names.unique(f"nc{re.sub(r'[^A-Za-z0-9]', '', instance)}{pin}"))
            else:
                raise NetlistError(f"input {pin} of {instance} ({cell_type}) is unconnected")
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance} ({cell_type}) has no pins {sorted(unknown)}")
        label = re.sub(r"[^A-Za-z0-9]", "", instance)
        lines.append(f"X{label} {' '.join(nodes)} {cell_type}")

    outputs_of_top = [port for port in PORTS if port not in ("VDD", "VSS")
                      and ports[re.sub(r"\d+$", "", port)][0] == "output"]
    undriven = [port for port in outputs_of_top if port not in driven]
    if undriven:
        raise NetlistError(f"outputs without a driver: {undriven}")

    partial = output + ".partial"
    with open(partial, "w") as handle:
        handle.write(f"* Generated by logic/spice_netlist.py from {verilog}; do not edit.\n")
        handle.write(f"* Cell subcircuits copied from the PDK's {os.path.basename(library)}.\n")
        handle.write("* Cell sizes are in um, so the netlist needs .option scale=1e-6.\n")
        handle.write(f"* {len(instances)} cells\n\n")
        for cell in sorted(used):
            handle.write("\n".join(subcircuits[cell][1]) + "\n\n")
        handle.write(f".subckt {TOP} {' '.join(PORTS)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {TOP}\n")
    os.replace(partial, output)
    return len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="mapped Verilog netlist from Yosys")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--library", default=kit_file("spice", "sky130_fd_sc_hd.spice"))
    parser.add_argument("--blackbox", default=kit_file("verilog", "sky130_fd_sc_hd__blackbox.v"))
    args = parser.parse_args()
    if not args.library or not args.blackbox:
        parser.error("PDK_ROOT is not set; give --library and --blackbox")
    try:
        count = build(args.verilog, args.library, args.blackbox, args.output)
    except (NetlistError, OSError) as error:
        sys.exit(f"spice_netlist.py: {error}")
    print(f"spice_netlist.py: wrote {args.output} with {count} cells")


if __name__ == "__main__":
    main()
