# ===========================================================================
# bench_test.py  Hand-checked cases of the testbenches
# ===========================================================================

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
BENCHES  = ROOT / "benches"
CASES    = ROOT / "tests" / "cases" / "benches"
RUNS     = ROOT / "build" / "bench_tests"
GM_DECK  = ROOT / "tests" / "benches" / "pair_gm.sp"
WORKERS  = 4
RELATIVE = 1e-3

ERROR = re.compile(r"^[ \t]*(error|fatal)\b|error:|aborted|unable to open|could not find|"
                   r"timestep too small|no such|failed", re.I | re.M)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running a deck
# ---------------------------------------------------------------------------

def kit_library():
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    return library


def run(name, deck, circuit=None):
    """Figures that a deck prints at tt, as {name: [values]}, with a case's cells."""
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([
        "set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck",
        "set norefvalue", "set numdgt=10",
        f"setcs sourcepath = ( $sourcepath {BENCHES} )", ""]))

    # Run the deck as signoff does, with its title line replaced by the models
    header = [f"* {name}", f".lib {kit_library()} tt", ".temp 27", ".param vdd=1.8"]
    if circuit is not None:
        header.append(f".include {circuit}")
    lines = deck.read_text().split("\n")[1:]
    (folder / "deck.sp").write_text("\n".join(header + lines) + "\n")

    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(text)
    if match := ERROR.search(text):
        raise BenchError(f"ngspice: {text[match.start():].splitlines()[0].strip()}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exit code {done.returncode}")

    figures = {}
    for figure, number in VALUE.findall(text):
        try:
            figures.setdefault(figure.lower(), []).append(float(number))
        except ValueError:
            raise BenchError(f"{figure} = {number} is not a number") from None
    if not figures:
        raise BenchError("no figure was printed")
    return figures


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

# A MiM unit of 5 x 5 um is Ca (W + dw) (L + dw), with the kit's nominal
# Ca = 2.0 fF/um2 and dw = 0.15 um, so two units are 106.09 fF
UNIT_FF = 2.0 * (5 + 0.15) ** 2

# Mirror cases hold 404 (or 396, 404.2) output units against 4 x 100 input
# units. Capacitor cases hold groups of 2, 2, 2 and 3 units (mean 2.25) or
# 403, 400, 400 and 400 units (mean 400.75).
HAND_CASES = [
    ("mirror_plus",       "mirror.sp",      "mirror_plus_1p0.spice",       "ratio_error_pct", [1.0, 1.0]),
    ("mirror_minus",      "mirror.sp",      "mirror_minus_1p0.spice",      "ratio_error_pct", [1.0, 1.0]),
    ("mirror_past_limit", "mirror.sp",      "mirror_plus_1p05.spice",      "ratio_error_pct", [1.05, 1.05]),
    ("mirror_mc_plus",    "mirror_mc.sp",   "mirror_plus_1p0.spice",       "ratio_error_pct", [1.0]),
    ("mirror_mc_minus",   "mirror_mc.sp",   "mirror_minus_1p0.spice",      "ratio_error_pct", [-1.0]),
    ("caparray_last",     "caparray.sp",    "caparray_group4_large.spice", "ratio_error_pct",
        [100 / 9, 100 / 9, 100 / 9, 100 / 3]),
    ("caparray_first",    "caparray.sp",    "caparray_group1_large.spice", "ratio_error_pct",
        [100 / 3, 100 / 9, 100 / 9, 100 / 9]),
    ("caparray_units",    "caparray.sp",    "caparray_group4_large.spice", "group1_ff",       [2 * UNIT_FF]),
    ("caparray_past",     "caparray.sp",    "caparray_past_limit.spice",   "ratio_error_pct",
        [100 * (403 / 400.75 - 1)] + [100 * (1 - 400 / 400.75)] * 3),
    ("caparray_mc_last",  "caparray_mc.sp", "caparray_group4_large.spice", "ratio_error_pct", [-100 / 9]),
    ("caparray_mc_first", "caparray_mc.sp", "caparray_group1_large.spice", "ratio_error_pct", [100 / 3]),
]

# Bootstrapped-switch cases hold ideal switches (boot_*.spice). A held
# 0.25 pF moves by vdd x kick / 0.25 pF at turn-off, and a leak of
# resistance R from a held level V moves it by V (1 - exp(-2 us / R C)).
VDD       = 1.8
HOLD_CAP  = 0.25e-12


def leak_mv(volts, ohms):
    return -1000 * volts * math.expm1(-2e-6 / (ohms * HOLD_CAP))


BOOT_CASES = [
    ("boot_past_ron_read",   "boot_past_limit.spice", "ron_read_ohm",          [400.0]),
    ("boot_past_ron_reset",  "boot_past_limit.spice", "ron_reset_ohm",         [295.0]),
    ("boot_past_inject",     "boot_past_limit.spice", "inject_read_mv",        [1000 * VDD * 7.5e-15 / HOLD_CAP]),
    ("boot_past_leak",       "boot_past_limit.spice", "leak_mv",               [leak_mv(1.3, 40e9)]),
    ("boot_high_ron",        "boot_worst_high.spice", "ron_read_ohm",          [500.0]),
    ("boot_high_ron_first",  "boot_worst_high.spice", "ron_read_450mv_ohm",    [300.0]),
    ("boot_high_inject",     "boot_worst_high.spice", "inject_read_mv",        [1000 * VDD * 7.5e-15 / HOLD_CAP]),
    ("boot_high_leak",       "boot_worst_high.spice", "leak_mv",               [leak_mv(1.3, 40e9)]),
    ("boot_low_ron",         "boot_worst_low.spice",  "ron_read_ohm",          [500.0]),
    ("boot_low_ron_last",    "boot_worst_low.spice",  "ron_read_1300mv_ohm",   [300.0]),
    ("boot_low_inject",      "boot_worst_low.spice",  "inject_read_mv",        [1000 * VDD * 7.5e-15 / HOLD_CAP]),
    ("boot_low_inject_last", "boot_worst_low.spice",  "inject_read_1300mv_mv", [-1000 * VDD * 5e-15 / HOLD_CAP]),
    ("boot_low_leak",        "boot_worst_low.spice",  "leak_mv",               [leak_mv(VDD - 0.45, 40e9)]),
    ("boot_leak_read",       "boot_leak_read.spice",  "leak_mv",               [leak_mv(1.3, 40e9)]),
]
HAND_CASES += [(name, "boot_switch.sp", circuit, figure, expected)
               for name, circuit, figure, expected in BOOT_CASES]

# Supply cases run the same ideal switches, whose supply resistors draw just
# past the 2.2, 2.3 and 2.4 uA of the supply rows
SUPPLY_CASES = [
    ("boot_past_supply_read",   "boot_past_limit.spice", "supply_read_ua",   [1e6 * VDD / 800e3]),
    ("boot_past_supply_reset",  "boot_past_limit.spice", "supply_reset_ua",  [1e6 * VDD / 765.6e3]),
    ("boot_past_supply_output", "boot_past_limit.spice", "supply_output_ua", [1e6 * VDD / 735e3]),
]
HAND_CASES += [(name, "boot_supply.sp", circuit, figure, expected)
               for name, circuit, figure, expected in SUPPLY_CASES]

# Pair cases hold 51 units on one side and 50 on the other. At balance the
# stronger side's gate sits ln(51/50) / (gm/ID) lower, with gm/ID from
# pair_gm.sp. The sign is that of the offset as pair_mc.sp prints it.
PAIR_CASES = [
    ("pair_a_strong",     "pair.sp",        "pair_a_strong.spice",         [1, 1]),
    ("pair_b_strong",     "pair.sp",        "pair_b_strong.spice",         [1, 1]),
    ("pair_past_limit",   "pair.sp",        "pair_past_limit.spice",       None),
    ("pair_mc_a_strong",  "pair_mc.sp",     "pair_a_strong.spice",         [-1]),
    ("pair_mc_b_strong",  "pair_mc.sp",     "pair_b_strong.spice",         [1]),
]
PAIR_TOLERANCE = 0.05

# A case just past the 0.5 mV row: 81 units against 80 gives about 0.52 mV
PAIR_PAST = (0.5, 0.6)

# Inputs that must fail, with the cause that the failure must name
FAILING_CASES = [
    ("missing_circuit",   "mirror.sp",      "absent.spice",             "Could not find include file"),
    ("garbled_circuit",   "caparray.sp",    "caparray_truncated.spice", "Mismatch of .subckt"),
    ("boot_missing",      "boot_switch.sp", "absent.spice",             "Could not find include file"),
    ("boot_garbled",      "boot_switch.sp", "boot_truncated.spice",     "Mismatch of .subckt"),
    ("supply_missing",    "boot_supply.sp", "absent.spice",             "Could not find include file"),
    ("supply_garbled",    "boot_supply.sp", "boot_truncated.spice",     "Mismatch of .subckt"),
]


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def close(expected, actual, relative):
    return len(expected) == len(actual) and all(
        math.isclose(want, have, rel_tol=relative, abs_tol=1e-9) for want, have in zip(expected, actual))


def hand_case(name, deck, circuit, figure, expected):
    found = run(name, BENCHES / deck, CASES / circuit).get(figure)
    if found is None or not close(expected, found, RELATIVE):
        return f"{figure} is {found}, by hand {[round(value, 4) for value in expected]}"
    return ""


def pair_case(name, deck, circuit, signs, hand_mv):
    found = run(name, BENCHES / deck, CASES / circuit).get("offset_mv")
    if signs is None:
        low, high = PAIR_PAST
        if found is None or len(found) != 2 or not all(low < value < high for value in found):
            return f"offset_mv is {found}, wanted two values between {low} and {high}"
        return ""
    expected = [sign * hand_mv for sign in signs]
    if found is None or not close(expected, found, PAIR_TOLERANCE):
        return f"offset_mv is {found}, by hand {[round(value, 4) for value in expected]}"
    return ""


def failing_case(name, deck, circuit, cause):
    try:
        figures = run(name, BENCHES / deck, CASES / circuit)
    except BenchError as error:
        return "" if cause in str(error) else f"failed with '{error}', wanted '{cause}'"
    return f"passed with {figures}, wanted a failure"


def attempt(check, name, *arguments):
    try:
        return name, check(name, *arguments)
    except BenchError as error:
        return name, f"error: {error}"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        gm_over_id = run("pair_gm", GM_DECK)["gm_over_id"][-1]
    except (BenchError, KeyError) as error:
        print(f"FAIL pair_gm: {error!r}")
        return 1
    hand_mv = 1000 * math.log(51 / 50) / gm_over_id
    print(f"pair_gm: gm/ID {gm_over_id:.3f} /V, offset by hand {hand_mv:.4f} mV")

    jobs = [(hand_case, *case) for case in HAND_CASES]
    jobs += [(pair_case, *case, hand_mv) for case in PAIR_CASES]
    jobs += [(failing_case, *case) for case in FAILING_CASES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: attempt(*job), jobs))

    failed = 0
    for name, problem in results:
        if problem:
            failed += 1
            print(f"FAIL {name}: {problem}")
        else:
            print(f"pass {name}")
    print(f"bench-tests: {len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
