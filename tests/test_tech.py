# ==============================================================================
# test_tech.py : kit names, layers, via stacks and the command line
# ==============================================================================
import subprocess
import sys

import pytest

from tahlib import tech
from tahlib.__main__ import main
from tahlib.draw import Canvas, Rect, fit, via_stack
from tahlib.tech import TechError


def test_wrong_kit_fails():
    with pytest.raises(TechError, match="unknown kit 'nokit'"):
        Canvas("cell", kit="nokit")


def test_wrong_kit_on_command_line(tmp_path, capsys):
    assert main(["build", "unit_switch", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_cell_fails(tmp_path, capsys):
    assert main(["build", "nocell", "--out", str(tmp_path)]) == 2
    assert "unknown cell 'nocell'" in capsys.readouterr().err


def test_build_writes_gds(tmp_path):
    assert main(["build", "ptap_ring", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "ptap_ring.gds").stat().st_size > 0


def test_module_entry_point(tmp_path):
    done = subprocess.run([sys.executable, "-m", "tahlib", "build", "nwell_ring", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "nwell_ring.gds").exists()


def test_unknown_layer_fails():
    with pytest.raises(TechError, match="unknown layer"):
        tech.layer("metal7")


def test_layer_numbers():
    assert tech.layer("met1") == (68, 20)
    assert tech.layer("met1_pin") == (68, 16)
    assert tech.layer("licon") == (66, 44)


def test_snap():
    assert tech.snap(0.1234) == 0.125
    assert tech.snap_up(0.1201) == 0.125
    assert tech.snap_up(0.12) == 0.12


def test_fit_centres_cuts():
    assert fit(0.0, 0.17, 0.17, 0.17) == [0.0]
    assert fit(0.0, 0.16, 0.17, 0.17) == []
    placed = fit(0.0, 1.0, 0.17, 0.17)
    assert len(placed) == 3
    assert placed[0] == pytest.approx(1.0 - (placed[-1] + 0.17), abs=0.005)


@pytest.mark.parametrize("bottom", ["diff", "poly"])
def test_via_stack_to_met3(bottom):
    canvas = Canvas("stack")
    area = Rect(0, 0, 1.0, 1.0)
    canvas.rect(bottom, area)
    via_stack(canvas, bottom, "met3", area)
    for name in ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3"):
        assert not canvas.region(name).is_empty(), name
    assert canvas.region("via3").is_empty()
    assert canvas.region("npc").is_empty() == (bottom != "poly")
    # every cut keeps its enclosure inside the area
    inner = canvas.region("via2").bbox()
    assert inner.left >= 85 and inner.right <= 915


def test_via_stack_too_small_fails():
    canvas = Canvas("stack")
    with pytest.raises(TechError, match="no via2 fits"):
        via_stack(canvas, "met1", "met3", Rect(0, 0, 0.34, 0.34))


@pytest.mark.parametrize("bottom, top, words", [("met2", "met1", "not above"), ("nwell", "met1", "cannot start"),
                                                 ("diff", "poly", "ends on a metal")])
def test_via_stack_bad_layers(bottom, top, words):
    with pytest.raises(TechError, match=words):
        via_stack(Canvas("stack"), bottom, top, Rect(0, 0, 1, 1))


def test_pin_only_on_metal():
    with pytest.raises(TechError, match="pins go on metal"):
        Canvas("pin").pin("poly", "G", Rect(0, 0, 1, 1))
