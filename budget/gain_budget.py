"""Gain budget of the D-band amplifier at 140 GHz, from the unit and cascode runs of make budget."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY_GHZ = 140.0

# Measured S21 at 140 GHz and slow_hot, extracted core: (label, extracted dB, with the drawn wires dB,
# run). None is a figure not yet measured, which the budget prints as such and never counts.
SLOW_HOT_S21 = {
    "corners": ("chain searched for the corners together", 13.24, 12.27,
                "signoff run signoff/dband_amp.toml, rows s21 and s21_wires at slow_hot"),
    "alone": ("chain searched for slow_hot alone", 15.7, None,
              "sparam, passive values of the search at slow_hot alone, no band or match constraint, "
              "on the first coil geometry of the three-stage design"),
    "no_resonator": ("chain for the corners without the port resonator", 12.54, 11.64,
                     "sparam and sparam_wires at slow_hot on a copy with the lead to the pad and the pad "
                     "capacitor taken out"),
    "coils_high": ("chain for the corners, every coil 5 percent high", 13.01, None,
                   "make coils, lscale 1.05, sparam at slow_hot"),
}

# Measured 20-seed worst at the stage-2 collectors, lowest and highest over the corners: imbalance
# bench, extracted core, signoff run signoff/dband_amp.toml
IMBALANCE_MEASURED = {"gain_db": (0.27, 0.35), "phase_deg": (3.0, 4.6)}

# coils
COIL_Q = 16.0
COUPLINGS = {"input balun": 0.56, "interstage 1": 0.55, "interstage 2": 0.56, "output balun": 0.45}
MATCHING_LOSS_DB = 0.5

# typical schematic
STAGE_GAIN_DB = 12.5
STAGES = 3
UNIT_MARGIN_DB = 1.0

# The two-stage budget allowed 1 dB for the extracted core wiring, so each stage is charged half of that.
EXTRACTION_DB_PER_STAGE = -0.5

# matching
UNIT_AREA_SIGMA = 0.10
SAMPLES = 20

UNIT_FIGURES = ("ic_ma", "ft_ghz", "fmax_ghz", "u_140_db", "ic_peak_ma", "ft_peak_ghz")
CASCODE_FIGURES = ("ic_unit_ma", "gmax_wires_db", "gmax_bare_db", "k_wires", "k_bare")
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
    for corner in ("tt", "slow_hot"):
        if corner not in corners:
            raise BudgetError(f"{path}: no corner named {corner}")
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


def read_cascode(path):
    figures = read_figures(path, CASCODE_FIGURES)
    if not 0.5 <= figures["ic_unit_ma"] <= 2.5:
        raise BudgetError(f"{path}: cascode run at {figures['ic_unit_ma']} mA a unit")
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


def coil_pair_gain(coupling):
    # maximum available gain of two coupled lossy coils, x = k^2 Q1 Q2
    x = coupling**2 * COIL_Q * COIL_Q
    return x / (1.0 + math.sqrt(1.0 + x)) ** 2


def networks():
    """(label, dB) of each network: its coil pair at MAG less the matching loss."""
    items = []
    for name, coupling in COUPLINGS.items():
        coil_db = 10.0 * math.log10(coil_pair_gain(coupling))
        items.append((f"{name} (k {coupling:g}: coils {coil_db:.2f}, matching -{MATCHING_LOSS_DB:.2f})",
                      coil_db - MATCHING_LOSS_DB))
    return items


def difference(first, second):
    return None if first is None or second is None else first - second


def band_shaping():
    """Measured cost of shaping the band for the corners at slow_hot: (extracted, with the wires)."""
    _, corners_extracted, corners_wired, _ = SLOW_HOT_S21["corners"]
    _, alone_extracted, alone_wired, _ = SLOW_HOT_S21["alone"]
    return difference(corners_extracted, alone_extracted), difference(corners_wired, alone_wired)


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
    print(f"  {label:<66} {value:+7.2f} {unit}")


def cell(value, width, sign=False):
    if value is None:
        return f"{'n/m':>{width}}"
    return f"{value:+{width}.2f}" if sign else f"{value:{width}.2f}"


def slow_hot_line(s21_min, estimate):
    """Print the measured slow_hot line beside the corner line's (extracted, with the wires) estimate.
    Returns S21 with the wires and every coil 5 percent high (None while a figure is missing) and the
    figures not yet measured."""
    label_corners, corners_extracted, corners_wired, _ = SLOW_HOT_S21["corners"]
    label_alone, alone_extracted, alone_wired, _ = SLOW_HOT_S21["alone"]
    shaping = band_shaping()
    resonator = (difference(SLOW_HOT_S21["no_resonator"][1], corners_extracted),
                 difference(SLOW_HOT_S21["no_resonator"][2], corners_wired))
    coils = difference(SLOW_HOT_S21["coils_high"][1], corners_extracted)
    # make coils runs sparam alone, so the wired figure takes the extracted step where it has none
    coils_wired = difference(SLOW_HOT_S21["coils_high"][2], corners_wired)
    if coils_wired is None and coils is not None:
        coils_wired = coils
    tolerant = (None if coils is None else corners_extracted + coils,
                None if coils_wired is None or corners_wired is None else corners_wired + coils_wired)

    print()
    print("slow_hot line from measured runs, S21 at 140 GHz (n/m: not measured)")
    print(f"  {'':<58} {'extracted':>9} {'wires':>7}")
    lines = [
        (label_alone, alone_extracted, alone_wired, False),
        ("band shaping for the corners", *shaping, True),
        (label_corners, corners_extracted, corners_wired, False),
        ("without the port resonator", *resonator, True),
        ("every coil 5 percent high", coils, coils_wired, True),
        ("S21 with every coil 5 percent high", *tolerant, False),
    ]
    for label, extracted, wired, step in lines:
        print(f"  {label:<58} {cell(extracted, 9, step)} {cell(wired, 7, step)}")

    unmeasured = [label for label, extracted, wired, _ in SLOW_HOT_S21.values() if extracted is None]
    unmeasured += [f"{label} with the wires" for key, (label, extracted, wired, _) in SLOW_HOT_S21.items()
                   if key != "coils_high" and extracted is not None and wired is None]
    for label in unmeasured:
        print(f"  not yet measured: {label}")
    if coils is not None and SLOW_HOT_S21["coils_high"][2] is None:
        print("  the coil step with the wires is the extracted one")
    for name, guess, measured in (("extracted", estimate[0], corners_extracted),
                                  ("with the wires", estimate[1], corners_wired)):
        if measured is not None:
            print(f"  corner line at slow_hot {name}: {guess:.2f} dB, measured {measured:.2f} dB"
                  f" ({measured - guess:+.2f} dB, {(measured - guess) / len(COUPLINGS):+.2f} dB a network)")

    if tolerant[1] is None:
        print(f"  S21 with the wires and every coil 5 percent high: not yet measured, against {s21_min:g} dB")
    elif tolerant[1] < s21_min:
        print(f"  shortfall with the wires and every coil 5 percent high: {s21_min - tolerant[1]:.2f} dB"
              f" against {s21_min:g} dB")
    return tolerant[1], unmeasured


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain budget of the D-band amplifier at 140 GHz.")
    parser.add_argument("--units", type=Path, default=ROOT / "build" / "budget",
                        help="folder of unit_<corner>.txt and cascode_<corner>.txt")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff" / "dband_amp.limits.toml")
    parser.add_argument("--units-per-side", type=int, default=2, help="npn13G2 units in one side of stage 2")
    parser.add_argument("--cm-rejection", type=float, default=4.0,
                        help="differential over common-mode load impedance of one collector half")
    parser.add_argument("--cm-angle-deg", type=float, default=0.0, help="angle of the common-mode impedance")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 unless both the corner line and the measured slow_hot line close")
    arguments = parser.parse_args(argv)
    if arguments.units_per_side < 1 or arguments.cm_rejection <= 0.0:
        parser.error("--units-per-side and --cm-rejection must be positive")

    try:
        corners, s21_min, gain_imbalance_max, phase_imbalance_max = read_limits(arguments.limits)
        units = {corner: read_unit(arguments.units / f"unit_{corner}.txt") for corner in corners}
        cascodes = {corner: read_cascode(arguments.units / f"cascode_{corner}.txt") for corner in corners}
    except BudgetError as error:
        print(f"gain_budget: {error}", file=sys.stderr)
        return 2
    typical = units["tt"]
    shaping_db = band_shaping()[0]
    if shaping_db is None:
        print("gain_budget: the band-shaping cost needs both extracted slow_hot figures", file=sys.stderr)
        return 2

    # typical schematic
    network_items = networks()
    stage_items = [(f"stage {stage} cascode", STAGE_GAIN_DB) for stage in range(1, STAGES + 1)]
    items = [network_items[0]]
    for stage, network in zip(stage_items, network_items[1:]):
        items += [stage, network]
    items.append(("band shaping for the corners (measured at slow_hot)", shaping_db))
    schematic_db = sum(value for _, value in items)
    extraction_db = STAGES * EXTRACTION_DB_PER_STAGE
    print(f"Gain budget at {FREQUENCY_GHZ:g} GHz (coils Q = {COIL_Q:g})")
    for label, value in items:
        row(label, value)
    row("typical schematic", schematic_db)
    row(f"core wiring after extraction ({EXTRACTION_DB_PER_STAGE:g} dB a stage)", extraction_db)
    row("typical extracted", schematic_db + extraction_db)

    # stage gain against one unit
    unit_u_db = db(typical["fmax_ghz"] / FREQUENCY_GHZ)
    unit_bound_db = unit_u_db - UNIT_MARGIN_DB
    print()
    print(f"Stage gain against one unit at 1 mA, tt (fT {typical['ft_ghz']:.0f} GHz, fmax {typical['fmax_ghz']:.0f} GHz)")
    row("U of one unit, 20 log10(fmax/f)", unit_u_db)
    row("U of one unit, simulated at 140 GHz", typical["u_140_db"])
    row(f"one-unit bound, 20 log10(fmax/f) less a {UNIT_MARGIN_DB:g} dB margin", unit_bound_db)
    row(f"cascode side at {cascodes['tt']['ic_unit_ma']:.2f} mA a unit, available gain bare", cascodes["tt"]["gmax_bare_db"])
    row("planned stage gain", STAGE_GAIN_DB)
    if STAGE_GAIN_DB > cascodes["tt"]["gmax_bare_db"]:
        print(f"  the planned stage gain is {STAGE_GAIN_DB - cascodes['tt']['gmax_bare_db']:.2f} dB above"
              " the cascode's available gain at tt")

    # corners
    # Every stage is charged the available gain of the cascode bench at the corner: MAG where K > 1,
    # else the maximum stable gain, which no match can reach, so such a corner is flagged. Stage 3
    # runs at the same density with three units a side, which scales the impedances and leaves the
    # available gain nearly as it is. The networks keep their coil estimate, the band shaping is the
    # measured one, and extraction costs its allowance on top of the bare or the wired cascodes.
    network_total_db = sum(value for _, value in network_items) + shaping_db
    print()
    print(f"Corners from cascode runs: {STAGES} stages at their available gain, networks and band shaping"
          f" {network_total_db:+.2f} dB, extraction {extraction_db:+.2f} dB")
    print(f"  {'corner':<10} {'mA/unit':>7} {'bare dB':>8} {'K bare':>7} {'wires dB':>9} {'K wires':>8}"
          f" {'schematic dB':>13} {'extracted dB':>13} {'with wires':>11}")
    estimates = {}
    flagged = []
    for corner in corners:
        cascode = cascodes[corner]
        schematic = STAGES * cascode["gmax_bare_db"] + network_total_db
        wired = STAGES * cascode["gmax_wires_db"] + network_total_db + extraction_db
        estimates[corner] = (schematic + extraction_db, wired)
        mark = ""
        if cascode["k_wires"] <= 1.0 or cascode["k_bare"] <= 1.0:
            flagged.append(corner)
            mark = "  K < 1: maximum stable gain"
        print(f"  {corner:<10} {cascode['ic_unit_ma']:7.2f} {cascode['gmax_bare_db']:8.2f} {cascode['k_bare']:7.2f}"
              f" {cascode['gmax_wires_db']:9.2f} {cascode['k_wires']:8.2f}"
              f" {schematic:13.2f} {schematic + extraction_db:13.2f} {wired:11.2f}{mark}")
    judged = [corner for corner in corners if corner not in flagged]
    if not judged:
        print("gain_budget: every corner has K < 1, so no corner has an available gain", file=sys.stderr)
        return 2

    # the specification's row is on the extracted core, and our own row adds the drawn wires
    worst = min(judged, key=lambda corner: min(estimates[corner]))
    worst_db = min(estimates[worst])
    row(f"worst corner, {worst}, extracted or with the wires, against {s21_min:g}", worst_db)
    if flagged:
        print(f"  not judged (potentially unstable cascode, gain not available): {', '.join(flagged)}")

    tolerant, unmeasured = slow_hot_line(s21_min, estimates["slow_hot"])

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
    print(f"  {'common-mode load':<44} {'gain dB':>12} {'phase deg':>12}")
    print(f"  {'equal to the differential load':<44} {bare_gain:12.2f} {bare_phase:12.2f}")
    label = f"differential / common mode = {arguments.cm_rejection:g}"
    print(f"  {label:<44} {kept_gain:12.2f} {kept_phase:12.2f}")
    gain_low, gain_high = IMBALANCE_MEASURED["gain_db"]
    phase_low, phase_high = IMBALANCE_MEASURED["phase_deg"]
    print(f"  {f'measured, worst of {SAMPLES} seeds at each corner':<44} {f'{gain_low:.2f} to {gain_high:.2f}':>12}"
          f" {f'{phase_low:.1f} to {phase_high:.1f}':>12}")
    print(f"  limits: gain {gain_imbalance_max:g} dB, phase {phase_imbalance_max:g} deg")
    for label, gain, phase in (("without common-mode rejection", bare_gain, bare_phase),
                               (f"with rejection {arguments.cm_rejection:g}", kept_gain, kept_phase),
                               ("measured", gain_high, phase_high)):
        verdict = "within" if gain <= gain_imbalance_max and phase <= phase_imbalance_max else "outside"
        print(f"  {label}: {verdict} the limits")

    # verdict
    print()
    shortfall = s21_min - worst_db
    closes = shortfall <= 0.0
    if closes:
        print(f"Corner line closes: worst S21 {worst_db:.2f} dB at {worst}, {-shortfall:.2f} dB above {s21_min:g} dB")
    else:
        print(f"Corner line does not close: S21 at {worst} is {worst_db:.2f} dB, {shortfall:.2f} dB short"
              f" of {s21_min:g} dB")
    if tolerant is None:
        print(f"Measured slow_hot line open: {len(unmeasured)} figures not yet measured")
    elif tolerant < s21_min:
        closes = False
        print(f"Measured slow_hot line does not close: {tolerant:.2f} dB with the wires and every coil"
              f" 5 percent high, {s21_min - tolerant:.2f} dB short of {s21_min:g} dB")
    else:
        print(f"Measured slow_hot line closes: {tolerant:.2f} dB with the wires and every coil 5 percent high,"
              f" {tolerant - s21_min:.2f} dB above {s21_min:g} dB")
    if not closes:
        print("BUDGET DOES NOT CLOSE")
    elif tolerant is None:
        print("BUDGET OPEN: the measured slow_hot line is not complete")
    else:
        print("BUDGET CLOSES")
    return 1 if arguments.strict and (not closes or tolerant is None) else 0


if __name__ == "__main__":
    sys.exit(main())
