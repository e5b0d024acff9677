# ==============================================================================
# test_comparator.py : comparator layout and schematic
# ==============================================================================
import pathlib
import sys

import klayout.db as kdb
import pytest

from tahlib.cells import comparator
from tahlib.tech import DBU, TechError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlists"))
import generate  # noqa: E402
from regions import gates  # noqa: E402


def schematic_devices(params):
    _, lines = generate.comparator(params)
    devices = [line for line in lines if line.startswith("X")]
    return [line for line in devices if "nfet" in line], [line for line in devices if "pfet" in line]


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def test_device_counts_match_schematic():
    nmos, pmos = gates(comparator.layout())
    schematic_n, schematic_p = schematic_devices(comparator.PARAMS)
    assert nmos.count() == len(schematic_n) + 2      # the pair's two dummies
    assert pmos.count() == len(schematic_p)


def test_gates_mirror_about_pair_axis():
    nmos, pmos = gates(comparator.layout())
    mirror = kdb.Trans.M90
    for region in (nmos, pmos):
        assert (region ^ region.transformed(mirror)).is_empty()


@pytest.mark.parametrize("name", ["tail_nf", "latch_n_nf", "latch_p_nf", "reset_nf"])
def test_odd_fingers_fail(name):
    with pytest.raises(TechError, match="even"):
        comparator.layout({name: 3})


def test_half_width_side_moves_both_views():
    params = dict(comparator.PARAMS, pair_w_a=1.5)
    nmos, _ = gates(comparator.layout(params))
    heights = sorted(round(polygon.bbox().height() * DBU, 3) for polygon in nmos.each())
    assert heights.count(1.5) == 2 * params["pair_nf"]
    schematic_n, _ = schematic_devices(params)
    pair = [line for line in schematic_n if line.startswith(("XMA", "XMB"))]
    assert sum("W=1.5" in line for line in pair) == 2 * params["pair_nf"]
    assert sum("W=3.0" in line for line in pair) == 2 * params["pair_nf"]


def test_latch_inputs_on_lower_stack_device():
    _, lines = generate.comparator_latch(comparator.PARAMS)
    stacks = [line.split() for line in lines if line.startswith("XNQ")]
    for name, drain, gate, source, _body, *_ in stacks:
        if gate in ("SD", "RD"):
            assert source == "VSS" and drain in ("M1", "M2")
        else:
            assert drain in ("Q", "QB") and source in ("M1", "M2")
