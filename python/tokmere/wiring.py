# ===========================================================================
# wiring.py  Wiring capacitance of named nodes in extracted cells
# ===========================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from tokmere.netlists import NetlistError, logical_lines

ROOT      = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"


class WiringError(Exception):
    pass


# ---------------------------------------------------------------------------
# Named nodes
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Node:
    """A node whose wiring the sizing reads, and the nets that move with it.

    The wiring of a node is its capacitance to every net outside its own
    group, because a capacitor to a net that moves with it carries no
    charge while the node settles.
    """
    key: str
    cell: str
    net: str
    group: tuple


# Nets as signoff extract names them: ports in capitals, inner nets in
# lower case, and x1/n of a subcell as x1_n
NODES = [
    Node("cell_vg",   "tok_amp_cell",   "VG",        ("gn", "gp", "OUT")),
    Node("cell_out",  "tok_amp_cell",   "OUT",       ("VG", "gn", "gp")),
    Node("cell_gn",   "tok_amp_cell",   "gn",        ("VG", "gp", "OUT")),
    Node("cell_gp",   "tok_amp_cell",   "gp",        ("VG", "gn", "OUT")),
    Node("hold_vg",   "tok_amp_hold",   "VG",        ("gn", "gp", "OUT")),
    Node("hold_out",  "tok_amp_hold",   "OUT",       ("VG", "gn", "gp")),
    Node("hold_gn",   "tok_amp_hold",   "gn",        ("VG", "gp", "OUT")),
    Node("hold_gp",   "tok_amp_hold",   "gp",        ("VG", "gn", "OUT")),
    Node("boot_gate", "tok_boot_reset", "g",         ("xdrive_ct",)),
    Node("boot_top",  "tok_boot_reset", "xdrive_ct", ("g", "cb", "xdrive_x")),
    Node("boot_body", "tok_boot_reset", "cb",        ("IN", "OUT", "g", "xdrive_ct", "xdrive_x")),
]

# Wiring between the virtual ground and each gate lies in parallel with the
# level-shift capacitor, which the sizing counts as part of it. Wiring from
# the output to a gate feeds the output back around the feedback capacitor,
# and so does wiring from a gate to its input device's drain, which follows
# the output through the cascode; the sizing counts both as a gain error.
COUPLINGS = [
    ("cell_vg_gn",  "tok_amp_cell", "VG",  "gn"),
    ("cell_vg_gp",  "tok_amp_cell", "VG",  "gp"),
    ("cell_out_gn", "tok_amp_cell", "OUT", "gn"),
    ("cell_out_gp", "tok_amp_cell", "OUT", "gp"),
    ("cell_gn_nd",  "tok_amp_cell", "gn",  "nd"),
    ("cell_gp_pd",  "tok_amp_cell", "gp",  "pd"),
    ("hold_vg_gn",  "tok_amp_hold", "VG",  "gn"),
    ("hold_vg_gp",  "tok_amp_hold", "VG",  "gp"),
    ("hold_out_gn", "tok_amp_hold", "OUT", "gn"),
    ("hold_out_gp", "tok_amp_hold", "OUT", "gp"),
    ("hold_gn_nd",  "tok_amp_hold", "gn",  "nd"),
    ("hold_gp_pd",  "tok_amp_hold", "gp",  "pd"),
]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def capacitors(path):
    """Wiring capacitors of an extracted netlist as (net, net, farad).

    Device instances and the subcircuit lines are passed over. A capacitor
    line that is not 'Cname net net value' with a finite positive value in
    farad fails.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise WiringError(f"{path} is missing") from None
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise WiringError(f"{path}: {error}") from None
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WiringError(f"{path} holds no subcircuit")

    found = []
    for line in lines:
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}: unparsed capacitor '{line}'")
        try:
            value = float(fields[3])
        except ValueError:
            raise WiringError(f"{path}: capacitor '{line}' has no value in farad") from None
        if not math.isfinite(value) or value <= 0:
            raise WiringError(f"{path}: capacitor '{line}' is not positive")
        found.append((fields[1], fields[2], value))
    return found


def nets_of(path):
    """Every net that a device or capacitor of the netlist touches."""
    nets = set()
    for line in logical_lines(Path(path).read_text()):
        fields = line.split()
        if line[0] in "xX":
            nets.update(field for field in fields[1:] if "=" not in field)
        elif line[0] in "cC":
            nets.update(fields[1:3])
    return nets


def wiring(cell, folder=EXTRACTED):
    """Wiring of the named nodes and couplings of one cell, in farad by key."""
    path = Path(folder) / f"{cell}.spice"
    found = capacitors(path)
    nets = nets_of(path)
    result = {}
    for node in (item for item in NODES if item.cell == cell):
        if node.net not in nets:
            raise WiringError(f"{path} has no net {node.net}")
        outside = [value for a, b, value in found
                   if (a == node.net and b not in node.group and b != node.net)
                   or (b == node.net and a not in node.group and a != node.net)]
        result[node.key] = sum(outside)
    for key, coupled, first, second in COUPLINGS:
        if coupled != cell:
            continue
        for net in (first, second):
            if net not in nets:
                raise WiringError(f"{path} has no net {net}")
        result[key] = sum(value for a, b, value in found if {a, b} == {first, second})
    if not result:
        raise WiringError(f"no named node lies in {cell}")
    return result


def drawn_units(cell, folder=EXTRACTED):
    """Level-shift units and input units of an extracted amplifier, counted
    as drawn: MiM units from VG to GN, and the nfet and pfet units whose gate
    is GN or GP."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise WiringError(f"{path} is missing")
    counts = {"cls": 0, "nin": 0, "pin": 0}
    for line in logical_lines(path.read_text()):
        fields = [field for field in line.split() if "=" not in field]
        if line[0] not in "xX" or len(fields) < 4:
            continue
        model = fields[-1].lower()
        if model.endswith("cap_mim_m3_1") and fields[1:3] == ["VG", "gn"]:
            counts["cls"] += 1
        elif model.endswith("nfet_01v8") and len(fields) == 6 and fields[2] == "gn":
            counts["nin"] += 1
        elif model.endswith("pfet_01v8") and len(fields) == 6 and fields[2] == "gp":
            counts["pin"] += 1
    missing = [name for name, count in counts.items() if count == 0]
    if missing:
        raise WiringError(f"{path}: no {' or '.join(missing)} unit found")
    return counts


def extracted(folder=EXTRACTED):
    """Wiring of every named node by key, and the netlist of each cell.

    Every cell that holds a named node has a layout, so each netlist must
    be there; make sizing extracts them with signoff extract.
    """
    values, sources = {}, {}
    for cell in sorted({node.cell for node in NODES}):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise WiringError(f"{path} is missing; signoff extract writes it (make sizing)")
        for key, value in wiring(cell, folder).items():
            values[key] = value
            sources[key] = path
    return values, sources
