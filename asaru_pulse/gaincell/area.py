import math

from .. import SizingError, sizing

# kit device cells, one finger with the gate contact above the diffusion, in um from the diffusion's lower left
# corner; sky130's generator draws W and L rounded up to 0.01 um
DRAWN_GRID = 0.01
DIFFUSION_END = sizing.DIFF_EXT
CONTACT_IN = 0.145
POLY_BELOW = 0.13
KIT = {
    "nfet": {"pad_above": 0.275, "poly_above": 0.44, "well_below": 0.0, "origin_above_middle": 0.155},
    "pfet": {"pad_above": 0.32, "poly_above": 0.485, "well_below": 0.31, "origin_above_middle": 0.18},
}
ROLES = {"write": "pfet", "read": "nfet", "cap": "nfet"}

# floor plan of gaincell::setup
EDGE = 0.2
RAIL = 0.48
LOWER_ROW_BASE = 0.7
CAP_GAP = 0.27
LANDING = 0.455
WELL_TO_NDIFF = 0.34
WELL_ENCLOSURE = 0.18
IMPLANT_SPACE = 0.74
POLY_SPACE = 0.21
WWL_TO_RAIL = 0.3
POLY_TO_RAIL = 0.1

# gaincell::device asks Magic for lvtn and hvtp, which are not Magic layers, and gets a 5 nm box at the device's
# origin; the estimate keeps that reading so that it follows the Tcl, where the poly term sets the row gap
ORIGIN_BOX = 0.005

# past the pitch in the GDS: the n-well over the vdd tap, and the vss tap's psdm that the writer grows below the rail
WELL_PAST_RAIL = 0.085
IMPLANT_BELOW = 0.03


def drawn(value):
    return math.ceil(round(value, 3) / DRAWN_GRID - 1e-6) * DRAWN_GRID


def geometry(role, device):
    rule = KIT[ROLES[role]]
    width = drawn(device["w"])
    length = drawn(device["l"]) + 2 * DIFFUSION_END
    return {"length": length, "width": width, "left": CONTACT_IN, "right": length - CONTACT_IN,
            "pad": width + rule["pad_above"], "poly_low": -POLY_BELOW, "poly_high": width + rule["poly_above"],
            "well_below": rule["well_below"], "origin": width / 2 + rule["origin_above_middle"]}


def number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: expected a positive number, got {value!r}")
    return float(value)


# the optimiser's bisection asks for sizes off the grid, so only what the estimate reads is checked here
def devices(cell):
    if not isinstance(cell, dict):
        raise SizingError("gain cell: expected a JSON object")
    if "cap" not in cell:
        raise SizingError("gaincell.cap: missing device (null for a cell without a capacitor)")
    found = {}
    for role in ROLES:
        device = cell.get(role)
        if role == "cap" and device is None:
            continue
        if not isinstance(device, dict):
            raise SizingError(f"gaincell.{role}: missing device")
        if device.get("nf") != 1:
            raise SizingError(f"gaincell.{role}: the cell draws one finger, got nf = {device.get('nf')!r}")
        found[role] = geometry(role, {key: number(f"gaincell.{role}.{key}", device.get(key)) for key in ("w", "l")})
    return found


def floor_plan(cell):
    """Places of the drawn cell in um, as gaincell::setup sets them. The height is that of a lone cell, before
    mirrored rows share a rail."""
    found = devices(cell)
    write, read = found["write"], found["read"]
    lower = [read] + ([found["cap"]] if "cap" in found else [])

    # lower row
    right = EDGE + read["length"]
    if "cap" in found:
        cap_x = right + CAP_GAP
        right = cap_x + found["cap"]["length"]
    n_top = LOWER_ROW_BASE + max(device["width"] for device in lower)
    lvtn_top = max(n_top - device["width"] + device["origin"] + ORIGIN_BOX for device in lower)
    poly_top = max(n_top - device["width"] + device["poly_high"] for device in lower)

    # upper row, right-aligned unless the bit lines push it further
    rbl_x = EDGE + read["left"]
    rwl_x = EDGE + read["right"]
    wbl_x = max(rwl_x + LANDING, rbl_x + LANDING + write["right"] - write["left"])
    write_x = max(wbl_x - write["right"], right - write["length"])
    width = max(right, write_x + write["length"]) + EDGE

    # row gap and vdd rail
    well_low = n_top + WELL_TO_NDIFF
    write_y = max(well_low + max(write["well_below"], WELL_ENCLOSURE),
                  lvtn_top + IMPLANT_SPACE - write["origin"],
                  poly_top + POLY_SPACE - write["poly_low"])
    wwl_y = write_y + write["pad"]
    vdd_y = max(wwl_y + WWL_TO_RAIL, write_y + write["poly_high"] + POLY_TO_RAIL)
    return {"width": width, "height": vdd_y + RAIL, "n_top": n_top, "write_x": write_x, "write_y": write_y,
            "wwl_y": wwl_y, "vdd_y": vdd_y}


def width(cell):
    return floor_plan(cell)["width"]


def height(cell):
    return floor_plan(cell)["height"] + WELL_PAST_RAIL + IMPLANT_BELOW


def bounding_box(cell):
    width_um, height_um = width(cell), height(cell)
    return {"width_um": width_um, "height_um": height_um, "area_um2": width_um * height_um}
