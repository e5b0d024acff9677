# ==============================================================================
# tables.py : device I-V and charge tables from ngspice
# ==============================================================================
import hashlib
import json
import os
import pathlib

import numpy as np

from tahlib.sizing import spice

STEP = 0.005                    # VREG grid (V)
LOW, HIGH = -0.1, 2.05          # VREG grid ends (V)
RAMP = 10e-6                    # charge ramp, each way (s)
RAMP_TOP = 2.0                  # charge ramp top (V)
GRID = np.round(np.arange(LOW, HIGH + STEP / 2, STEP), 6)


class TableError(RuntimeError):
    """A table that ngspice did not give whole."""


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------
def read_columns(path, names):
    """Columns of an ngspice wrdata file written with a single scale and vector
    names. ngspice's names are not case-sensitive, so the header is matched
    without case and the columns are keyed by the scale's name and by names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"{path}: empty")
    header = lines[0].split()
    if [word.lower() for word in header[1:]] != [name.lower() for name in names]:
        raise TableError(f"{path}: columns {header[1:]} where {list(names)} were written")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise TableError(f"{path}:{number}: {len(words)} columns, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    data = np.array(rows)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: too few rows, or a value that is not finite")
    return {name: data[:, index] for index, name in enumerate([header[0], *names])}


def on_grid(columns, scale, names):
    values = columns[scale]
    if values.size != GRID.size or np.max(np.abs(values - GRID)) > 1e-6:
        raise TableError(f"the sweep of {scale} is not the grid {LOW} to {HIGH} V in {STEP} V")
    return {name: columns[name] for name in names}


def charge(columns, scale, names):
    """Charge against VREG on the grid, from a ramp up and back down.

    The ramp's current is C dV/dt plus leakage.  Halving the difference
    between the two ramps at each voltage leaves C alone."""
    time, volts = columns["time"], columns[scale]
    top = int(np.argmax(volts))
    if abs(volts[top] - RAMP_TOP) > 1e-6 or volts[0] > 1e-6 or volts[-1] > 1e-6:
        raise TableError("the charge ramp does not run 0 V to the top and back")
    rate = RAMP_TOP / RAMP
    inside = (GRID >= 0.02) & (GRID <= RAMP_TOP - 0.02)
    found = {}
    for name in names:
        up = np.interp(GRID[inside], volts[:top + 1], columns[name][:top + 1])
        down = np.interp(GRID[inside], volts[top:][::-1], columns[name][top:][::-1])
        capacitance = np.interp(GRID, GRID[inside], (up - down) / (2 * rate))
        if np.any(capacitance <= 0):
            raise TableError(f"{name}: capacitance is not positive everywhere")
        found[name] = np.concatenate(([0.0], np.cumsum(STEP * (capacitance[1:] + capacitance[:-1]) / 2)))
        found[name] -= np.interp(0.0, GRID, found[name])
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def fet(name, kind, drain, gate, source, size):
    device = spice.device(kind)
    return [f"X{name}{index} {drain} {gate} {source} {source if kind == 'pfet' else 'VSS'} {device} "
            f"W={size['w']:g} L={size['l']:g}" for index in range(size["nf"])]


def moscap(name, gate, size):
    device = spice.device("nfet")
    return [f"X{name}{index} VSS {gate} VSS VSS {device} W={size['w']:g} L={size['l']:g}"
            for index in range(size["nf"])]


def ramp(source, node):
    return (f"V{source} {node} 0 pwl(0 0 {RAMP:g} {RAMP_TOP:g} {2 * RAMP:g} 0)")


def fet_deck(condition, unit, unit_cap, direct, decap_mos):
    """Switch currents on the grid, the charge of one unit, one direct switch
    (both off) and one decoupling moscap, and a unit's gate charge with its
    drain at 1.2 V."""
    lines = [spice.header(condition, f"fet tables at {condition.name}"), "VSS VSS 0 0"]
    for name, size, gate in (("on", unit, "0"), ("off", unit, "GATE"),
                             ("don", direct, "0"), ("doff", direct, "GATE")):
        lines += [f"V{name} S{name} 0 {{vin}}"] + fet(name.upper(), "pfet", "VREG", gate, f"S{name}", size)
    lines += ["VGATE GATE 0 {vin}", "VREG VREG 0 0"]

    lines += [ramp("qunit", "QUNIT"), "VQUS QUS 0 {vin}", *fet("QUS", "pfet", "QUNIT", "QUS", "QUS", unit),
              *moscap("QUC", "QUNIT", unit_cap)]
    lines += [ramp("qdir", "QDIR"), "VQDS QDS 0 {vin}", *fet("QDS", "pfet", "QDIR", "QDS", "QDS", direct)]
    lines += [ramp("qmos", "QMOS"), *moscap("QMC", "QMOS", dict(decap_mos, nf=1))]
    lines += [ramp("qgate", "QGATE"), "VQGS QGS 0 {vin}", "VQGD QGD 0 1.2",
              *fet("QG", "pfet", "QGD", "QGATE", "QGS", unit)]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VREG {LOW:g} {HIGH:g} {STEP:g}",
              "let unit_on = -i(Von)", "let unit_off = -i(Voff)",
              "let direct_on = -i(Vdon)", "let direct_off = -i(Vdoff)",
              "wrdata dc.txt unit_on unit_off direct_on direct_off",
              f"tran 2n {2 * RAMP:g} 0 5n",
              "let q_unit = -i(Vqunit)", "let q_direct = -i(Vqdir)", "let q_mos = -i(Vqmos)",
              "let q_gate = -i(Vqgate)", "let ramp = v(QUNIT)",
              "wrdata ramp.txt ramp q_unit q_direct q_mos q_gate", ".endc", ".end", ""]
    return "\n".join(lines)


def passive_deck(condition, bleed_lengths, mim):
    """Bleed resistor currents on the grid for each length, and the charge of one MiM unit."""
    device = "sky130_fd_pr__res_xhigh_po_0p35"
    lines = [spice.header(condition, f"passive tables at {condition.name}"), "VSS VSS 0 0", "VREG VREG 0 0"]
    names = []
    for index, length in enumerate(bleed_lengths):
        lines += [f"VB{index} VREG B{index} 0", f"XB{index} B{index} VSS VSS {device} L={length:g}"]
        names.append(f"bleed_{index}")
    lines += [ramp("qmim", "QMIM"),
              f"XQM QMIM VSS {spice.device('mim')} W={mim['w']:g} L={mim['l']:g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc VREG {LOW:g} {HIGH:g} {STEP:g}"]
    lines += [f"let bleed_{index} = i(VB{index})" for index in range(len(bleed_lengths))]
    lines += [f"wrdata dc.txt {' '.join(names)}",
              f"tran 2n {2 * RAMP:g} 0 5n", "let q_mim = -i(Vqmim)", "let ramp = v(QMIM)",
              "wrdata ramp.txt ramp q_mim", ".endc", ".end", ""]
    return "\n".join(lines), names


# ------------------------------------------------------------------------------
# Runs with a cache keyed on the deck
# ------------------------------------------------------------------------------
def _store(path, found):
    """Write the cache whole or not at all, since runs side by side read it."""
    partial = path.with_suffix(f".{os.getpid()}.part")
    partial.write_text(json.dumps({name: value.tolist() for name, value in found.items()}))
    os.replace(partial, path)


def _folder(root, deck):
    return pathlib.Path(root) / hashlib.sha256(deck.encode()).hexdigest()[:16]


def pending(root, decks):
    return [(deck, _folder(root, deck)) for deck in decks if not (_folder(root, deck) / "tables.json").is_file()]


def run_decks(root, decks, workers=None):
    jobs = pending(root, decks)
    for (deck, folder), (log, seconds) in zip(jobs, spice.run_all(jobs, workers)):
        (folder / "seconds").write_text(f"{seconds:.2f}\n")


def _tables(root, deck, currents, charges):
    """Current and charge tables of a deck, from its cache or from its run."""
    folder = _folder(root, deck)
    cached = folder / "tables.json"
    if cached.is_file():
        return {name: np.array(value) for name, value in json.loads(cached.read_text()).items()}
    if not (folder / "dc.txt").is_file():
        spice.run(deck, folder)
    found = on_grid(read_columns(folder / "dc.txt", currents), "v-sweep", currents)
    found.update(charge(read_columns(folder / "ramp.txt", ["ramp", *charges]), "ramp", charges))
    _store(cached, found)
    return found


def fet_tables(root, condition, unit, unit_cap, direct, decap_mos):
    return _tables(root, fet_deck(condition, unit, unit_cap, direct, decap_mos),
                   ["unit_on", "unit_off", "direct_on", "direct_off"], ["q_unit", "q_direct", "q_mos", "q_gate"])


def passive_tables(root, condition, bleed_lengths, mim):
    deck, names = passive_deck(condition, bleed_lengths, mim)
    return _tables(root, deck, names, ["q_mim"])
