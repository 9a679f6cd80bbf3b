# ==============================================================================
# finder.py   PUF cell devices found by their nets
# ==============================================================================

import re
from dataclasses import dataclass

KIT_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ROLE_NAMES = ("inverter_pmos", "switch_pmos", "switch_nmos", "inverter_nmos")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path:   str      # instance path below the cell, dots between levels, lower case
    kind:   str      # "nmos" or "pmos"
    drain:  str
    gate:   str
    source: str
    bulk:   str
    width:  float    # m
    length: float    # m

    def touches(self, net):
        return net in (self.drain, self.source)

    def other(self, net):
        if self.drain == net:
            return self.source
        if self.source == net:
            return self.drain
        raise NetlistError(f"device {self.path} does not touch {net}")

    def probe(self):
        """The ngspice name of the kit device inside an instance xdut of the cell."""
        return f"@n.xdut.{self.path}.nsg13_lv_{self.kind}"


# ------------------------------------------------------------------------------
# netlist reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def size(text):
    """A SPICE number with its scale suffix (0.15u, 1.2e-16, 0.5fF)."""
    match = VALUE.match(text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_subcircuits(text):
    """Every .subckt as (ports, body lines), keyed by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            current = words[1]
            subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
    return subcircuits


def flatten(text, top="puf_cell"):
    """Kit MOS devices of the top subcircuit, with nets named at the top level."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no .subckt {top} in the netlist")
    devices = []

    def expand(name, prefix, mapping):
        for line in subcircuits[name][1]:
            words = line.split()
            head = words[0].lower()
            if not head.startswith(("x", "m")):
                continue
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nets[-1].lower()
            nets = [mapping.get(net.lower(), prefix + net.lower()) for net in nets[:-1]]
            if model in KIT_MODELS:
                if len(nets) != 4:
                    raise NetlistError(f"MOS line with {len(nets)} nets: {line}")
                if "w" not in parameters or "l" not in parameters:
                    raise NetlistError(f"MOS line without w and l: {line}")
                devices.append(Device(prefix + head, KIT_MODELS[model], *nets,
                                      size(parameters["w"]), size(parameters["l"])))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nets):
                    raise NetlistError(f"{head} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
                expand(model, prefix + head + ".", dict(zip(ports, nets)))

    ports = subcircuits[top][0]
    expand(top, "", {port: port for port in ports})
    if not devices:
        raise NetlistError(f"{top} holds no kit MOS device")
    return devices


# ------------------------------------------------------------------------------
# roles
# ------------------------------------------------------------------------------
def one(devices, what):
    if len(devices) != 1:
        raise NetlistError(f"{len(devices)} devices found for {what}, expected one")
    return devices[0]


def column_devices(devices, side, column):
    """The four stacked devices of inverter column L<column> or R<column>.

    L<i> drives Q from QB and is gated by C<i>; R<i> drives QB from Q and is
    gated by C<8+i>.
    """
    if side not in ("left", "right") or not 0 <= column <= 7:
        raise NetlistError(f"no column {side} {column}")
    bit = column if side == "left" else column + 8
    found_side, stack = stack_devices(devices, bit)
    if found_side != side:
        raise NetlistError(f"the stack on C{bit} drives the {found_side} node, not column {side} {column}")
    return stack


def cell_devices(devices):
    """Pre-charge and access devices of both sides, and every footer finger."""
    found = {}
    for side, node, line in (("left", "q", "bl"), ("right", "qb", "blb")):
        # no test of the gate, which a fault may drive through other devices
        found[f"precharge_{side}"] = one(
            [d for d in devices if d.kind == "pmos" and d.touches(node) and d.other(node) == "vdd"],
            f"the pre-charge PMOS of {node.upper()}")
        found[f"access_{side}"] = one(
            [d for d in devices if d.kind == "nmos" and d.gate == "wl" and d.touches(node) and d.other(node) == line],
            f"the access NMOS of {node.upper()}")
    footers = [d for d in devices if d.kind == "nmos" and d.gate == "pre" and d.touches("vg") and d.other("vg") == "vss"]
    if len(footers) != 16:
        raise NetlistError(f"{len(footers)} footer fingers found between VG and VSS, expected 16")
    return found, footers


def find_cell(text):
    """Every role of the cell, from a hierarchical or a flat netlist."""
    devices = flatten(text)
    columns = {(side, column): column_devices(devices, side, column)
               for side in ("left", "right") for column in range(8)}
    singles, footers = cell_devices(devices)
    return columns, singles, footers


# ------------------------------------------------------------------------------
# stacks by challenge bit
# ------------------------------------------------------------------------------
def stack_devices(devices, bit):
    """The four stacked devices whose switches take C<bit> and CB<bit>, and
    the side that they drive: "left" for a stack on Q, "right" for one on QB.

    A stack is taken wherever its switches sit, so a cell whose challenge
    lines reach the wrong columns still gives every device.
    """
    if not 0 <= bit <= 15:
        raise NetlistError(f"no challenge bit {bit}")
    gate, gate_bar = f"c{bit}", f"cb{bit}"
    switch_nmos = one([d for d in devices if d.kind == "nmos" and d.gate == gate
                       and (d.touches("q") or d.touches("qb"))], f"the NMOS switch on C{bit}")
    output = "q" if switch_nmos.touches("q") else "qb"
    drive = "qb" if output == "q" else "q"
    switch_pmos = one([d for d in devices if d.kind == "pmos" and d.gate == gate_bar and d.touches(output)],
                      f"the PMOS switch on CB{bit}")
    lower = switch_nmos.other(output)
    upper = switch_pmos.other(output)
    inverter_nmos = one([d for d in devices if d.kind == "nmos" and d.gate == drive and d.touches(lower)
                         and d.other(lower) == "vg"], f"the inverter NMOS of the C{bit} stack")
    inverter_pmos = one([d for d in devices if d.kind == "pmos" and d.gate == drive and d.touches(upper)
                         and d.other(upper) == "vdd"], f"the inverter PMOS of the C{bit} stack")
    side = "left" if output == "q" else "right"
    return side, {"inverter_pmos": inverter_pmos, "switch_pmos": switch_pmos,
                  "switch_nmos": switch_nmos, "inverter_nmos": inverter_nmos}


def find_stacks(text):
    """Every challenge bit's stack with the side it drives, and the pre-charge,
    access and footer devices, from a hierarchical or a flat netlist."""
    devices = flatten(text)
    stacks = {bit: stack_devices(devices, bit) for bit in range(16)}
    singles, footers = cell_devices(devices)
    return stacks, singles, footers, devices
