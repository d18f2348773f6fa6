# ===========================================================================
# netlists.py  Schematic netlists against the cell contract and sizes
# ===========================================================================

import re
import shlex
from collections import namedtuple
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
PARAMS   = ROOT / "design" / "slice_params.spice"
NETLISTS = ROOT / "build" / "spice"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

# Unit width of each family, the MiM unit's length, the refresh gate's and
# the bootstrapped switch's length
UNIT_W    = {NFET: 1.0, PFET: 2.0, MIM: 5.0}
MIM_L     = 5.0
SWITCH_L  = 0.15
BOOT_L    = 0.15
TOLERANCE = 1e-9


class NetlistError(Exception):
    pass


Subcircuit = namedtuple("Subcircuit", "ports elements")
Element    = namedtuple("Element", "name nodes model params")
Device     = namedtuple("Device", "path model nodes params")

# One expected device. group is the instance of a cell that holds it ("" for
# the cell itself), l and m are a parameter name of slice_params or a value.
Expected = namedtuple("Expected", "group name model nodes l m")

# One series stack of unit devices between two nets with one gate
Stack = namedtuple("Stack", "model gate body start end l count")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)$", re.I)


def read_params(path=PARAMS):
    """Values of a slice_params file by lower-case name, as written."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    params = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = PARAM.match(stripped)
        if not match:
            raise NetlistError(f"{path}: unparsed line '{stripped}'")
        params[match[1].lower()] = match[2]
    if not params:
        raise NetlistError(f"{path} holds no parameter")
    return params


def logical_lines(text):
    """Netlist lines with their continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: '{stripped}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element(line):
    """One subcircuit instance: nodes, then its model, then name=value pairs."""
    try:
        fields = shlex.split(line)
    except ValueError as error:
        raise NetlistError(f"unparsed line '{line}' ({error})") from None
    positional, params = [], {}
    for field in fields:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"node after a parameter in '{line}'")
        else:
            positional.append(field)
    if len(positional) < 3:
        raise NetlistError(f"instance with no nodes or model: '{line}'")
    return Element(positional[0].upper(), [node.upper() for node in positional[1:-1]],
                   positional[-1].lower(), params)


def read_netlist(path):
    """Subcircuits of a netlist by lower-case name.

    Only .subckt, .ends and subcircuit instances are allowed, so a model
    include, an ideal element or any other line fails.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    subcircuits, current = {}, None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            fields = line.split()
            if current is not None or len(fields) < 2:
                raise NetlistError(f"{path}: misplaced '{line}'")
            name = fields[1].lower()
            ports = [field.upper() for field in fields[2:] if "=" not in field]
            current = subcircuits.setdefault(name, Subcircuit(ports, []))
            if current.elements:
                raise NetlistError(f"{path}: {name} is defined twice")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            try:
                current.elements.append(element(line))
            except NetlistError as error:
                raise NetlistError(f"{path}: {error}") from None
        else:
            raise NetlistError(f"{path}: unexpected line '{line}'")
    if current is not None:
        raise NetlistError(f"{path}: the last subcircuit has no .ends")
    return subcircuits


def flatten(subcircuits, name, nets=None, path=""):
    """Kit devices of a subcircuit with its instances expanded.

    Inner nets take the instance path, so G inside XSWITCH is XSWITCH.G.
    """
    subcircuit = subcircuits[name]
    if nets is None:
        nets = subcircuit.ports
    mapping = dict(zip(subcircuit.ports, nets))
    devices = []
    for item in subcircuit.elements:
        nodes = [mapping.get(node, path + node) for node in item.nodes]
        if item.model in subcircuits:
            inner = subcircuits[item.model]
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{path + item.name} has {len(nodes)} nodes, "
                                   f"{item.model} has {len(inner.ports)} ports")
            if "m" in item.params and number(item.params["m"], path + item.name) != 1:
                raise NetlistError(f"{path + item.name}: m on an instance of {item.model}")
            devices += flatten(subcircuits, item.model, nodes, path + item.name + ".")
        elif item.model in UNIT_W:
            devices.append(Device(path + item.name, item.model, nodes, item.params))
        else:
            raise NetlistError(f"{path + item.name}: unknown model or subcircuit {item.model}")
    return devices


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a literal number") from None


# ---------------------------------------------------------------------------
# Contract
# ---------------------------------------------------------------------------

def mos(group, name, model, nodes, l, m):
    return Expected(group, name, model, tuple(nodes.split()), l, m)


def mim(group, name, nodes, m):
    return Expected(group, name, MIM, tuple(nodes.split()), MIM_L, m)


def amplifier(prefix):
    """Telescopic inverter, level shift and refresh gates of cell_* or hold_*."""
    return [
        mos("", "XMPIN",  PFET, "PD GP VDD VDD",    f"{prefix}_pin_l",  f"{prefix}_pin_m"),
        mos("", "XMPCAS", PFET, "OUT VBPC PD VDD",  f"{prefix}_pcas_l", f"{prefix}_pcas_m"),
        mos("", "XMNCAS", NFET, "OUT VBNC ND VSS",  f"{prefix}_ncas_l", f"{prefix}_ncas_m"),
        mos("", "XMNIN",  NFET, "ND GN VSS VSS",    f"{prefix}_nin_l",  f"{prefix}_nin_m"),
        mim("", "XCLN", "VG GN", f"{prefix}_cls_m"),
        mim("", "XCLP", "VG GP", f"{prefix}_cls_m"),
        mos("", "XMRNN",  NFET, "GN REFRESH VBN VSS",  SWITCH_L, "refresh_m"),
        mos("", "XMRNP",  PFET, "GN REFRESHB VBN VDD", SWITCH_L, "refresh_m"),
        mos("", "XMRPN",  NFET, "GP REFRESH OUT VSS",  SWITCH_L, "refresh_m"),
        mos("", "XMRPP",  PFET, "GP REFRESHB OUT VDD", SWITCH_L, "refresh_m"),
    ]


def boot_switch(widths, group="", ports=None):
    """Bootstrapped switch. ports maps its IN OUT ON ONB VDD VSS to nets."""
    ports = ports or {}
    inner = f"{group}." if group else ""

    def nets(text):
        return " ".join(ports.get(net, net if net in ("VDD", "VSS") else inner + net)
                        for net in text.split())

    return [
        mos(group, "XMSW",  NFET, nets("IN G OUT CB"),   BOOT_L, widths),
        mos(group, "XMB3",  NFET, nets("CB G IN CB"),    BOOT_L, "boot_aux_m"),
        mim(group, "XCBOOT",      nets("CT CB"),         "boot_cap_m"),
        mos(group, "XMB2",  NFET, nets("CB ONB VSS VSS"), BOOT_L, "boot_discharge_m"),
        mos(group, "XMP1",  PFET, nets("CT G VDD CT"),   BOOT_L, "boot_aux_m"),
        mos(group, "XMP4",  PFET, nets("G X CT CT"),     BOOT_L, "boot_aux_m"),
        mos(group, "XMN5",  NFET, nets("X G CB CB"),     BOOT_L, "boot_aux_m"),
        mos(group, "XMN6",  NFET, nets("X ON CB CB"),    BOOT_L, "boot_aux_m"),
        mos(group, "XMP7",  PFET, nets("X ON VDD VDD"),  BOOT_L, "boot_aux_m"),
        mos(group, "XMN8C", NFET, nets("G VDD Y CB"),    BOOT_L, "boot_discharge_m"),
        mos(group, "XMN8",  NFET, nets("Y ONB VSS VSS"), BOOT_L, "boot_discharge_m"),
    ]


# The read cell serves both the read and the flip switches
CELLS = {
    "tok_amp_cell": {
        "ports":   "VG OUT VBN VBNC VBPC REFRESH REFRESHB VDD VSS",
        "devices": amplifier("cell"),
    },
    "tok_amp_hold": {
        "ports":   "VG OUT SOUT DRIVE DRIVEB VBN VBNC VBPC REFRESH REFRESHB VDD VSS",
        "devices": amplifier("hold") + boot_switch(
            ["boot_out_m"], "XSWITCH", {"IN": "OUT", "OUT": "SOUT", "ON": "DRIVE", "ONB": "DRIVEB"}),
        "groups":  ["XSWITCH"],
    },
    "tok_boot_read": {
        "ports":   "IN OUT ON ONB VDD VSS",
        "devices": boot_switch(["boot_read_m", "boot_flip_m"]),
    },
    "tok_boot_output": {
        "ports":   "IN OUT ON ONB VDD VSS",
        "devices": boot_switch(["boot_out_m"]),
    },
    "tok_boot_reset": {
        "ports":   "IN OUT ON ONB VDD VSS",
        "devices": boot_switch(["boot_reset_m"]),
    },
    "tok_gm": {
        "ports":   "OUT GN GP VDD VSS",
        "stacks":  [Stack(NFET, "GN", "VSS", "OUT", "VSS", "gm_l", "gm_nstack_m"),
                    Stack(PFET, "GP", "VDD", "VDD", "OUT", "gm_l", "gm_pstack_m")],
    },
}


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def value(params, key):
    """A parameter of slice_params by name, or a literal value."""
    if not isinstance(key, str):
        return float(key)
    if key not in params:
        raise NetlistError(f"slice_params holds no {key}")
    return number(params[key], key)


def units(params, keys, where):
    """One unit count that every named parameter gives."""
    keys = keys if isinstance(keys, list) else [keys]
    counts = {key: value(params, key) for key in keys}
    if len(set(counts.values())) != 1:
        raise NetlistError(f"{where}: one device cannot give {counts}")
    count = counts[keys[0]]
    if count != int(count) or count < 1:
        raise NetlistError(f"{where}: {keys[0]} = {count} is not a unit count")
    return int(count), " = ".join(keys)


def size_verdicts(cell, device, model, l, m, m_name):
    """Model, unit width, length, fingers and multiplier of one device."""
    name = f"{cell}: {device.path}"
    if device.model != model:
        return [f"{name} is {device.model}, expected {model}"]
    verdicts = []
    sizes = {"w": UNIT_W[model], "l": l}
    for key, expected in sizes.items():
        if key not in device.params:
            verdicts.append(f"{name} has no {key.upper()}")
        elif abs(number(device.params[key], name) - expected) > TOLERANCE:
            verdicts.append(f"{name} has {key.upper()}={device.params[key]}, expected {expected:g}")
    if number(device.params.get("nf", "1"), name) != 1:
        verdicts.append(f"{name} has nf={device.params['nf']}, expected one finger a unit")
    found = number(device.params.get("m", "1"), name)
    if found != m:
        verdicts.append(f"{name} has m={device.params.get('m', '1')}, expected {m} ({m_name})")
    # xschem writes mult beside m, and the models scale mismatch by it
    if "mult" in device.params and number(device.params["mult"], name) != found:
        verdicts.append(f"{name} has mult={device.params['mult']} and m={device.params.get('m', '1')}")
    return verdicts


def group_of(device, groups):
    """The instance of a cell that holds a device, and the device's own name."""
    parts = device.path.split(".")
    group = parts[0] if len(parts) > 1 and parts[0] in groups else ""
    return group, parts[-1]


def bind(binding, expected, found):
    """Whether an expected net is the found one, binding inner nets on first use."""
    if expected in binding:
        return binding[expected] == found
    if found in binding.values():
        return False
    binding[expected] = found
    return True


def device_verdicts(cell, devices, expected, params, ports, groups):
    """Every expected device once, with its sizes and nets, and no other."""
    verdicts, found, binding = [], {}, {port: port for port in ports}
    for device in devices:
        key = group_of(device, groups)
        if key in found:
            raise NetlistError(f"{cell}: {device.path} and {found[key].path} have one name")
        found[key] = device
    for item in expected:
        device = found.pop((item.group, item.name), None)
        where = f"{cell}: {item.group + '.' if item.group else ''}{item.name}"
        if device is None:
            verdicts.append(f"{where} is missing")
            continue
        l = MIM_L if item.model == MIM else value(params, item.l)
        m, m_name = units(params, item.m, where)
        verdicts += size_verdicts(cell, device, item.model, l, m, m_name)
        if len(device.nodes) != len(item.nodes) or not all(
                bind(binding, net, node) for net, node in zip(item.nodes, device.nodes)):
            verdicts.append(f"{cell}: {device.path} is on {' '.join(device.nodes)}, "
                            f"expected {' '.join(item.nodes)}")
    verdicts += [f"{cell}: {device.path} is not in the contract" for device in found.values()]
    return verdicts


def chain(devices, start, end):
    """Devices of a series chain from start to end in order, or None."""
    remaining, order, node = list(devices), [], start
    while remaining:
        step = [device for device in remaining if node in (device.nodes[0], device.nodes[2])]
        if len(step) != 1:
            return None
        device = step[0]
        remaining.remove(device)
        order.append(device)
        node = device.nodes[2] if device.nodes[0] == node else device.nodes[0]
        if node == end:
            break
    return order if node == end and not remaining else None


def stack_verdicts(cell, devices, stacks, params):
    """Each stack a single chain of its count of unit devices, and no other device."""
    verdicts, used = [], set()
    for stack in stacks:
        members = [device for device in devices
                   if device.model == stack.model and len(device.nodes) == 4
                   and device.nodes[1] == stack.gate]
        used.update(device.path for device in members)
        where = f"{cell}: stack on {stack.gate}"
        count, count_name = units(params, stack.count, where)
        l = value(params, stack.l)
        if len(members) != count:
            verdicts.append(f"{where} has {len(members)} units, expected {count} ({count_name})")
        if chain(members, stack.start, stack.end) is None:
            verdicts.append(f"{where} is not one series chain from {stack.start} to {stack.end}")
        for device in members:
            verdicts += size_verdicts(cell, device, stack.model, l, 1, "a unit")
            if device.nodes[3] != stack.body:
                verdicts.append(f"{cell}: {device.path} has body {device.nodes[3]}, "
                                f"expected {stack.body}")
    verdicts += [f"{cell}: {device.path} is not in the contract"
                 for device in devices if device.path not in used]
    return verdicts


def check(cell, path=None, params=None):
    """Verdicts of one cell's netlist against the contract, empty when it holds.

    A missing or unreadable netlist or parameter file raises NetlistError.
    """
    if cell not in CELLS:
        raise NetlistError(f"no contract for {cell}")
    contract = CELLS[cell]
    path = Path(path) if path else NETLISTS / f"{cell}.spice"
    params = read_params() if params is None else params
    subcircuits = read_netlist(path)
    if cell not in subcircuits:
        raise NetlistError(f"{path} holds no .subckt {cell}")
    ports = subcircuits[cell].ports
    verdicts = []
    if ports != contract["ports"].split():
        verdicts.append(f"{cell}: ports {' '.join(ports)}, expected {contract['ports']}")
    devices = flatten(subcircuits, cell)
    if "stacks" in contract:
        verdicts += stack_verdicts(cell, devices, contract["stacks"], params)
    else:
        verdicts += device_verdicts(cell, devices, contract["devices"], params, ports,
                                    contract.get("groups", []))
    return verdicts
