# ==============================================================================
# tech.py : SKY130 layers, rules and device names
# ==============================================================================
"""Layer numbers and the subset of SKY130 rules that the generators use.

Rule names and values are those of the SkyWater SKY130 PDK documentation,
chapter Periphery Rules, in the sections named beside each group.  Layer
numbers are those of the same documentation, chapter GDS Layers Information.
"""

import math

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------
KIT = "sky130"
KITS = ("sky130",)
GRID = 0.005
DBU = 0.001


class TechError(ValueError):
    """A request that the kit or its rules do not allow."""


def check_kit(name):
    if name not in KITS:
        raise TechError(f"unknown kit '{name}': tahlib draws for {', '.join(KITS)} only")
    return name


# ------------------------------------------------------------------------------
# GDS layers (GDS Layers Information)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell":      (64, 20),
    "nwell_pin":  (64, 16),
    "nwell_lbl":  (64, 5),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "li":         (67, 20),
    "li_pin":     (67, 16),
    "li_lbl":     (67, 5),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_pin":   (68, 16),
    "met1_lbl":   (68, 5),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_pin":   (69, 16),
    "met2_lbl":   (69, 5),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "met3_pin":   (70, 16),
    "met3_lbl":   (70, 5),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "met4_pin":   (71, 16),
    "met4_lbl":   (71, 5),
    "via4":       (71, 44),
    "met5":       (72, 20),
    "met5_pin":   (72, 16),
    "met5_lbl":   (72, 5),
    "capm":       (89, 44),
    "urpm":       (79, 20),
    "polyres":    (66, 13),
    "prbndry":    (235, 4),
}

METALS = ("li", "met1", "met2", "met3", "met4", "met5")

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------
RULES = {
    # difftap: diffusion and tap
    "diff_width":          0.15,   # difftap.1
    "fet_width":           0.42,   # difftap.2, least transistor width
    "difftap_space":       0.27,   # difftap.3
    "tap_nwell_enclosure": 0.18,   # difftap.10
    "pdiff_nwell_enclosure": 0.18, # difftap.8
    "ndiff_nwell_space":   0.34,   # difftap.9
    "ptap_nwell_space":    0.13,   # difftap.11

    # nwell
    "nwell_width":         0.84,   # nwell.1
    "nwell_space":         1.27,   # nwell.2a

    # poly
    "poly_width":          0.15,   # poly.1a, least gate length
    "poly_space":          0.21,   # poly.2
    "poly_diff_space":     0.075,  # poly.4
    "diff_poly_extension": 0.25,   # poly.7
    "poly_endcap":         0.13,   # poly.8

    # licon
    "licon_size":          0.17,   # licon.1
    "licon_space":         0.17,   # licon.2
    "diff_licon_enclosure": 0.04,  # licon.5a
    "diff_licon_enclosure_end": 0.06,  # licon.5c
    "tap_licon_enclosure": 0.12,   # licon.7, in one direction
    "poly_licon_enclosure": 0.05,  # licon.8
    "poly_licon_enclosure_end": 0.08,  # licon.8a
    "licon_gate_space":    0.055,  # licon.11
    "poly_licon_diff_space": 0.19, # licon.14
    "npc_licon_enclosure": 0.10,   # licon.15
    "npc_width":           0.27,   # npc.1

    # implants
    "implant_width":       0.38,   # nsd.1, psd.1
    "implant_space":       0.38,   # nsd.2, psd.2
    "implant_enclosure":   0.125,  # nsd.5a, psd.5a

    # li1
    "li_width":            0.17,   # li.1
    "li_space":            0.17,   # li.3
    "li_licon_enclosure_end": 0.08,  # li.5
    "li_area":             0.0561, # li.6

    # mcon and met1
    "mcon_size":           0.17,   # ct.1
    "mcon_space":          0.19,   # ct.2
    "met1_width":          0.14,   # m1.1
    "met1_space":          0.14,   # m1.2
    "met1_mcon_enclosure": 0.03,   # m1.4
    "met1_mcon_enclosure_end": 0.06,  # m1.5
    "met1_area":           0.083,  # m1.6

    # via and met2
    "via_size":            0.15,   # via.1a
    "via_space":           0.17,   # via.2
    "met1_via_enclosure":  0.055,  # via.4a
    "met1_via_enclosure_end": 0.085,  # via.5a
    "met2_width":          0.14,   # m2.1
    "met2_space":          0.14,   # m2.2
    "met2_via_enclosure":  0.055,  # m2.4
    "met2_via_enclosure_end": 0.085,  # m2.5
    "met2_area":           0.0676, # m2.6

    # via2 and met3
    "via2_size":           0.20,   # via2.1a
    "via2_space":          0.20,   # via2.2
    "met2_via2_enclosure": 0.04,   # via2.4
    "met2_via2_enclosure_end": 0.085,  # via2.5
    "met3_width":          0.30,   # m3.1
    "met3_space":          0.30,   # m3.2
    "met3_via2_enclosure": 0.065,  # m3.4
    "met3_area":           0.24,   # m3.6

    # via3 and met4
    "via3_size":           0.20,   # via3.1
    "via3_space":          0.20,   # via3.2
    "met3_via3_enclosure": 0.06,   # via3.4
    "met3_via3_enclosure_end": 0.09,  # via3.5
    "met4_width":          0.30,   # m4.1
    "met4_space":          0.30,   # m4.2
    "met4_via3_enclosure": 0.065,  # m4.3

    # via4 and met5
    "via4_size":           0.80,   # via4.1
    "via4_space":          0.80,   # via4.2
    "met4_via4_enclosure": 0.19,   # via4.4
    "met5_width":          1.60,   # m5.1
    "met5_space":          1.60,   # m5.2
    "met5_via4_enclosure": 0.31,   # m5.3

    # capm (MiM capacitor)
    "capm_width":          1.0,    # capm.1
    "met3_capm_enclosure": 0.14,   # capm.3
    "capm_via3_enclosure": 0.14,   # capm.4

    # precision poly resistor (res_xhigh_po)
    "res_width":           0.35,   # p+ poly.1a, the 0p35 device
    "res_slot_width":      0.19,   # licon.1b
    "res_slot_length":     2.0,    # licon.1c
    "res_diff_space":      0.48,   # poly.9, to poly, diff or tap
    "urpm_width":          1.27,   # urpm.1a
    "urpm_res_enclosure":  0.20,   # rpm.3
    "psdm_res_enclosure":  0.11,   # rpm.4
    "npc_res_enclosure":   0.095,  # rpm.5

    # guard rings, a rule of the ring check (tahlib.checks.rings)
    "ring_contact_pitch_max": 1.0,
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "mim":  "sky130_fd_pr__cap_mim_m3_1",
    "xres": "sky130_fd_pr__res_xhigh_po_0p35",
}


def rule(name):
    return RULES[name]


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise TechError(f"unknown layer '{name}'") from None


def snap(value):
    """Round to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round(math.ceil(steps) * GRID, 6)
