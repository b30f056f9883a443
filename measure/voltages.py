# ============================================================================
# voltages.py -- thin-oxide device voltages and junction bias
# ============================================================================

import math
import os
import pathlib
import re
from typing import NamedTuple

# Kit devices whose gate oxide is the 1.8 V one.
THIN_OXIDE = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
)
KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
DEVICE_LIMIT = 1.98
# The channel counts as formed only where the gate leads its nearer end by
# more than the device's highest threshold over the corners (architecture,
# section 4); elsewhere the gate-bulk pair is judged too. hvt has no
# measured figure and takes one above pfet_01v8's.
THRESHOLD = {
    "sky130_fd_pr__nfet_01v8": 0.60,
    "sky130_fd_pr__nfet_01v8_lvt": 0.50,
    "sky130_fd_pr__pfet_01v8": 1.03,
    "sky130_fd_pr__pfet_01v8_lvt": 0.52,
    "sky130_fd_pr__pfet_01v8_hvt": 1.20,
}
# An nfet whose bulk is not ground sits in an isolated pwell inside a deep
# nwell, which is tied to this net.
DEEP_NWELL = "vdd"
# Pairs of one device, in the order of its log line.
PAIRS = ("vgs", "vgd", "vds", "vgb", "vsb", "vdb")


class Device(NamedTuple):
    """One flattened kit transistor with its ngspice node names."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    cells: tuple = ()

    @property
    def nodes(self):
        """Drain, gate, source and bulk."""
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def is_pfet(self):
        return "pfet" in self.model

    @property
    def internal(self):
        """ngspice's name of the model instance inside the kit subcircuit."""
        return f"m.{self.name}.m{self.model}"


class DeviceVoltage(NamedTuple):
    """Largest |Vgs|, |Vgd|, |Vds|, |Vgb| while no channel is formed, |Vsb|
    and |Vdb| of one device over a run."""

    device: str
    vgs: float
    vgd: float
    vds: float
    vgb: float = 0.0
    vsb: float = 0.0
    vdb: float = 0.0

    @property
    def largest(self):
        return max(getattr(self, pair) for pair in PAIRS)

    @property
    def pair(self):
        """The pair that carries the largest voltage; the first wins a tie."""
        return max(PAIRS, key=lambda pair: getattr(self, pair))

    def line(self):
        """The device's row of device_voltages.txt."""
        return " ".join([self.device] + [f"{getattr(self, pair):.4f}" for pair in PAIRS])


class Well(NamedTuple):
    """Largest reverse and forward bias of one well junction over a run.

    An nwell (a pfet's bulk) faces the substrate; an isolated pwell (an
    nfet's bulk that is not ground) faces its deep nwell."""

    well: str
    outer: str
    reverse: float
    forward: float


class Junction(NamedTuple):
    """Drain-to-bulk forward bias (volts) and junction current (amperes) of one device."""

    device: str
    forward: float
    current: float


# ---------------------------------------------------------------- netlist
def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, lower case.

    Lines inside .control blocks are dropped.
    """
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError("continuation line with nothing to continue")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    lines = []
    inside_control = False
    for line in joined:
        lower = line.lower()
        if lower.startswith(".control"):
            inside_control = True
        elif lower.startswith(".endc"):
            inside_control = False
        elif not inside_control:
            lines.append(lower)
    return lines


def read_deck(path, skip=None):
    """Text of a deck with every project .include inlined.

    Includes whose path lies under skip (the kit, by default $PDK_ROOT) or
    under a libs.tech folder are left out, since they hold only models.
    Relative paths resolve against the including file's folder. Raises
    ValueError on a missing file.
    """
    path = pathlib.Path(path)
    if skip is None:
        skip = os.environ.get("PDK_ROOT", "/nonexistent-kit-root")
    if not path.is_file():
        raise ValueError(f"{path}: no such deck")
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if not match:
            parts.append(line)
            continue
        included = pathlib.Path(match.group(1))
        if not included.is_absolute():
            included = path.parent / included
        if str(included).startswith(str(skip)) or "libs.tech" in included.parts:
            continue
        parts.append(read_deck(included, skip))
    return "\n".join(parts)


def _split_instance(tokens):
    """Nodes and subcircuit name of an X line: the name is the last token
    before the first parameter."""
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    words = tokens[1:first_parameter]
    if len(words) < 2:
        raise ValueError(f"instance {tokens[0]}: no nodes or no subcircuit")
    return words[:-1], words[-1]


def parse_netlist(text):
    """Subcircuits and top-level instances of a netlist.

    Returns (subcircuits, top): subcircuits maps a name to (ports,
    instances), and each instance is (name, nodes, subcircuit). Raises
    ValueError on a .subckt without .ends or an .ends without .subckt.
    """
    subcircuits = {}
    top = []
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {tokens[1]} opens inside {current[0]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("x"):
            nodes, subcircuit = _split_instance(tokens)
            instance = (keyword, nodes, subcircuit)
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(text):
    """Every thin-oxide kit transistor of a netlist, with flat node names.

    Node names follow ngspice: a subcircuit's own node n inside instance
    x1 of instance xtop is xtop.x1.n, and ports take the parent's node.
    Each device carries the subcircuits that enclose it, outermost first.
    Capacitors, resistors and other kit devices are left out. Raises
    ValueError on an instance of a subcircuit that is neither defined nor
    a kit device, on a transistor without four nodes, or when no
    transistor is found.
    """
    subcircuits, top = parse_netlist(text)
    devices = []

    def visit(instances, prefix, mapping, cells):
        for name, nodes, subcircuit in instances:
            path = prefix + name
            flat = [mapping(node) for node in nodes]
            if subcircuit in THIN_OXIDE:
                if len(flat) != 4:
                    raise ValueError(f"{path}: a transistor needs four nodes, got {len(flat)}")
                devices.append(Device(path, subcircuit, *flat, cells))
            elif subcircuit in subcircuits:
                ports, body = subcircuits[subcircuit]
                if len(ports) != len(flat):
                    raise ValueError(f"{path}: {len(flat)} nodes for the {len(ports)} ports of {subcircuit}")
                binding = dict(zip(ports, flat))
                inner = path + "."
                visit(body, inner,
                      lambda node, binding=binding, inner=inner:
                      binding[node] if node in binding else
                      ("0" if node in GROUND else inner + node),
                      cells + (subcircuit,))
            elif not subcircuit.startswith(KIT_PREFIX):
                raise ValueError(f"{path}: subcircuit {subcircuit} is not defined")

    visit(top, "", lambda node: "0" if node in GROUND else node, ())
    if not devices:
        raise ValueError("no thin-oxide transistor in the netlist")
    return devices


# ---------------------------------------------------------------- ngspice lines
def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def wells(devices):
    """The distinct well junctions of the devices, as Well records with no
    figures: every pfet's nwell against the substrate, and every isolated
    pwell (an nfet's bulk other than ground) against the deep nwell."""
    found = {}
    for device in devices:
        if device.is_pfet:
            found.setdefault(device.bulk, Well(device.bulk, "0", 0.0, 0.0))
        elif device.bulk != "0":
            found.setdefault(device.bulk, Well(device.bulk, DEEP_NWELL, 0.0, 0.0))
    return sorted(found.values())


def saved_nodes(devices):
    """The distinct non-ground nodes that the devices' terminals touch."""
    nodes = {node for device in devices for node in device.nodes if node != "0"}
    nodes |= {well.outer for well in wells(devices) if well.outer != "0"}
    return sorted(nodes)


def save_lines(devices, junctions=(), per_line=20):
    """ngspice save commands for every terminal node, and the drain
    junction current of each device named in junctions."""
    items = [f"v({node})" for node in saved_nodes(devices)]
    by_name = {device.name: device for device in devices}
    items += [f"@{by_name[name].internal}[ibd]" for name in junctions]
    return [f"save {' '.join(items[i:i + per_line])}" for i in range(0, len(items), per_line)]


def _channel_formed(device):
    """ngspice expression, 1 where the device's channel is formed."""
    drain, gate, source = (_voltage(node) for node in device.nodes[:3])
    if device.is_pfet:
        ends = (f"({source} - {gate})", f"({drain} - {gate})")
    else:
        ends = (f"({gate} - {source})", f"({gate} - {drain})")
    return " or ".join(f"({end} gt {THRESHOLD[device.model]})" for end in ends)


def measure_lines(devices, junctions=()):
    """ngspice control lines that echo, after a transient, each device's
    largest |Vgs|, |Vgd|, |Vds|, |Vgb| where no channel is formed, |Vsb|
    and |Vdb|; each well junction's largest reverse and forward bias; and
    for each named pfet its largest drain-to-bulk forward bias and
    junction current."""
    lines = []
    for device in devices:
        drain, gate, source, bulk = (_voltage(node) for node in device.nodes)
        lines += [
            f"let device_gs = vecmax(abs({gate} - {source}))",
            f"let device_gd = vecmax(abs({gate} - {drain}))",
            f"let device_ds = vecmax(abs({drain} - {source}))",
            f"let device_formed = {_channel_formed(device)}",
            f"let device_gb = vecmax(abs({gate} - {bulk}) * (1 - device_formed))",
            f"let device_sb = vecmax(abs({source} - {bulk}))",
            f"let device_db = vecmax(abs({drain} - {bulk}))",
            f'echo "device_voltage {device.name} $&device_gs $&device_gd $&device_ds'
            ' $&device_gb $&device_sb $&device_db"',
        ]
    for well in wells(devices):
        inner, outer = _voltage(well.well), _voltage(well.outer)
        lines += [
            f"let well_reverse = vecmax({outer} - {inner})" if well.outer != "0" else
            f"let well_reverse = vecmax({inner} - 0)",
            f"let well_forward = vecmax({inner} - {outer})" if well.outer != "0" else
            f"let well_forward = vecmax(0 - {inner})",
            f'echo "well {well.well} {well.outer} $&well_reverse $&well_forward"',
        ]
    by_name = {device.name: device for device in devices}
    for name in junctions:
        device = by_name[name]
        lines += [
            f"let junction_forward = vecmax({_voltage(device.drain)} - {_voltage(device.bulk)})",
            f"let junction_current = vecmax(@{device.internal}[ibd])",
            f'echo "junction {device.name} $&junction_forward $&junction_current"',
        ]
    return lines


# ---------------------------------------------------------------- results
def _number(token, line):
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"not a number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"NaN or infinity in {line.strip()!r}")
    return value


def _tagged_lines(log, tag, count, what):
    """Tokens and text of every log line that starts with tag; a line of
    another token count raises ValueError."""
    for line in log.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != tag:
            continue
        if len(tokens) != count:
            raise ValueError(f"garbled {what} line {line.strip()!r}")
        yield tokens, line


def read_device_voltages(log, devices):
    """DeviceVoltage of every device from the echoed lines of a run log.

    Raises ValueError when a device has no line, a line is garbled or
    names an unknown device.
    """
    names = {device.name for device in devices}
    found = {}
    for tokens, line in _tagged_lines(log, "device_voltage", 2 + len(PAIRS), "device"):
        if tokens[1] not in names:
            raise ValueError(f"unknown device {tokens[1]}")
        found[tokens[1]] = DeviceVoltage(tokens[1], *(_number(token, line) for token in tokens[2:]))
    missing = sorted(names - set(found))
    if missing:
        raise ValueError(f"{len(missing)} devices have no voltages, first {missing[0]}")
    return [found[device.name] for device in devices]


def read_wells(log, devices):
    """Well record with figures for every well junction of the devices.

    Raises ValueError when a well has no line or a line is garbled."""
    expected = {well.well: well for well in wells(devices)}
    found = {}
    for tokens, line in _tagged_lines(log, "well", 5, "well"):
        if tokens[1] not in expected:
            raise ValueError(f"unknown well {tokens[1]}")
        found[tokens[1]] = Well(tokens[1], tokens[2], _number(tokens[3], line), _number(tokens[4], line))
    missing = sorted(set(expected) - set(found))
    if missing:
        raise ValueError(f"{len(missing)} wells have no figures, first {missing[0]}")
    return [found[name] for name in sorted(expected)]


def read_junctions(log, names):
    """Junction of every named device from the echoed lines of a run log."""
    found = {}
    for tokens, line in _tagged_lines(log, "junction", 4, "junction"):
        found[tokens[1]] = Junction(tokens[1], _number(tokens[2], line), _number(tokens[3], line))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{len(missing)} junctions have no figures, first {missing[0]}")
    return [found[name] for name in names]


def worst_device(voltages):
    """The DeviceVoltage with the largest of its three voltages; the first wins a tie."""
    if not voltages:
        raise ValueError("no device voltages")
    return max(voltages, key=lambda voltage: voltage.largest)


def inside(devices, subcircuit):
    """Names of the devices that lie inside an instance of subcircuit."""
    return [device.name for device in devices if subcircuit in device.cells]


def reset_pfets(devices, gate_net="ph1eb", outside=("xclock",)):
    """Names of the pfets whose gate is a net named gate_net at any level,
    except those inside an instance named in outside (the clock generator's
    own drivers of that net)."""
    return [device.name for device in devices
            if device.is_pfet and device.gate.split(".")[-1] == gate_net
            and not set(device.name.split(".")[:-1]) & set(outside)]
