import argparse
import re
import sys
from pathlib import Path

SUPPLY_NETS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
CONSTANT_NETS = {"1'b0": "vssd", "1'b1": "vddd"}

PORT_DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s+)?([\\\w$\[\].]+)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\w+)\s+([\\\S]+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGNMENT = re.compile(r"^\s*assign\s+([^=]+?)\s*=\s*([^;]+?)\s*;", re.M)


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The lines of a SPICE netlist with each continuation joined to the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cell_ports(path):
    """Port order of every .subckt in the kit's cell netlist."""
    ports = {}
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def spice_node(net):
    """therm[3] becomes therm3, escaped names lose their backslash, and an escaped name with
    more brackets (slice[18].votes[0]) has each odd character as _."""
    net = net.strip()
    escaped = net.startswith("\\")
    net = net.lstrip("\\").strip()
    if net in CONSTANT_NETS:
        return CONSTANT_NETS[net]
    if re.fullmatch(r"\d+'[bh][01xz]+", net):
        raise NetlistError(f"constant {net} is neither 1'b0 nor 1'b1")
    bit = re.fullmatch(r"([\w$.]+)\s*\[(\d+)\]", net)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    if escaped and re.fullmatch(r"\S+", net):
        return re.sub(r"[^\w$]", "_", net)
    if not re.fullmatch(r"[\w$.]+", net) or "{" in net:
        raise NetlistError(f"net {net!r} is not a single bit")
    return net


def instance_name(name):
    """An instance name, with the odd characters of an escaped one (code[0]$_SDFF_PN0_) as _."""
    name = name.strip().lstrip("\\").strip()
    if re.fullmatch(r"[\w$.]+", name):
        return name
    return re.sub(r"[^\w]", "_", name)


class Aliases:
    """Nets joined by assign statements, resolved to one name (a port where there is one)."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise NetlistError(f"ports {first} and {second} are joined by an assign")
        if second in self.ports or second in CONSTANT_NETS.values():
            first, second = second, first
        self.parent[second] = first


def read_module(text, cell_ports):
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        raise NetlistError("no module found")
    name, header, body = module.group(1), module.group(2), module.group(3)

    widths = {}
    for match in PORT_DECLARATION.finditer(body):
        _, msb, lsb, port = match.groups()
        widths[port] = (int(msb), int(lsb)) if msb is not None else None
    ports = []
    for port in (part.strip() for part in header.split(",")):
        if port not in widths:
            raise NetlistError(f"port {port} has no declaration")
        if widths[port] is None:
            ports.append(port)
        else:
            msb, lsb = widths[port]
            step = 1 if msb >= lsb else -1
            ports.extend(f"{port}{bit}" for bit in range(lsb, msb + step, step))

    # Two nets must never meet in one SPICE node through the renaming of odd characters.
    named = {}

    def node_of(net):
        node = spice_node(net)
        plain = re.sub(r"\s+", "", net.strip().lstrip("\\"))
        if named.setdefault(node, plain) != plain:
            raise NetlistError(f"nets {named[node]} and {plain} both become {node}")
        return node

    aliases = Aliases(ports)
    for match in ASSIGNMENT.finditer(body):
        aliases.join(node_of(match.group(1)), node_of(match.group(2)))

    instances = []
    for match in INSTANCE.finditer(body):
        cell, instance, connections = match.groups()
        if cell in ("module", "assign", "input", "output", "wire", "inout"):
            continue
        if cell not in cell_ports:
            raise NetlistError(f"cell {cell} of {instance} is not in the kit's netlist")
        pins = {pin: node_of(net) for pin, net in CONNECTION.findall(connections)}
        nodes = []
        for pin in cell_ports[cell]:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            elif pin in pins:
                nodes.append(aliases.find(pins.pop(pin)))
            else:
                nodes.append(f"{instance_name(instance)}_{pin.lower()}_open")
        if pins:
            raise NetlistError(f"{instance}: pins {sorted(pins)} are not ports of {cell}")
        instances.append((instance_name(instance), nodes, cell))
    if not instances:
        raise NetlistError("the module has no cell instances")
    names = [instance for instance, _, _ in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances have the same name once their odd characters are replaced")

    driven = {node for _, nodes, _ in instances for node in nodes}
    for port in ports:
        if aliases.find(port) != port:
            raise NetlistError(f"port {port} is an alias of {aliases.find(port)}")
        if port not in driven:
            raise NetlistError(f"port {port} reaches no cell")
    return name, ports, instances


def write_spice(name, ports, instances, source, tool):
    lines = [
        f"* Generated by {tool} from {source}. Do not edit.",
        "* Kit cells of sky130_fd_sc_hd, with VPWR and VPB on vddd, VGND and VNB on vssd.",
        "",
        f".subckt {name} {' '.join(ports)} vddd vssd",
    ]
    for instance, nodes, cell in instances:
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys gate-level netlist on sky130_fd_sc_hd as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys write_verilog output")
    parser.add_argument("cells", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        cell_ports = read_cell_ports(arguments.cells)
        name, ports, instances = read_module(Path(arguments.netlist).read_text(), cell_ports)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    text = write_spice(name, ports, instances, arguments.netlist, "rtl/netlist_to_spice.py")
    Path(arguments.output).write_text(text)
    print(f"netlist_to_spice: {len(instances)} cells, {len(ports)} ports to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
