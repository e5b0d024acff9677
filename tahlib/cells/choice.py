# ==============================================================================
# choice.py : the sizing study's choice, as the generators read it
# ==============================================================================
import json
import math
import pathlib

from tahlib.flow import ctrl
from tahlib.tech import DEVICES

ROOT = pathlib.Path(__file__).resolve().parents[2]
CHOICE = ROOT / "tahlib" / "sizing" / "choice.json"
PINS = ROOT / "flow" / "ldo_ctrl" / "pins.tcl"

# key: (fields, integer fields)
TABLES = {
    "unit":     (("w", "l", "nf"), ("nf",)),
    "unit_cap": (("w", "l", "nf"), ("nf",)),
    "direct":   (("w", "l", "nf", "count"), ("nf", "count")),
    "bleed":    (("device", "l", "count"), ("count",)),
    "decap":    (("mim_w", "mim_l", "mim_count", "mos_w", "mos_l", "mos_count"), ("mim_count", "mos_count")),
}
NUMBERS = ("n", "tile_pitch", "pitch")
BLEEDS = (DEVICES["xres"],)


class ChoiceError(ValueError):
    """A choice file that the generators cannot use."""


def _number(where, value, integer=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ChoiceError(f"{where} is {value!r}, not a positive number")
    if integer and value != int(value):
        raise ChoiceError(f"{where} is {value!r}, not a whole number")
    return int(value) if integer else float(value)


def read(path=CHOICE):
    """The choice as plain numbers, every field present and positive."""
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise ChoiceError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise ChoiceError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ChoiceError(f"{path}: not a table")

    found = {}
    for key in NUMBERS:
        if key not in data:
            raise ChoiceError(f"{path}: no {key}")
        found[key] = _number(f"{path}: {key}", data[key], integer=key == "n")
    for key, (fields, integers) in TABLES.items():
        table = data.get(key)
        if not isinstance(table, dict):
            raise ChoiceError(f"{path}: no {key} table")
        found[key] = {}
        for field in fields:
            if field not in table:
                raise ChoiceError(f"{path}: {key} has no {field}")
            if field == "device":
                if table[field] not in BLEEDS:
                    raise ChoiceError(f"{path}: bleed device {table[field]!r} is not one of {', '.join(BLEEDS)}")
                found[key][field] = table[field]
            else:
                found[key][field] = _number(f"{path}: {key}.{field}", table[field], integer=field in integers)
    return found


def controller_pitch(path=PINS):
    """The controller's gate pin pitch, from the flow's pin script."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ChoiceError(f"{path}: {error}") from None
    values = [line.split() for line in lines if line.split()[:2] == ["set", "pitch"]]
    if len(values) != 1:
        raise ChoiceError(f"{path}: sets the pitch {len(values)} times, not once")
    if len(values[0]) != 3:
        raise ChoiceError(f"{path}: garbled pitch line {' '.join(values[0])!r}")
    try:
        return _number(f"{path}: pitch", float(values[0][2]))
    except ValueError:
        raise ChoiceError(f"{path}: garbled pitch {values[0][2]!r}") from None


def checked(path=CHOICE, pins=PINS, params=ctrl.PARAMS):
    """The choice, once its pitch and its N and D agree with the controller's."""
    found = read(path)
    pitch = controller_pitch(pins)
    if abs(found["pitch"] - pitch) > 1e-9:
        raise ChoiceError(f"{path}: pin pitch {found['pitch']:g} um differs from the controller's {pitch:g} um")
    try:
        size, direct = ctrl.read_params(params)
    except ctrl.ParamsError as error:
        raise ChoiceError(str(error)) from None
    if (found["n"], found["direct"]["count"]) != (size, direct):
        raise ChoiceError(f"{path}: N = {found['n']}, D = {found['direct']['count']} differ from the controller's "
                          f"N = {size}, D = {direct}")
    return found
