# ==============================================================================
# test_sizing_main.py : the study's command and its bleed step
# ==============================================================================
import json
import shutil

import pytest

from tahlib.sizing import __main__ as command
from tahlib.sizing import study


@pytest.fixture
def files(tmp_path, monkeypatch):
    choice = tmp_path / "choice.json"
    shutil.copy(command.CHOICE, choice)
    monkeypatch.setattr(command, "CHOICE", choice)
    monkeypatch.setattr(command, "RESULTS", tmp_path / "study.json")
    monkeypatch.setattr(command, "commit", lambda: "abc1234")
    return tmp_path


def grid_stub(monkeypatch, accepted):
    seen = []

    def rank(designs, results, cases):
        seen.extend(designs)
        return [{"design": designs[0], "verdict": {"startup_no_load": {"value": 30, "margin": 18.0, "met": True,
                                                                       "point": {}}},
                 "accepted": accepted, "score": 0.3, "area": {}, "iq_parts": None, "direct_share": 1.0,
                 "ripple": {}, "undershoot": {}}]
    monkeypatch.setattr(study, "prepare", lambda designs, cases, workers: None)
    monkeypatch.setattr(study, "evaluate", lambda designs, supply, workers: [{}])
    monkeypatch.setattr(study, "rank", rank)
    monkeypatch.setattr(command, "bleed_at", lambda design, case: 41e-6)
    return seen


# ------------------------------------------------------------------------------
# Bleed step
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("accepted, code", [(True, 0), (False, command.MISSED)])
def test_bleed_step_writes_the_choice_with_its_length(files, monkeypatch, accepted, code):
    before = json.loads(command.CHOICE.read_text())
    seen = grid_stub(monkeypatch, accepted)
    assert command.main(["--bleed", "4", "--workers", "1"]) == code
    after = json.loads(command.CHOICE.read_text())
    assert seen[0]["bleed"]["l"] == 4.0 and after["bleed"]["l"] == 4.0
    assert "--bleed 4" in after["generated"] and "abc1234" in after["generated"]
    for key in ("unit", "unit_cap", "n", "direct", "decap", "tile_pitch", "pitch"):
        assert after[key] == before[key]
    rebled = json.loads((files / "study.json").read_text())["rebled"]
    assert rebled["accepted"] is accepted and rebled["bleed_tt_ua"] == pytest.approx(41.0)


@pytest.mark.parametrize("value", ["0", "-4", "nan", "inf"])
def test_bleed_that_is_no_length_fails(files, value):
    with pytest.raises(SystemExit) as stopped:
        command.main(["--bleed", value])
    assert stopped.value.code == 2


def test_bleed_with_confirm_fails(files):
    with pytest.raises(SystemExit) as stopped:
        command.main(["--bleed", "4", "--confirm"])
    assert stopped.value.code == 2


def test_bleed_on_a_garbled_choice_fails(files, monkeypatch, capsys):
    grid_stub(monkeypatch, True)
    command.CHOICE.write_text('{"unit": ')
    assert command.main(["--bleed", "4", "--workers", "1"]) == command.MISSED
    assert "choice.json" in capsys.readouterr().err


def test_bleed_on_a_choice_without_a_part_fails(files, monkeypatch, capsys):
    grid_stub(monkeypatch, True)
    data = json.loads(command.CHOICE.read_text())
    del data["decap"]
    command.CHOICE.write_text(json.dumps(data))
    assert command.main(["--bleed", "4", "--workers", "1"]) == command.MISSED
    assert "decap" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Confirmation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("accepted, code", [(True, 0), (False, command.MISSED)])
def test_confirm_records_the_committed_choice(files, monkeypatch, accepted, code):
    before = command.CHOICE.read_text()
    seen = grid_stub(monkeypatch, accepted)
    assert command.main(["--confirm", "--workers", "1"]) == code
    assert command.CHOICE.read_text() == before
    assert seen[0]["bleed"] == json.loads(before)["bleed"]
    results = json.loads((files / "study.json").read_text())
    assert results["confirmed"]["accepted"] is accepted and results["supply"]["n"] == seen[0]["n"]
