# ==============================================================================
# test_ring_check.py : ring and shield check on GDS
# ==============================================================================
import pathlib
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from tahlib.__main__ import main as build
from tahlib.cells import CELLS, build as build_cell
from tahlib.checks.rings import main as check

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "rings"))
import layouts  # noqa: E402

NMOS_INSIDE = [0.36, 0.5]    # centre of the nfet in every ring case


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return layouts.write(str(tmp_path_factory.mktemp("rings")))


def run(capsys, *args):
    code = check([str(arg) for arg in args])
    return code, capsys.readouterr().out.splitlines()


def exceptions_file(tmp_path, text):
    path = tmp_path / "exceptions.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Contact pitch and shield margin at their limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["ring_pitch", "wide_pitch", "wide_ring"])
def test_contacts_one_micron_apart_pass(cases, capsys, case):
    code, lines = run(capsys, cases[case])
    assert code == 0, lines
    assert lines[-2:] == [f"{case}: 1 nmos, 0 pmos, 0 mim checked", "rings: PASS"]


@pytest.mark.parametrize("case, words", [
    ("licon_gap", "a licon gap"),
    ("mcon_gap", "an mcon gap"),
    ("wide_licon_gap", "a licon gap"),
    ("wide_mcon_gap", "an mcon gap"),
])
def test_gap_past_one_micron_fails(cases, capsys, case, words):
    code, lines = run(capsys, cases[case])
    assert code == 1
    assert lines[0] == f"{case}: nmos at (0.360, 0.500): ring missing (the p-tap ring around it has {words} over 1 um)"
    assert lines[-1] == "rings: FAIL"


@pytest.mark.parametrize("case", ["shield_margin", "shield_strap", "shield_two_layer"])
def test_shield_passes(cases, capsys, case):
    code, lines = run(capsys, cases[case])
    assert code == 0, lines
    assert lines[-2:] == [f"{case}: 0 nmos, 0 pmos, 1 mim checked", "rings: PASS"]


@pytest.mark.parametrize("case", ["shield_short", "shield_opening", "shield_met2_only"])
def test_shield_short_fails(cases, capsys, case):
    code, lines = run(capsys, cases[case])
    assert code == 1
    assert lines[0].startswith(f"{case}: mim at (5.000, 5.000): shield missing (")
    assert lines[0].endswith("um2 of the bottom plate grown by 1 um is not over met1)")


def test_met2_under_plate_fails(cases, capsys):
    code, lines = run(capsys, cases["shield_met2_between"])
    assert code == 1
    assert lines[0] == ("shield_met2_between: mim at (5.000, 5.000): shield missing "
                        "(4.000 um2 of met2 lies between the bottom plate and the met1 shield)")


# ------------------------------------------------------------------------------
# Shield on met1 and met2
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, area", [
    ("shield_two_layer_island", "24.560"),
    ("shield_two_layer_elsewhere", "33.156"),
])
def test_met2_band_without_via1_to_shield_fails(cases, capsys, case, area):
    code, lines = run(capsys, cases[case])
    assert code == 1
    assert lines[0] == (f"{case}: mim at (5.000, 5.000): shield missing ({area} um2 of the bottom plate grown by "
                        f"1 um is not over met1 or met2 joined to it through via1, {area} um2 of it over met2 "
                        "with no via1 to the shield)")


@pytest.mark.parametrize("case, area", [("shield_two_layer_short", "0.010"), ("shield_two_layer_gap", "0.031")])
def test_gap_in_two_layer_shield_fails(cases, capsys, case, area):
    code, lines = run(capsys, cases[case])
    assert code == 1
    assert lines[0] == (f"{case}: mim at (5.000, 5.000): shield missing ({area} um2 of the bottom plate grown by "
                        "1 um is not over met1 or met2 joined to it through via1)")


# ------------------------------------------------------------------------------
# Broken and missing rings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, words", [
    ("li_broken", "the p-tap ring around it is open in li1"),
    ("met1_broken", "the p-tap ring around it is open in met1"),
    ("tap_broken", "no tap ring encloses it"),
    ("no_ring", "no tap ring encloses it"),
    ("nmos_in_nwell", "no p-tap ring encloses it, only an n-well ring"),
])
def test_nmos_without_closed_ring_fails(cases, capsys, case, words):
    code, lines = run(capsys, cases[case])
    assert code == 1
    assert lines[0] == f"{case}: nmos at (0.360, 0.500): ring missing ({words})"


def test_pmos_in_ptap_ring_fails(cases, capsys):
    code, lines = run(capsys, cases["pmos_in_ptap"])
    assert code == 1
    assert "pmos at" in lines[0] and "ring missing (no n-well ring encloses it" in lines[0]


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def test_kit_cell_exempt(cases, capsys):
    code, lines = run(capsys, cases["in_kit_cell"])
    assert code == 0
    assert lines[-2] == "in_kit_cell: 0 nmos, 0 pmos, 0 mim checked"


def test_own_subcell_checked(cases, capsys):
    code, lines = run(capsys, cases["in_own_cell"])
    assert code == 1
    assert lines[0] == "in_own_cell: nmos at (5.360, 0.500): ring missing (no tap ring encloses it)"


def test_every_case_in_one_run(cases, capsys):
    code, lines = run(capsys, *cases.values())
    assert code == 1
    assert len([line for line in lines if "missing (" in line]) == 19
    assert len([line for line in lines if line.endswith(" checked")]) == len(cases)


# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
def test_exception_with_reason_exempts(cases, capsys, tmp_path):
    path = exceptions_file(tmp_path, f"""
[[exception]]
cell   = "no_ring"
device = "nmos"
at     = {NMOS_INSIDE}
reason = "probe device, never powered"
""")
    code, lines = run(capsys, "--exceptions", path, cases["no_ring"])
    assert code == 0
    assert lines == ["no_ring: 1 nmos, 0 pmos, 0 mim checked, 1 excepted", "rings: PASS"]


def test_exception_for_unchecked_cell_ignored(cases, capsys, tmp_path):
    path = exceptions_file(tmp_path, """
[[exception]]
cell   = "other"
device = "mim"
at     = [0, 0]
reason = "drawn elsewhere"
""")
    assert run(capsys, "--exceptions", path, cases["ring_pitch"])[0] == 0


def test_stale_exception_fails(cases, capsys, tmp_path):
    path = exceptions_file(tmp_path, """
[[exception]]
cell   = "ring_pitch"
device = "nmos"
at     = [20.0, 20.0]
reason = "moved away"
""")
    code, lines = run(capsys, "--exceptions", path, cases["ring_pitch"])
    assert code == 1
    assert lines[0] == "ring_pitch: exception for nmos at (20.000, 20.000) matches no device (stale exception)"


def test_exception_of_wrong_kind_is_stale(cases, capsys, tmp_path):
    path = exceptions_file(tmp_path, f"""
[[exception]]
cell   = "no_ring"
device = "pmos"
at     = {NMOS_INSIDE}
reason = "wrong kind"
""")
    code, lines = run(capsys, "--exceptions", path, cases["no_ring"])
    assert code == 1
    assert "stale exception" in lines[1]


@pytest.mark.parametrize("entry, words", [
    ('cell = "no_ring"\ndevice = "nmos"\nat = [0.36, 0.5]', "no reason"),
    ('cell = "no_ring"\ndevice = "nmos"\nat = [0.36, 0.5]\nreason = " "', "reason is empty"),
    ('cell = "no_ring"\ndevice = "nmos"\nat = [0.36, 0.5]\nreason = "x"\nwhy = "y"', "unknown key why"),
    ('cell = "no_ring"\ndevice = "diode"\nat = [0.36, 0.5]\nreason = "x"', "unknown device 'diode'"),
    ('cell = "no_ring"\ndevice = "nmos"\nat = [0.36]\nreason = "x"', "at must be"),
])
def test_bad_exception_is_error(cases, capsys, tmp_path, entry, words):
    path = exceptions_file(tmp_path, "[[exception]]\n" + entry + "\n")
    assert check(["--exceptions", str(path), cases["no_ring"]]) == 2
    assert words in capsys.readouterr().err


# ------------------------------------------------------------------------------
# A check that cannot run
# ------------------------------------------------------------------------------
def test_missing_gds(capsys, tmp_path):
    assert check([str(tmp_path / "absent.gds")]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("head, words", [(b"", "not a GDS file"), (b"\x00\x06\x00\x02", "cannot read")])
def test_garbled_gds(capsys, tmp_path, head, words):
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(1).randbytes(4096))
    assert check([str(path)]) == 2
    assert words in capsys.readouterr().err


def test_truncated_gds(cases, capsys, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(pathlib.Path(cases["ring_pitch"]).read_bytes()[:300])
    assert check([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_no_gds_given(capsys):
    assert check([]) == 2
    assert "no GDS file given" in capsys.readouterr().err


def test_gds_without_top_cell(capsys, tmp_path):
    path = str(tmp_path / "empty.gds")
    kdb.Layout().write(path)
    assert check([path]) == 2
    assert "no top cell" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["[[exception]\ncell = 1\n", "[[exception]]\ncell = \n"])
def test_malformed_exceptions_file(cases, capsys, tmp_path, text):
    path = exceptions_file(tmp_path, text)
    assert check(["--exceptions", str(path), cases["ring_pitch"]]) == 2


def test_missing_exceptions_file(cases, capsys, tmp_path):
    assert check(["--exceptions", str(tmp_path / "absent.toml"), cases["ring_pitch"]]) == 2


# ------------------------------------------------------------------------------
# Built cells and the committed exceptions
# ------------------------------------------------------------------------------
def test_built_cells_pass(capsys, tmp_path):
    assert build(["build", "all", "--out", str(tmp_path)]) == 0
    capsys.readouterr()
    paths = [tmp_path / f"{name}.gds" for name in CELLS]
    code, lines = run(capsys, "--exceptions", ROOT / "signoff" / "rings_exceptions.toml", *paths)
    assert code == 0, lines
    assert [line.split(":")[0] for line in lines[:-1]] == list(CELLS)
    assert lines[-1] == "rings: PASS"


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    return build_cell("decap_tile").write(str(tmp_path_factory.mktemp("tile") / "decap_tile.gds"))


def test_built_tile_shield_has_met2(tile, capsys):
    layout = kdb.Layout()
    layout.read(tile)
    top = layout.top_cell()
    met2 = kdb.Region(top.begin_shapes_rec(layout.find_layer(69, 20)))
    plate = kdb.Region(top.begin_shapes_rec(layout.find_layer(70, 20)))
    assert (met2 & plate).area() > 0
    code, lines = run(capsys, tile)
    assert code == 0, lines
    assert lines[-2:] == ["decap_tile: 48 nmos, 0 pmos, 36 mim checked", "rings: PASS"]


def test_built_tile_band_without_via1_fails(tile, capsys, tmp_path):
    """The left band's via1 removed leaves the left column of units unshielded."""
    layout = kdb.Layout()
    layout.read(tile)
    top = layout.top_cell()
    met2 = kdb.Region(top.begin_shapes_rec(layout.find_layer(69, 20)))
    band = min(met2.each(), key=lambda polygon: polygon.bbox().left).bbox()
    vias = top.shapes(layout.find_layer(68, 44))
    cut = kdb.Region(vias) - kdb.Region(band)
    vias.clear()
    vias.insert(cut)
    path = str(tmp_path / "decap_tile.gds")
    layout.write(path)
    code, lines = run(capsys, path)
    assert code == 1
    missing = [line for line in lines if "shield missing" in line]
    assert len(missing) == 6
    assert all(line.endswith("of it over met2 with no via1 to the shield)") for line in missing)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("case, code, last", [
    ("ring_pitch", 0, "rings: PASS"),
    ("no_ring", 1, "rings: FAIL"),
    ("absent", 2, "rings: FAIL"),
])
def test_command_line(cases, case, code, last):
    path = cases.get(case, "absent.gds")
    done = subprocess.run([sys.executable, "-m", "tahlib.checks.rings", path],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == code, done.stderr
    assert done.stdout.splitlines()[-1] == last
