# ==============================================================================
# test_faults.py : planted fault patches against the present tree
# ==============================================================================
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_found():
    assert {path.stem for path in PATCHES} >= {"cut_mim_spacing", "open_unit_gate", "deleted_guard_ring",
                                               "half_width_input", "inverted_sense"}


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(path):
    assert path.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT), "-i", str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
