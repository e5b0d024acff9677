# ==============================================================================
# conftest.py : shared helpers of the generator tests
# ==============================================================================
import klayout.db as kdb
import pytest

from tahlib import tech
from tahlib.draw import Canvas


def region(canvas, name):
    return canvas.region(name)


def polygons(reg):
    return [p for p in reg.each()]


def um(value):
    return value * tech.DBU


@pytest.fixture
def canvas():
    return Canvas("test")


def gates(canvas):
    """Gate areas: poly over diffusion, one polygon a finger."""
    return (canvas.region("poly") & canvas.region("diff")).merged()


__all__ = ["region", "polygons", "um", "gates", "kdb"]
