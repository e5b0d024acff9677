# ==============================================================================
# test_choice.py : the sizing choice as the generators read it
# ==============================================================================
import json
import pathlib

import pytest

from tahlib.cells import choice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "choice"


def write(tmp_path, data, name="choice.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def good():
    return json.loads((CASES / "good.json").read_text())


def test_good_file_reads():
    found = choice.read(CASES / "good.json")
    assert found["n"] == 57 and found["unit"] == {"w": 0.42, "l": 0.18, "nf": 1}
    assert found["decap"]["mos_count"] == 144 and found["bleed"]["l"] == 25.0


def test_committed_choice_agrees_with_controller():
    found = choice.checked()
    assert found["pitch"] == choice.controller_pitch()


def test_missing_file_fails(tmp_path):
    with pytest.raises(choice.ChoiceError, match="No such file"):
        choice.read(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "\x00\xff"])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(choice.ChoiceError):
        choice.read(write(tmp_path, text))


@pytest.mark.parametrize("edit, message", [
    (lambda d: d.pop("n"), "no n"),
    (lambda d: d["unit"].pop("w"), "unit has no w"),
    (lambda d: d.pop("decap"), "no decap table"),
    (lambda d: d.update(n=57.5), "not a whole number"),
    (lambda d: d["unit"].update(w=0), "not a positive number"),
    (lambda d: d["unit"].update(l=-0.18), "not a positive number"),
    (lambda d: d["decap"].update(mim_w="20"), "not a positive number"),
    (lambda d: d["direct"].update(count=True), "not a positive number"),
    (lambda d: d["bleed"].update(device="nokit_res"), "not one of"),
])
def test_bad_field_fails(tmp_path, edit, message):
    data = good()
    edit(data)
    with pytest.raises(choice.ChoiceError, match=message):
        choice.read(write(tmp_path, data))


@pytest.mark.parametrize("key, value, message", [
    ("pitch", 0.93, "0.93 um differs from the controller's 0.92"),
    ("n", 56, "N = 56, D = 1 differ from the controller's N = 57, D = 1"),
])
def test_choice_other_than_controllers_fails(tmp_path, key, value, message):
    data = good()
    data[key] = value
    with pytest.raises(choice.ChoiceError, match=message):
        choice.checked(write(tmp_path, data))


def test_controller_pitch_other_than_choice_fails(tmp_path):
    pins = tmp_path / "pins.tcl"
    pins.write_text((ROOT / "flow" / "ldo_ctrl" / "pins.tcl").read_text().replace("set pitch   0.92", "set pitch   0.46"))
    with pytest.raises(choice.ChoiceError, match="0.92 um differs from the controller's 0.46"):
        choice.checked(CASES / "good.json", pins=pins)


@pytest.mark.parametrize("text, message", [
    ("set track 0.46\n", "0 times"),
    ("set pitch 0.92\nset pitch 0.92\n", "2 times"),
    ("set pitch\n", "garbled pitch line"),
    ("set pitch 0.92 um\n", "garbled pitch line"),
    ("set pitch wide\n", "garbled pitch 'wide'"),
])
def test_garbled_pin_script_fails(tmp_path, text, message):
    pins = tmp_path / "pins.tcl"
    pins.write_text(text)
    with pytest.raises(choice.ChoiceError, match=message):
        choice.controller_pitch(pins)


def test_garbled_controller_params_fail(tmp_path):
    params = tmp_path / "params.vh"
    params.write_text("`define LDO_CTRL_N many\n")
    with pytest.raises(choice.ChoiceError, match="garbled define"):
        choice.checked(CASES / "good.json", params=params)
