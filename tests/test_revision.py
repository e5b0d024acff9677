# ==============================================================================
# test_revision.py : the commit that a generated file names
# ==============================================================================
import subprocess

import pytest

from tahlib import revision
from tahlib.sizing import beside, supply


def test_the_project_is_named():
    name = revision.describe()
    assert name and " " not in name


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(revision.RevisionError, match="git cannot name the commit"):
        revision.describe(tmp_path)


def test_missing_git_fails(monkeypatch):
    def missing(*args, **kwargs):
        raise FileNotFoundError("git")
    monkeypatch.setattr(subprocess, "run", missing)
    with pytest.raises(revision.RevisionError, match="git is not installed"):
        revision.describe()


@pytest.mark.parametrize("module, error", [(supply, supply.SupplyError), (beside, beside.BesideError)])
def test_commands_fail_in_their_own_terms(monkeypatch, module, error):
    def refused(root=None):
        raise revision.RevisionError("git cannot name the commit of nowhere")
    monkeypatch.setattr(revision, "describe", refused)
    with pytest.raises(error, match="git cannot name the commit"):
        module.commit()


def test_study_stops_before_it_runs(monkeypatch, capsys):
    import tahlib.sizing.__main__ as sizing

    def refused(root=None):
        raise revision.RevisionError("git cannot name the commit of nowhere")
    monkeypatch.setattr(sizing, "describe", refused)
    monkeypatch.setattr(sizing, "search", lambda *args: pytest.fail("the study ran without a commit"))
    assert sizing.main([]) == sizing.MISSED
    assert "git cannot name the commit" in capsys.readouterr().err
