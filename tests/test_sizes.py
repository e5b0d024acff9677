# ==============================================================================
# test_sizes.py : second sizes of the primitives
# ==============================================================================
import pathlib
import sys

import pytest

from tahlib.cells import SIZES, build, module, params, ports
from regions import gates

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import sizes  # noqa: E402


@pytest.mark.parametrize("name", sorted(sizes.DECKS))
def test_committed_deck_is_current(name):
    assert (ROOT / "benches" / "primitives" / f"{name}.sp").read_text() == sizes.text(name)


@pytest.mark.parametrize("name", sorted(sizes.DECKS))
def test_deck_holds_its_cell(name):
    _, cell = sizes.DECKS[name]
    lines = [line for line in sizes.text(name).splitlines() if line.startswith("XDUT")]
    assert len(lines) == 1 and lines[0].split()[-1] == cell


def test_mirror_deck_ratio_matches_cell():
    text = sizes.text("mirror_1to4")
    assert f".param ratio = {params('mirror_1to4')['ratio']}" in text
    assert params("mirror_1to4")["ratio"] != module("mirror_1to4").PARAMS["ratio"]


def test_deck_without_its_cell_fails(monkeypatch):
    monkeypatch.setitem(sizes.DECKS, "broken", ("unit", "cc_pair_w6"))
    with pytest.raises(ValueError, match="XDUT"):
        sizes.text("broken")


@pytest.mark.parametrize("name", sorted(SIZES))
def test_second_size_differs_from_first(name):
    base, changes = SIZES[name]
    assert changes and all(module(name).PARAMS[key] != value for key, value in changes.items())


def test_array_second_size_pins():
    assert len(ports("switch_array_4x8")) == 4 * 8 + 3


def test_pair_second_size_gates():
    nmos, _ = gates(build("cc_pair_w6"))
    heights = sorted(round(polygon.bbox().height() * 0.001, 3) for polygon in nmos.each())
    assert heights == [6.0] * (4 * params("cc_pair_w6")["nf"] + 2)
