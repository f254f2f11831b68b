"""Gain budget of the D-band amplifier at 140 GHz, with its corner and matching lines.

Reads build/budget/unit_<corner>.txt and build/budget/cascode_<corner>.txt for every corner in
signoff/dband_amp.limits.toml: the "name = number" lines that benches/unit_ft.sp and benches/cascode.sp print,
copied from that corner's run.log.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY_GHZ = 140.0

# coils
COIL_Q = 16.0
COUPLING = 0.55
MATCHING_LOSS_DB = 0.5

# typical schematic
STAGE_GAIN_DB = 12.5
BAND_SHAPING_DB = -0.5
TARGET_DB = 20.0
WIRING_DB = -1.0
UNIT_MARGIN_DB = 1.0

# matching
UNIT_AREA_SIGMA = 0.10
SAMPLES = 20

# Measured steps of the slow_hot line on the redrawn core, each from the sparam and sparam_wires decks
# at slow_hot on a copy of the tree with that change alone: (step, dB extracted, dB with the drawn wires,
# counted in the sum); the 15 percent current step is an alternative to the 30 percent one
SLOW_HOT_START = ("redrawn core, networks of the first layout", 10.88, 8.87)
SLOW_HOT_STEPS = [
    ("stacked input balun (k 0.51), interstage on one outline", 0.60, 0.80, True),
    ("band moved up, every coil 5 percent smaller", -0.36, -0.06, False),
    ("double-tuned output with a port resonator", -0.83, -1.06, False),
    ("stage current 15 percent higher at slow_hot", 0.65, 0.61, False),
    ("stage current 30 percent higher at slow_hot", 1.08, 1.02, True),
    ("CB-base wire resistance a fifth of the drawn one", 0.00, 0.52, True),
]

UNIT_FIGURES = ("ic_ma", "ft_ghz", "fmax_ghz", "u_140_db", "ic_peak_ma", "ft_peak_ghz")
CASCODE_FIGURES = ("gmax_wires_db", "gmax_bare_db", "k_wires", "k_bare")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BudgetError(Exception):
    pass


def db(ratio):
    return 20.0 * math.log10(ratio)


def read_limits(path):
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not TOML ({error})") from None

    corners = [corner["name"] for corner in limits.get("corner", [])]
    if "tt" not in corners:
        raise BudgetError(f"{path}: no corner named tt")
    rows = {row["name"]: row for row in limits.get("spec", [])}

    def bound(name, key):
        if name not in rows or key not in rows[name]:
            raise BudgetError(f"{path}: no [[spec]] row '{name}' with '{key}'")
        return float(rows[name][key])

    return corners, bound("s21", "min"), bound("gain_imbalance", "max"), bound("phase_imbalance", "max")


def read_unit(path):
    figures = read_figures(path, UNIT_FIGURES)
    if abs(figures["ic_ma"] - 1.0) > 0.01:
        raise BudgetError(f"{path}: figures taken at {figures['ic_ma']} mA, not 1 mA")
    for name in ("ft_ghz", "fmax_ghz", "ft_peak_ghz"):
        if figures[name] <= FREQUENCY_GHZ:
            raise BudgetError(f"{path}: {name} = {figures[name]} is not above {FREQUENCY_GHZ:g} GHz")
    return figures


def read_figures(path, wanted):
    if not path.is_file():
        raise BudgetError(f"{path}: no such file; run the bench at this corner and copy its figures")
    text = path.read_text()
    if not text.strip():
        raise BudgetError(f"{path}: empty")
    if not text.endswith("\n"):
        raise BudgetError(f"{path}: last line has no newline (file cut short)")

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise BudgetError(f"{path}:{number}: '{line}' is not a 'name = number' line")
        name, cell = match.groups()
        try:
            value = float(cell)
        except ValueError:
            raise BudgetError(f"{path}:{number}: '{cell}' is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: '{cell}' is not finite")
        if name in figures:
            raise BudgetError(f"{path}:{number}: {name} given twice")
        figures[name] = value

    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return figures


def coil_pair_gain():
    # maximum available gain of two coupled lossy coils, x = k^2 Q1 Q2
    x = COUPLING**2 * COIL_Q * COIL_Q
    return x / (1.0 + math.sqrt(1.0 + x)) ** 2


def expected_largest_normal(draws):
    # E[max |Z|] = integral of P(max |Z| > z) over z >= 0
    z = np.linspace(0.0, 10.0, 200001)
    below = np.array([math.erf(value / math.sqrt(2.0)) for value in z]) ** draws
    return float(np.trapezoid(1.0 - below, z))


def imbalance(delta, rejection, angle_deg):
    # side voltages go as Zdiff ± (delta/2) Zcm; rejection is |Zdiff/Zcm| of one half
    epsilon = delta / (2.0 * rejection) * complex(math.cos(math.radians(angle_deg)), math.sin(math.radians(angle_deg)))
    ratio = (1.0 + epsilon) / (1.0 - epsilon)
    return db(abs(ratio)), abs(math.degrees(math.atan2(ratio.imag, ratio.real)))


def row(label, value, unit="dB"):
    print(f"  {label:<62} {value:+7.2f} {unit}")


def main():
    parser = argparse.ArgumentParser(description="Gain budget of the D-band amplifier at 140 GHz.")
    parser.add_argument("--units", type=Path, default=ROOT / "build" / "budget", help="folder of unit_<corner>.txt")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "dband_amp.limits.toml")
    parser.add_argument("--units-per-side", type=int, default=4, help="npn13G2 units in one side of stage 2")
    parser.add_argument("--cm-rejection", type=float, default=4.0,
                        help="differential over common-mode load impedance of one collector half")
    parser.add_argument("--cm-angle-deg", type=float, default=0.0, help="angle of the common-mode impedance")
    parser.add_argument("--strict", action="store_true", help="exit 1 when the worst extracted corner misses the limit")
    arguments = parser.parse_args()
    if arguments.units_per_side < 1 or arguments.cm_rejection <= 0.0:
        parser.error("--units-per-side and --cm-rejection must be positive")

    try:
        corners, s21_min, gain_imbalance_max, phase_imbalance_max = read_limits(arguments.limits)
        units = {corner: read_unit(arguments.units / f"unit_{corner}.txt") for corner in corners}
        cascodes = {corner: read_figures(arguments.units / f"cascode_{corner}.txt", CASCODE_FIGURES)
                    for corner in corners}
    except BudgetError as error:
        print(f"gain_budget: {error}", file=sys.stderr)
        return 2
    typical = units["tt"]

    # networks
    coil_db = 10.0 * math.log10(coil_pair_gain())
    network_db = coil_db - MATCHING_LOSS_DB

    # typical schematic
    items = [
        (f"input balun network (coils {coil_db:.2f}, matching -{MATCHING_LOSS_DB:.2f})", network_db),
        ("stage 1 cascode", STAGE_GAIN_DB),
        ("interstage transformer", network_db),
        ("stage 2 cascode", STAGE_GAIN_DB),
        ("output balun network", network_db),
        ("band-shaping allowance", BAND_SHAPING_DB),
    ]
    schematic_db = sum(value for _, value in items)
    print(f"Gain budget at {FREQUENCY_GHZ:g} GHz (coils Q = {COIL_Q:g}, k = {COUPLING:g})")
    for label, value in items:
        row(label, value)
    row(f"typical schematic (target {TARGET_DB:g} dB)", schematic_db)
    row("core wiring after extraction", WIRING_DB)
    if abs(schematic_db - TARGET_DB) > 0.1:
        print(f"  the items sum to {schematic_db:.2f} dB, not the target of {TARGET_DB:g} dB")

    # stage gain against one unit
    unit_u_db = db(typical["fmax_ghz"] / FREQUENCY_GHZ)
    unit_bound_db = unit_u_db - UNIT_MARGIN_DB
    print()
    print(f"Stage gain against one unit at 1 mA, tt (fT {typical['ft_ghz']:.0f} GHz, fmax {typical['fmax_ghz']:.0f} GHz)")
    row("U of one unit, 20 log10(fmax/f)", unit_u_db)
    row("U of one unit, simulated at 140 GHz", typical["u_140_db"])
    row(f"one-unit bound, 20 log10(fmax/f) less a {UNIT_MARGIN_DB:g} dB margin", unit_bound_db)
    row("planned stage gain", STAGE_GAIN_DB)
    if STAGE_GAIN_DB > unit_bound_db:
        print(f"  the planned stage gain is {STAGE_GAIN_DB - unit_bound_db:.2f} dB above the one-unit bound;"
              " only a run of the cascode itself can show that its CB makes this up")

    # corners
    # Each stage is charged the available gain of its cascode at the corner: MAG where K > 1, else the
    # maximum stable gain, which no match can reach, so such a corner is flagged. The networks keep
    # their typical loss, the wires are those of the cascode bench, and extraction costs WIRING_DB more.
    network_total_db = 3.0 * network_db + BAND_SHAPING_DB
    print()
    print("Corners from cascode runs: two stages at their available gain, networks and band shaping "
          f"{network_total_db:+.2f} dB")
    print(f"  {'corner':<10} {'bare dB':>8} {'K bare':>7} {'wires dB':>9} {'K wires':>8}"
          f" {'schematic dB':>13} {'with wires':>11} {'extracted dB':>13}")
    extracted = {}
    flagged = []
    for corner in corners:
        cascode = cascodes[corner]
        schematic = 2.0 * cascode["gmax_bare_db"] + network_total_db
        wired = 2.0 * cascode["gmax_wires_db"] + network_total_db
        extracted[corner] = wired + WIRING_DB
        mark = ""
        if cascode["k_wires"] <= 1.0 or cascode["k_bare"] <= 1.0:
            flagged.append(corner)
            mark = "  K < 1: maximum stable gain"
        print(f"  {corner:<10} {cascode['gmax_bare_db']:8.2f} {cascode['k_bare']:7.2f}"
              f" {cascode['gmax_wires_db']:9.2f} {cascode['k_wires']:8.2f}"
              f" {schematic:13.2f} {wired:11.2f} {extracted[corner]:13.2f}{mark}")
    judged = [corner for corner in corners if corner not in flagged]
    if not judged:
        raise SystemExit("gain_budget: every corner has K < 1, so no corner has an available gain")
    worst = min(judged, key=extracted.get)
    row(f"worst extracted corner, {worst}, against a limit of {s21_min:g}", extracted[worst])
    if flagged:
        print(f"  not judged (potentially unstable cascode, gain not available): {', '.join(flagged)}")

    # slow_hot line from measured changes
    label, extracted_db, wired_db = SLOW_HOT_START
    print()
    print("slow_hot line from measured changes, each on its own against the start (not additive)")
    print(f"  {'step':<62} {'extracted':>9} {'wires':>7}")
    print(f"  {label:<62} {extracted_db:9.2f} {wired_db:7.2f}")
    for step, extracted_step, wired_step, _ in SLOW_HOT_STEPS:
        print(f"  {step:<62} {extracted_step:+9.2f} {wired_step:+7.2f}")
    best_extracted = extracted_db + sum(step[1] for step in SLOW_HOT_STEPS if step[3])
    best_wired = wired_db + sum(step[2] for step in SLOW_HOT_STEPS if step[3])
    print(f"  {'sum of the gains, as if they added':<62} {best_extracted:9.2f} {best_wired:7.2f}")
    for name, value in (("extracted", best_extracted), ("with the drawn wires", best_wired)):
        if value < s21_min:
            print(f"  shortfall {name}: {s21_min - value:.2f} dB against {s21_min:g} dB")

    # matching
    sigma = UNIT_AREA_SIGMA * math.sqrt(2.0 / arguments.units_per_side)
    largest = expected_largest_normal(SAMPLES)
    delta = largest * sigma
    bare_gain, bare_phase = imbalance(delta, 1.0, arguments.cm_angle_deg)
    kept_gain, kept_phase = imbalance(delta, arguments.cm_rejection, arguments.cm_angle_deg)
    print()
    print("Matching at the stage-2 collectors, first-order estimate: gm follows each side's current")
    print(f"  {arguments.units_per_side} units per side, unit area sigma {100 * UNIT_AREA_SIGMA:g}%:"
          f" side-to-side current sigma {100 * sigma:.2f}%")
    print(f"  worst of {SAMPLES} samples: {largest:.3f} sigma (expected largest |normal|), dI/I = {100 * delta:.2f}%")
    print(f"  common-mode impedance angle {arguments.cm_angle_deg:g} deg")
    print(f"  {'common-mode load':<40} {'gain dB':>8} {'phase deg':>10}")
    print(f"  {'equal to the differential load':<40} {bare_gain:8.2f} {bare_phase:10.2f}")
    label = f"differential / common mode = {arguments.cm_rejection:g}"
    print(f"  {label:<40} {kept_gain:8.2f} {kept_phase:10.2f}")
    print(f"  limits: gain {gain_imbalance_max:g} dB, phase {phase_imbalance_max:g} deg")
    for label, gain, phase in (("without common-mode rejection", bare_gain, bare_phase),
                               (f"with rejection {arguments.cm_rejection:g}", kept_gain, kept_phase)):
        verdict = "within" if gain <= gain_imbalance_max and phase <= phase_imbalance_max else "outside"
        print(f"  {label}: {verdict} the limits")

    # verdict
    print()
    shortfall = s21_min - extracted[worst]
    if shortfall > 0.0:
        print(f"BUDGET DOES NOT CLOSE: extracted S21 at {worst} is {extracted[worst]:.2f} dB,"
              f" {shortfall:.2f} dB short of {s21_min:g} dB")
        return 1 if arguments.strict else 0
    print(f"Budget closes: worst extracted S21 {extracted[worst]:.2f} dB at {worst},"
          f" {-shortfall:.2f} dB above {s21_min:g} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
