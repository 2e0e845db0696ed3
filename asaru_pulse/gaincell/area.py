from .. import sizing

# the cell is one row: the write device in its n-well at the left, then the read device, then the storage
# capacitor if the cell has one, each one finger with its gate vertical and its poly contact above the
# diffusion; cells abut in the array, so each edge keeps half of a device gap
DIFFUSION_END = sizing.DIFF_EXT
WELL_ENCLOSURE = 0.18
WELL_TO_NDIFF = 0.34
GAP = 0.6
EDGE = GAP / 2

# rows from the bottom: half of the vss rail shared with the row below, the poly end cap, the diffusion, the
# gate contacts, the two word-line tracks, and half of the vdd rail shared with the row above
RAIL_HALF = 0.24
END_CAP = 0.13
GATE_PAD = 0.39
TRACKS = 2 * 0.46


def length(device):
    return device["l"] + 2 * DIFFUSION_END


def width(cell):
    capacitor = GAP + length(cell["cap"]) if cell["cap"] else 0.0
    return (EDGE + WELL_ENCLOSURE + length(cell["write"]) + WELL_ENCLOSURE + WELL_TO_NDIFF + length(cell["read"])
            + capacitor + EDGE)


def height(cell):
    tallest = max(cell[role]["w"] for role in ("write", "read", "cap") if cell[role])
    return 2 * RAIL_HALF + END_CAP + tallest + GATE_PAD + TRACKS


def bounding_box(cell):
    width_um, height_um = width(cell), height(cell)
    return {"width_um": width_um, "height_um": height_um, "area_um2": width_um * height_um}
