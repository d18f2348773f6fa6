# ===========================================================================
# stress.py  Terminal-pair stress of every MOS device in a transient
# ===========================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Ratings of the Tokmere architecture, Sections 8 and 9
LOW_VOLTAGE   = 1.95
THICK_GATE    = 5.5
THICK_CHANNEL = 10.5
SHOWN         = 10

# At the fast corners vdd is the 1.95 V rating itself, and a pair that a
# switch holds at vdd sits within microvolts of the limit for whole periods.
# Time therefore counts only above a limit plus this resolution.
RESOLUTION    = 1e-3

MODELS = {
    "sky130_fd_pr__nfet_01v8":      "1.8 V",
    "sky130_fd_pr__pfet_01v8":      "1.8 V",
    "sky130_fd_pr__nfet_g5v0d10v5": "5 V",
    "sky130_fd_pr__pfet_g5v0d10v5": "5 V",
}
KIT    = "sky130_fd_pr__"
GROUND = {"0", "gnd"}

# Terminal pairs in the order printed, as indices into d g s b
PAIRS = {"d-g": (0, 1), "g-s": (1, 2), "d-s": (0, 2), "g-b": (1, 3), "d-b": (0, 3), "s-b": (2, 3)}
LIMITS = {
    "1.8 V": {pair: LOW_VOLTAGE for pair in PAIRS},
    "5 V":   {"d-g": THICK_GATE, "g-s": THICK_GATE, "g-b": THICK_GATE,
              "d-s": THICK_CHANNEL, "d-b": THICK_CHANNEL, "s-b": THICK_CHANNEL},
}


class StressError(Exception):
    pass


@dataclass
class Device:
    name:   str
    model:  str
    rating: str
    nets:   tuple


# ---------------------------------------------------------------------------
# Raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a real ngspice raw file, binary or ascii, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    data = path.read_bytes()

    # Header
    header, names, position = {}, [], 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise StressError(f"{path}: header line '{line[:40]}' is not 'key: value'")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = number(header, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"{path}: the variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise StressError(f"{path}: variable line {index} is garbled")
                names.append(fields[1].lower())
            continue
        header[key] = value.strip()

    count = number(header, "no. variables", path)
    points = number(header, "no. points", path)
    if "complex" in header.get("flags", "").lower():
        raise StressError(f"{path} holds complex data, not a transient")
    if len(names) != count or count < 2:
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared")
    if names[0] != "time":
        raise StressError(f"{path}: the first variable is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise StressError(f"{path} lists a variable twice")

    # Data
    if key == "binary":
        size = 8 * count * points
        if len(data) - position != size:
            raise StressError(f"{path} holds {len(data) - position} bytes of data, "
                              f"{size} declared")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        tokens = data[position:].decode("latin-1").split()
        if len(tokens) != (count + 1) * points:
            raise StressError(f"{path} holds {len(tokens)} values, "
                              f"{(count + 1) * points} declared")
        rows = np.array(tokens, dtype=object).reshape(points, count + 1)
        if any(row[0] != str(index) for index, row in enumerate(rows)):
            raise StressError(f"{path}: a point index is out of order")
        try:
            table = rows[:, 1:].astype(float)
        except ValueError:
            raise StressError(f"{path} holds a value that is not a number") from None

    if points < 2:
        raise StressError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise StressError(f"{path} has a time that runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def number(header, key, path):
    try:
        return int(header[key])
    except KeyError:
        raise StressError(f"{path}: the header has no '{key}'") from None
    except ValueError:
        raise StressError(f"{path}: '{key}' is not a whole number") from None


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(path):
    """Lines of a netlist with continuations joined and comments and control blocks left out.

    The first line of a file that ends in .end is its title, as in ngspice.
    """
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path} is missing")
    raw = path.read_text(errors="replace").splitlines()
    if any(line.strip().lower() == ".end" for line in raw):
        raw = raw[1:]
    lines, control = [], False
    for line in raw:
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        keyword = line.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise StressError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Fields of a line, with 'name = value' and braced expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line)
    return line.lower().split()


def read_netlist(paths):
    """Subcircuits, top-level instances and global nets of one or more netlist files."""
    subcircuits, top, globals_ = {}, [], set(GROUND)
    for path in paths:
        current = None
        for line in logical_lines(path):
            fields = tokens(line)
            keyword = fields[0]
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"{path}: .subckt {fields[1:2]} inside {current[0]}")
                if len(fields) < 2:
                    raise StressError(f"{path}: .subckt without a name")
                ports = []
                for field in fields[2:]:
                    if "=" in field or field == "params:":
                        break
                    ports.append(field)
                current = (fields[1], ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(f"{path}: .ends without .subckt")
                # ngspice keeps the first of two definitions, and so does this
                subcircuits.setdefault(current[0], {"ports": current[1], "lines": current[2]})
                current = None
            elif keyword == ".global":
                globals_.update(fields[1:])
            elif keyword.startswith("m"):
                raise StressError(f"{path}: {fields[0]} is a bare MOS device; only kit "
                                  f"subcircuits (X lines) are rated")
            elif keyword.startswith("x"):
                (top if current is None else current[2]).append((fields, path))
        if current is not None:
            raise StressError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits, top, globals_


def instance(fields, path):
    """Name, nets and subcircuit of an X line."""
    positional = [field for field in fields if "=" not in field and field != "params:"]
    if len(positional) < 2:
        raise StressError(f"{path}: '{' '.join(fields)}' names no subcircuit")
    return positional[0], positional[1:-1], positional[-1]


def devices(paths):
    """Every rated MOS device that the top level instantiates, with its nets as the raw file names them."""
    subcircuits, top, globals_ = read_netlist(paths)
    found = []

    def walk(lines, prefix, nets, depth):
        if depth > 32:
            raise StressError(f"subcircuits nest deeper than 32 levels at {prefix}")
        for fields, path in lines:
            name, nodes, model = instance(fields, path)
            full = prefix + name
            mapped = tuple(net if net in globals_ else nets.get(net, prefix + net) for net in nodes)
            if model in MODELS:
                if len(nodes) != 4:
                    raise StressError(f"{path}: {full} has {len(nodes)} terminals, wanted d g s b")
                found.append(Device(full, model, MODELS[model], mapped))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nodes):
                    raise StressError(f"{path}: {full} has {len(nodes)} nets, {model} "
                                      f"{len(ports)} ports")
                walk(subcircuits[model]["lines"], full + ".", dict(zip(ports, mapped)), depth + 1)
            elif model.startswith(KIT) and "fet" in model:
                raise StressError(f"{path}: {full} is a {model}, which has no rating here")
            elif not model.startswith(KIT):
                raise StressError(f"{path}: subcircuit {model} of {full} is not defined")

    walk(top, "", {}, 0)
    if not found:
        raise StressError("the netlists instantiate no rated MOS device")
    return found


# ---------------------------------------------------------------------------
# Stress
# ---------------------------------------------------------------------------

def longest_above(time_s, magnitude, level):
    """Longest continuous time, in s, that a magnitude spends above a level.

    Crossings are interpolated linearly between time points. A stretch that
    starts or ends the waveform is counted from or to its end point.
    """
    above = magnitude > level
    if not above.any():
        return 0.0
    edges = np.diff(above.astype(np.int8))
    starts = np.flatnonzero(edges == 1) + 1
    ends = np.flatnonzero(edges == -1)
    if above[0]:
        starts = np.r_[0, starts]
    if above[-1]:
        ends = np.r_[ends, len(above) - 1]

    def crossing(index):
        t0, t1 = time_s[index], time_s[index + 1]
        m0, m1 = magnitude[index], magnitude[index + 1]
        return t0 + (t1 - t0) * (level - m0) / (m1 - m0)

    # Both branches are evaluated, and the unused one may divide by zero
    with np.errstate(divide="ignore", invalid="ignore"):
        begin = np.where(starts > 0, crossing(np.maximum(starts - 1, 0)), time_s[starts])
        finish = np.where(ends < len(above) - 1, crossing(np.minimum(ends, len(above) - 2)),
                          time_s[ends])
    return float(np.max(finish - begin))


def voltage(raw, net, device):
    if net in GROUND:
        return np.zeros_like(raw["time"])
    key = f"v({net})"
    if key not in raw:
        raise StressError(f"the raw file has no {key}, a terminal of {device}")
    return raw[key]


def stress(raw, found, resolution=RESOLUTION):
    """Peak and longest time above its limit of every terminal pair of every device."""
    time_s = raw["time"]
    results = []
    for device in found:
        waves = [voltage(raw, net, device.name) for net in device.nets]
        pairs = {}
        for pair, (first, second) in PAIRS.items():
            magnitude = np.abs(waves[first] - waves[second])
            limit = LIMITS[device.rating][pair]
            pairs[pair] = {"peak_v": float(magnitude.max()), "limit_v": limit,
                           "above_ns": 1e9 * longest_above(time_s, magnitude, limit + resolution)}
        results.append({"device": device, "pairs": pairs})
    return results


def worst_pair(result):
    """The pair of a device with the longest time above its limit, then the highest peak."""
    return max(result["pairs"].items(),
               key=lambda item: (item[1]["above_ns"], item[1]["peak_v"] / item[1]["limit_v"]))


def figures(results, resolution=RESOLUTION):
    """Figures for signoff, by rating: time above, peak and overstressed devices."""
    found = {}
    low = [result for result in results if result["device"].rating == "1.8 V"]
    thick = [result for result in results if result["device"].rating == "5 V"]

    def over(result):
        return any(pair["peak_v"] > pair["limit_v"] + resolution for pair in result["pairs"].values())

    if low:
        found["stress_time_ns"] = max(pair["above_ns"] for result in low
                                      for pair in result["pairs"].values())
        found["stress_peak_v"] = max(pair["peak_v"] for result in low
                                     for pair in result["pairs"].values())
        found["overstressed_1v8"] = sum(over(result) for result in low)
    if thick:
        found["thick_time_ns"] = max(pair["above_ns"] for result in thick
                                     for pair in result["pairs"].values())
        found["thick_gate_peak_v"] = max(result["pairs"][pair]["peak_v"] for result in thick
                                         for pair in ("d-g", "g-s", "g-b"))
        found["thick_channel_peak_v"] = max(result["pairs"][pair]["peak_v"] for result in thick
                                            for pair in ("d-s", "d-b", "s-b"))
        found["overstressed_5v"] = sum(over(result) for result in thick)
    return found


def ranked(results):
    """Devices from the worst, by time above the limit, then peak against the limit."""
    def key(result):
        _, pair = worst_pair(result)
        return (pair["above_ns"], pair["peak_v"] / pair["limit_v"])
    return sorted(results, key=key, reverse=True)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def report(results, resolution=RESOLUTION, shown=SHOWN):
    """Lines for signoff: the figures as 'name = number', then the worst devices."""
    values = figures(results, resolution)
    lines = [f"stress: {len(results)} devices, time above each limit plus {1000 * resolution:g} mV"]
    for name, value in values.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")

    # Table without equals signs, so that signoff reads no figure from it
    width = max(len("Device"), *(len(result["device"].name) for result in results))
    lines.append(f"stress: worst {min(shown, len(results))} devices")
    lines.append(f"  {'Device':<{width}}  Rating  Pair  Peak V  Limit V  Above ns")
    for result in ranked(results)[:shown]:
        pair, worst = worst_pair(result)
        lines.append(f"  {result['device'].name:<{width}}  {result['device'].rating:<6}  {pair:<4}"
                     f"  {worst['peak_v']:6.3f}  {worst['limit_v']:7.2f}  {worst['above_ns']:8.3f}")
    return lines


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="Peak terminal-pair voltage and time above the rating of every MOS device "
                    "in an ngspice transient")
    parser.add_argument("raw", type=Path, help="raw file written by the deck")
    parser.add_argument("netlists", type=Path, nargs="+",
                        help="the deck and the netlists of its cells (includes are not followed)")
    parser.add_argument("--resolution", type=float, default=RESOLUTION,
                        help="volts above a limit before time counts (default 1 mV)")
    parser.add_argument("--shown", type=int, default=SHOWN, help="devices in the table")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if not 0 <= options.resolution < 0.1:
            raise StressError(f"resolution {options.resolution} V is outside 0 to 0.1 V")
        found = devices(options.netlists)
        raw = read_raw(options.raw)
        lines = report(stress(raw, found, options.resolution), options.resolution, options.shown)
    except StressError as error:
        print(f"stress: FAIL {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
