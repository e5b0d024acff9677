# ==============================================================================
# dc.py : array current sweeps, polynomial model and the DC choice
# ==============================================================================
import re

import numpy as np

from tahlib.sizing import spice

VIN = 1.62
HEADROOM = 0.040                         # VREG this far below VREF
VREFS = (1.0, 1.1, 1.2, 1.3, 1.4)
SIZES = (4, 8, 12, 16, 24, 32, 40, 48, 56, 64)
DEGREE = 2
TARGET = 1.3e-3                          # worst-corner model current of the DC choice (A)
FLOOR = 1.0e-3                           # fresh run at every corner (A)
AGREEMENT = 0.05                         # fresh run against the model
HAND_BAND = (2 ** -0.5, 2 ** 0.5)        # hand calculation over simulation
HAND_VDS = 0.05                          # deep triode, where the hand formula holds best

# regulator corners, at VIN 1.62 V
CORNERS = {
    "tt":      spice.Condition("tt", 27, VIN, "nom"),
    "ss_hot":  spice.Condition("ss", 100, VIN, "high"),
    "ss_cold": spice.Condition("ss", -40, VIN, "high"),
    "ff_cold": spice.Condition("ff", -40, VIN, "low"),
}


class SizingError(ValueError):
    """A sweep, fit or choice that does not hold."""


def name_of(vref):
    return "i_" + f"{vref:.1f}".replace(".", "p")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def unit_lines(unit, unit_cap):
    pfet, nfet = spice.device("pfet"), spice.device("nfet")
    lines = [".subckt unit CTRL VIN VREG VSS"]
    lines += [f"XP{index} VREG CTRL VIN VIN {pfet} W={unit['w']:g} L={unit['l']:g}" for index in range(unit["nf"])]
    lines += [f"XC{index} VSS VREG VSS VSS {nfet} W={unit_cap['w']:g} L={unit_cap['l']:g}"
              for index in range(unit_cap["nf"])]
    return lines + [".ends"]


def sweep_deck(condition, unit, unit_cap, size):
    """Array current with every gate low, at VREG = VREF - 40 mV for each VREF."""
    lines = [spice.header(condition, f"array of {size} units at {condition.name}"), *unit_lines(unit, unit_cap),
             "VIN VIN 0 {vin}", "VREG VREG 0 1.16", "VSS VSS 0 0"]
    lines += [f"X{index} VSS VIN VREG VSS unit" for index in range(size)]
    first, last = VREFS[0] - HEADROOM, VREFS[-1] - HEADROOM
    step = (VREFS[1] - VREFS[0])
    lines += [".control", f"dc VREG {first:.3f} {last:.3f} {step:.3f}", "let current = -i(VIN)"]
    lines += [f"let {name_of(vref)} = current[{index}]\necho \"{name_of(vref)} = $&{name_of(vref)}\""
              for index, vref in enumerate(VREFS)]
    return "\n".join(lines + [".endc", ".end", ""])


def fresh_deck(condition, unit, unit_cap, size, vref=1.2):
    """The chosen array alone, at one operating point."""
    lines = [spice.header(condition, f"fresh run of {size} units at {condition.name}"), *unit_lines(unit, unit_cap),
             "VIN VIN 0 {vin}", f"VREG VREG 0 {vref - HEADROOM:.3f}", "VSS VSS 0 0"]
    lines += [f"X{index} VSS VIN VREG VSS unit" for index in range(size)]
    return "\n".join(lines + [".control", "op", "let fresh = -i(VIN)", "echo \"fresh = $&fresh\"",
                              ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Sweep, fit and choice
# ------------------------------------------------------------------------------
def sweep(unit, unit_cap, root, sizes=SIZES, workers=None):
    """Current (A) by corner, VREF and size."""
    jobs, keys = [], []
    for corner, condition in CORNERS.items():
        for size in sizes:
            jobs.append((sweep_deck(condition, unit, unit_cap, size), f"{root}/{corner}_{size}"))
            keys.append((corner, size))
    names = [name_of(vref) for vref in VREFS]
    found = {}
    for (corner, size), (log, _) in zip(keys, spice.run_all(jobs, workers)):
        values = spice.parse(log, names)
        for vref in VREFS:
            found.setdefault(corner, {}).setdefault(vref, {})[size] = values[name_of(vref)]
    return found


def fit(points, degree=DEGREE):
    """Polynomial in N through (size, current) points, and its largest residual as a share."""
    sizes = np.array(sorted(points), dtype=float)
    if sizes.size <= degree:
        raise SizingError(f"{sizes.size} sizes cannot fix a polynomial of degree {degree}")
    currents = np.array([points[size] for size in sorted(points)])
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise SizingError("a swept current is not positive")
    coefficients = np.polyfit(sizes, currents, degree)
    residual = float(np.max(np.abs(np.polyval(coefficients, sizes) - currents) / currents))
    return [float(value) for value in coefficients], residual


def model(sweeps):
    """Coefficients and residual for each corner and VREF."""
    found = {}
    for corner, by_vref in sweeps.items():
        for vref, points in by_vref.items():
            coefficients, residual = fit(points)
            found.setdefault(corner, {})[f"{vref:.1f}"] = {"coefficients": coefficients, "residual": residual}
    return found


def predict(fitted, corner, size, vref=1.2):
    return float(np.polyval(fitted[corner][f"{vref:.1f}"]["coefficients"], size))


def worst_corner(fitted, size, vref=1.2):
    """The corner of least model current, and that current."""
    if not fitted:
        raise SizingError("no corner in the model")
    currents = {corner: predict(fitted, corner, size, vref) for corner in fitted}
    corner = min(currents, key=currents.get)
    return corner, currents[corner]


def choose(fitted, target=TARGET, sizes=range(min(SIZES), max(SIZES) + 1), vref=1.2):
    """Least N whose worst-corner model current reaches the target."""
    for size in sizes:
        corner, current = worst_corner(fitted, size, vref)
        if current >= target:
            return size, corner, current
    raise SizingError(f"no N up to {max(sizes)} reaches {target * 1e3:.2f} mA at every corner")


def agreement(fitted, fresh, size, vref=1.2, tolerance=AGREEMENT, floor=FLOOR):
    """Fresh runs against the model, corner by corner; raises where one fails."""
    rows = {}
    for corner, current in fresh.items():
        expected = predict(fitted, corner, size, vref)
        share = current / expected - 1
        rows[corner] = {"fresh": current, "model": expected, "difference": share}
        if abs(share) > tolerance:
            raise SizingError(f"{corner}: fresh {current * 1e3:.4f} mA is {100 * share:+.2f}% from the model")
        if current < floor:
            raise SizingError(f"{corner}: fresh {current * 1e3:.4f} mA is under {floor * 1e3:.1f} mA")
    missing = set(fitted) - set(fresh)
    if missing:
        raise SizingError(f"no fresh run at {', '.join(sorted(missing))}")
    return rows


def fresh(unit, unit_cap, size, root, workers=None):
    jobs = [(fresh_deck(condition, unit, unit_cap, size), f"{root}/fresh_{corner}")
            for corner, condition in CORNERS.items()]
    return {corner: spice.parse(log, ["fresh"])["fresh"]
            for corner, (log, _) in zip(CORNERS, spice.run_all(jobs, workers))}


# ------------------------------------------------------------------------------
# Hand calculation of one unit's triode current
# ------------------------------------------------------------------------------
CARD = ("vth0", "u0", "toxe", "ua", "ub", "uc", "lint", "wint", "rdsw", "vsat")
EPSILON_OX = 3.9 * 8.854e-12


def card_deck(condition, unit, vreg=1.16):
    pfet = spice.device("pfet")
    return "\n".join([spice.header(condition, f"one finger of the unit at {condition.name}"),
                      f"VIN VIN 0 {{vin}}", f"VREG VREG 0 {vreg}",
                      f"X1 VREG 0 VIN VIN {pfet} W={unit['w']:g} L={unit['l']:g}",
                      ".control", "op", "let finger = -i(VIN)", "echo \"finger = $&finger\"",
                      f"showmod m.x1.m{pfet} : {' '.join(CARD)}",
                      f"show m.x1.m{pfet} : vth", ".endc", ".end", ""])


def card(log):
    """Model card values and the threshold at the bias, from showmod and show."""
    found = {}
    for name in CARD + ("vth",):
        match = re.findall(rf"^\s*{name}\s+(\S+)\s*$", log, re.M)
        if len(match) != 1:
            raise SizingError(f"the card listing gives {name} {len(match)} times")
        found[name] = float(match[0])
    return found


def triode(values, width, length, vgs, vds):
    """Triode current of a PMOS from its card: degraded mobility, series
    resistance split between source and drain, velocity saturation.
    Magnitudes throughout; the threshold is the one the model gives at the bias."""
    weff = width * 1e-6 - 2 * values["wint"]
    leff = length * 1e-6 - 2 * values["lint"]
    cox = EPSILON_OX / values["toxe"]
    threshold = abs(values["vth"])
    resistance = values["rdsw"] / (weff * 1e6)
    current = 0.0
    for _ in range(60):
        gate = vgs - current * resistance / 2 - threshold
        drain = vds - current * resistance
        if gate <= 0 or drain <= 0:
            raise SizingError("the bias leaves the triode region")
        field = (gate + 2 * threshold) / values["toxe"]
        mobility = values["u0"] / (1 + values["ua"] * field + values["ub"] * field ** 2)
        saturation = 2 * values["vsat"] / mobility
        drain = min(drain, gate)
        new = weff / leff * mobility * cox * (gate * drain - drain ** 2 / 2) / (1 + drain / (saturation * leff))
        if abs(new - current) < 1e-12:
            return new
        current = (current + new) / 2
    raise SizingError("the hand calculation does not converge")


def hand_check(log, unit, vin, vreg, band=HAND_BAND):
    values = card(log)
    simulated = spice.parse(log, ["finger"])["finger"]
    hand = triode(values, unit["w"], unit["l"], vin, vin - vreg)
    ratio = hand / simulated
    if not band[0] <= ratio <= band[1]:
        raise SizingError(f"hand calculation {hand * 1e6:.2f} uA against {simulated * 1e6:.2f} uA simulated")
    return {"hand": hand, "simulated": simulated, "ratio": ratio, "card": values}


def hand(unit, root, corner="tt"):
    condition = CORNERS[corner]
    vreg = round(condition.vin - HAND_VDS, 3)
    log, _ = spice.run(card_deck(condition, unit, vreg), f"{root}/hand_{corner}")
    return dict(hand_check(log, unit, condition.vin, vreg), vreg=vreg)
