# ==============================================================================
# regions.py : layer regions shared by the layout tests
# ==============================================================================


def gates(canvas):
    """NMOS and PMOS gates, told apart by the n-well."""
    canvas.merge()
    found = canvas.region("poly") & canvas.region("diff")
    well = canvas.region("nwell")
    return found - well, found & well
