# ==============================================================================
# revision.py : the commit that a generated file names
# ==============================================================================
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


class RevisionError(RuntimeError):
    """A tree whose commit git cannot name."""


def describe(root=ROOT):
    """git describe --always --dirty of the tree at root."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        raise RevisionError("git is not installed") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise RevisionError(f"git cannot name the commit of {root}: {done.stderr.strip()}")
    return done.stdout.strip()
