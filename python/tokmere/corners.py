# ===========================================================================
# corners.py  Corners of the locked specification and model headers
# ===========================================================================

import os
import tomllib
from pathlib import Path

ROOT          = Path(__file__).resolve().parents[2]
SPECIFICATION = ROOT / "signoff" / "slice.limits.toml"
COMBINED      = "sky130A/libs.tech/combined"


class CornerError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def corners(specification=SPECIFICATION):
    """Corners of a limits file, in its order, as a dict by name."""
    try:
        table = tomllib.loads(Path(specification).read_text())
    except FileNotFoundError:
        raise CornerError(f"{specification} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{specification}: {error}") from None

    found = {}
    for corner in table.get("corner", []):
        try:
            name = corner["name"]
            found[name] = {
                "name":    name,
                "process": corner["process"],
                "vdd":     float(corner["vdd"]),
                "temp":    float(corner["temp"]),
                "res":     corner.get("res", "typical"),
                "cap":     corner.get("cap", "typical"),
            }
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{specification}: corner {corner!r} is incomplete ({error})") from None
    if not found:
        raise CornerError(f"{specification} lists no corner")
    return found


def corner(name, specification=SPECIFICATION):
    table = corners(specification)
    if name not in table:
        raise CornerError(f"no corner named '{name}' in {specification}")
    return table[name]


# ---------------------------------------------------------------------------
# Model header
# ---------------------------------------------------------------------------

def kit_folder():
    if "PDK_ROOT" not in os.environ:
        raise CornerError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / COMBINED
    if not folder.is_dir():
        raise CornerError(f"{folder} is missing")
    return folder


def header(corner):
    """Model lines of one corner, with its temperature and supply."""
    folder = kit_folder()
    process, res, cap = corner["process"], corner["res"], corner["cap"]
    rescap = "res_typical__cap_typical" if res == "typical" and cap == "typical" \
             else f"res_{res}__cap_{cap}"
    parameters = {"typical": "nom", "high": "high", "low": "low"}
    if res not in parameters or cap not in parameters:
        raise CornerError(f"corner {corner['name']}: unknown res '{res}' or cap '{cap}'")

    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{parameters[res]}.spice",
        f"continuous/parameters_cap_{parameters[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, "
             f"res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise CornerError(f"{path} is missing")
        lines.append(f".include {path}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(extra=()):
    """A .spiceinit for one single-threaded ngspice run."""
    return "\n".join(["set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck",
                      "set norefvalue", *extra, ""])
