import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist_to_spice import SUPPLY_NETS, NetlistError, read_cell_ports, read_module  # noqa: E402

# GATE DELAYS
# Every gate gets one delay and every flip-flop one clock-to-output delay, near the kit's
# typical figures. Timing is closed by the flow at the slow and fast corners, so these only
# keep events in their order.
GATE_DELAY_PS = 50
CLOCK_TO_OUTPUT_PS = 250

CELL = re.compile(r'\bcell\s*\(\s*"?([\w]+)"?\s*\)\s*\{')
PIN = re.compile(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{')
FLIP_FLOP = re.compile(r'\bff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{')


def attribute(block, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", block)
    return match.group(1).strip() if match else None


def group_body(text, opening):
    """Text between the brace at opening and its partner."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise NetlistError("a Liberty group is not closed")


def direct_groups(body, pattern):
    """Groups of one kind at the top level of body, each as (name match, body)."""
    found, depth, index = [], 0, 0
    while index < len(body):
        character = body[index]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            match = pattern.match(body, index)
            if match:
                inner = group_body(body, match.end() - 1)
                found.append((match, inner))
                index = match.end() + len(inner) + 1
                continue
        index += 1
    return found


# LIBERTY
def read_liberty(text, wanted):
    """Inputs with their capacitance, output, function and flip-flop of every wanted cell."""
    cells = {}
    for match in CELL.finditer(text):
        name = match.group(1)
        if name not in wanted or name in cells:
            continue
        body = group_body(text, match.end() - 1)
        cell = {"inputs": {}, "output": None, "function": None, "flip_flop": None, "clock_gate": None}
        gate_kind = attribute(body_attributes(body), "clock_gating_integrated_cell")
        gate_pins = {}
        for pin, block in direct_groups(body, PIN):
            direction = attribute(block, "direction")
            for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"):
                if attribute(block, role) == "true":
                    gate_pins[role] = pin.group(1)
            if direction == "input":
                cell["inputs"][pin.group(1)] = float(attribute(block, "capacitance") or 0.0)
            elif direction == "output":
                if cell["output"]:
                    raise NetlistError(f"{name} has more than one output")
                cell["output"] = pin.group(1)
                cell["function"] = attribute(block, "function")
        if gate_kind is not None:
            cell["clock_gate"] = read_clock_gate(name, gate_kind, gate_pins, cell)
            cells[name] = cell
            continue
        for flop, block in direct_groups(body, FLIP_FLOP):
            if attribute(block, "clear") or attribute(block, "preset"):
                raise NetlistError(f"{name} has a clear or preset, which the writer does not model")
            cell["flip_flop"] = {"state": flop.group(1), "clock": attribute(block, "clocked_on"),
                                 "next": attribute(block, "next_state")}
        if not cell["output"] or not cell["function"]:
            raise NetlistError(f"{name} has no output with a function")
        cells[name] = cell
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise NetlistError(f"cells {', '.join(missing)} are not in the Liberty file")
    return cells


def body_attributes(body):
    """The simple attributes at the top level of a group, with its inner groups left out."""
    text, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            text.append(character)
    return "".join(text)


def read_clock_gate(name, kind, pins, cell):
    """Clock and enable pins of an integrated clock gate whose latch opens while the clock is low."""
    if kind != "latch_posedge":
        raise NetlistError(f"{name} is a clock gate of kind {kind}, which the writer does not model")
    roles = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
    missing = [role for role in roles if role not in pins]
    if missing:
        raise NetlistError(f"{name} has no {', '.join(missing)}")
    if pins["clock_gate_out_pin"] != cell["output"] or len(cell["inputs"]) != 2:
        raise NetlistError(f"{name} is not a clock gate of one clock, one enable and one output")
    return {"clock": pins["clock_gate_clock_pin"], "enable": pins["clock_gate_enable_pin"]}


# FUNCTIONS
class Expression:
    """A Liberty function: inversion binds tightest, then ^, then &, then |."""

    TOKEN = re.compile(r"\s*(?:(\w+)|(.))")

    def __init__(self, text):
        self.tokens = [word or symbol for word, symbol in self.TOKEN.findall(text) if (word or symbol).strip()]
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.tokens):
            raise NetlistError(f"cannot read the function {text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise NetlistError("a function ends early")
        self.position += 1
        return token

    def either(self):
        node = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            node = ("and", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.negated()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.negated())
        return node

    def negated(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negated())
        token = self.take()
        if token == "(":
            node = self.either()
            if self.take() != ")":
                raise NetlistError("unbalanced parentheses in a function")
        elif re.fullmatch(r"\w+", token):
            node = ("pin", token)
        else:
            raise NetlistError(f"unexpected {token!r} in a function")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = self.tree if node is None else node
        if node[0] == "pin":
            return {node[1]}
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = self.tree if node is None else node
        kind = node[0]
        if kind == "pin":
            if node[1] in ("0", "1"):
                return int(node[1])
            return levels[node[1]]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        first, second = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def truth_table(function, inputs):
    """d_lut table_values: entry i is the output with input j at bit j of i."""
    expression = Expression(function)
    unknown = expression.pins() - set(inputs) - {"0", "1"}
    if unknown:
        raise NetlistError(f"function {function!r} reads {', '.join(sorted(unknown))}, which are no inputs")
    entries = []
    for index in range(2 ** len(inputs)):
        levels = {pin: (index >> bit) & 1 for bit, pin in enumerate(inputs)}
        entries.append(str(expression.value(levels)))
    return "".join(entries)


# Master and slave of a flip-flop, each a d_lut with its own output fed back. Inputs are
# (other, clock, held): the output is held while the clock sits at the level that closes it.
MASTER_TABLE = "01000111"
SLAVE_TABLE = "01000111"

# A clock gate is a latch like the master, open while the clock is low, and an AND of the
# clock and the latch. Inputs of the AND are (clock, latch).
CLOCK_GATE_AND_TABLE = "0001"


# WRITER
# ngspice crashes on an XSPICE card a few thousand characters long (seen with 255 bridge ports
# on one card), so a bridge takes at most this many ports and further ports go on more cards.
BRIDGE_PORTS = 64


def bridges(card, sources, targets, model):
    """Bridge cards of at most BRIDGE_PORTS ports, the first named card, the next card_64 and so on."""
    lines = []
    for first in range(0, len(sources), BRIDGE_PORTS):
        name = card if first == 0 else f"{card}_{first}"
        chunk = slice(first, first + BRIDGE_PORTS)
        lines.append(f"{name} [{' '.join(sources[chunk])}] [{' '.join(targets[chunk])}] {model}")
    return lines


def write_xspice(name, ports, instances, liberty, cell_ports, source, tool):
    driven = {nodes[cell_ports[cell].index(liberty[cell]["output"])] for _, nodes, cell in instances}
    outputs = [port for port in ports if port in driven]
    inputs = [port for port in ports if port not in driven]
    digital = {port: f"{port}_logic" for port in ports}
    digital.update({SUPPLY_NETS["VPWR"]: "logic_high", SUPPLY_NETS["VGND"]: "logic_low"})

    def node(net):
        return digital.get(net, net)

    loads = {port: 0.0 for port in inputs}
    gates, used, constants = [], {}, set()
    clock_gates = False
    for instance, nodes, cell in instances:
        pins = dict(zip(cell_ports[cell], nodes))
        described = liberty[cell]
        for pin, capacitance in described["inputs"].items():
            if pins[pin] in loads:
                loads[pins[pin]] += capacitance
            if node(pins[pin]) in ("logic_high", "logic_low"):
                constants.add(node(pins[pin]))
        output = node(pins[described["output"]])
        flop = described["flip_flop"]
        gate = described["clock_gate"]
        if gate:
            enable, clock = node(pins[gate["enable"]]), node(pins[gate["clock"]])
            latch = f"{instance}_latch"
            gates.append(f"a{instance}_latch [{enable} {clock} {latch}] {latch} sesfla_logic_master")
            gates.append(f"a{instance}_and [{clock} {latch}] {output} sesfla_logic_clock_gate")
            clock_gates = True
        elif flop:
            data, clock = node(pins[flop["next"]]), node(pins[flop["clock"]])
            master = f"{instance}_master"
            gates.append(f"a{instance}_master [{data} {clock} {master}] {master} sesfla_logic_master")
            gates.append(f"a{instance}_slave [{output} {clock} {master}] {output} sesfla_logic_slave")
        else:
            order = [pin for pin in cell_ports[cell] if pin in described["inputs"]]
            gates.append(f"a{instance} [{' '.join(node(pins[pin]) for pin in order)}] {output} {cell}_logic")
            used[cell] = order

    lines = [
        f"* Generated by {tool} from {source}. Do not edit.",
        "* The gate-level netlist as XSPICE logic, one d_lut a gate and two a flip-flop.",
        "",
        f".subckt {name} {' '.join(ports)} vddd vssd",
        "",
        "* BRIDGES",
    ]
    lines += bridges("abridge_in", inputs, [node(port) for port in inputs], f"{name}_input")
    lines += bridges("abridge_out", [node(port) for port in outputs], outputs, f"{name}_output")
    lines += [
        f".model {name}_input adc_bridge (in_low={{vdd / 2}} in_high={{vdd / 2}} rise_delay=1p fall_delay=1p)",
        f".model {name}_output dac_bridge (out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p)",
        "",
        "* INPUT PIN LOADS",
    ]
    lines += [f"c{port}_pins {port} vssd {1e3 * load:.4g}f" for port, load in loads.items() if load > 0]
    if constants:
        lines += ["", "* TIE CELLS"]
        lines += [f"a{constant} {constant} sesfla_{constant}" for constant in sorted(constants)]
        lines += [f".model sesfla_{constant} {'d_pullup' if constant == 'logic_high' else 'd_pulldown'} (load=0)"
                  for constant in sorted(constants)]
    lines += ["", "* GATES"] + gates + ["", "* GATE MODELS"]
    for cell, order in sorted(used.items()):
        table = truth_table(liberty[cell]["function"], order)
        lines.append(f".model {cell}_logic d_lut (rise_delay={GATE_DELAY_PS}p fall_delay={GATE_DELAY_PS}p "
                     f'input_load=0 table_values="{table}")')
    lines += [
        f'.model sesfla_logic_master d_lut (rise_delay=1p fall_delay=1p input_load=0 table_values="{MASTER_TABLE}")',
        f".model sesfla_logic_slave d_lut (rise_delay={CLOCK_TO_OUTPUT_PS}p fall_delay={CLOCK_TO_OUTPUT_PS}p "
        f'input_load=0 table_values="{SLAVE_TABLE}")',
    ]
    if clock_gates:
        lines.append(f".model sesfla_logic_clock_gate d_lut (rise_delay={GATE_DELAY_PS}p fall_delay={GATE_DELAY_PS}p "
                     f'input_load=0 table_values="{CLOCK_GATE_AND_TABLE}")')
    lines += [
        "",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a Yosys gate-level netlist on sky130_fd_sc_hd as an XSPICE logic subcircuit.")
    parser.add_argument("netlist", help="Yosys write_verilog output")
    parser.add_argument("cells", help="the kit's sky130_fd_sc_hd.spice, for the pin order")
    parser.add_argument("liberty", help="a Liberty file of sky130_fd_sc_hd, for functions and pin loads")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        cell_ports = read_cell_ports(arguments.cells)
        name, ports, instances = read_module(Path(arguments.netlist).read_text(), cell_ports)
        liberty = read_liberty(Path(arguments.liberty).read_text(), {cell for _, _, cell in instances})
        text = write_xspice(name, ports, instances, liberty, cell_ports, arguments.netlist, "rtl/netlist_to_xspice.py")
    except (NetlistError, OSError) as error:
        print(f"netlist_to_xspice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print(f"netlist_to_xspice: {len(instances)} cells, {len(ports)} ports to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
