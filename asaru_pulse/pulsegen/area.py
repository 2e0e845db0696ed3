from .. import sizing as sizing_module

# kit device cells
CONTACT_TO_CONTACT = 0.29
DRIVER_PAD = 0.39

# placement in layout/pulsegen.tcl
GAP = 0.6
MARGIN = 0.6
CAP_PAST_SOURCE = 0.4
VCTRL_PAST_SHUNT = 0.6
DRIVER_PAST_STRAP = 1.0
CAP_DROP = 0.8

# rows from the bottom: vss rail and track, n row, channel, p row, vdd rail
BELOW_N_ROW = 0.48 + 0.30 + 0.30
CHANNEL = 1.2
ABOVE_P_ROW = 0.25 + 0.58

# the gds writer grows the psd of the vss tap 0.125 um into psdm, 0.03 um below the rail
IMPLANT_BELOW = 0.03

# n implant past a diffusion, diffusion past its last contact's centre, and nsdm spacing (nsdm.1)
IMPLANT = 0.125
DIFFUSION_PAST_CONTACT = 0.145
IMPLANT_SPACING = 0.38

# Magic writes the thick-oxide marker of a 3.3 V shunt 0.185 um past its diffusion and at least 0.84 um across;
# the marker keeps 0.18 um from the inverter's diffusion (diff/tap.23) and 0.7 um from the n-well (hvi.5), whose
# edge lies 0.5 um below the p row
MARKER_PAST_DIFFUSION = 0.185
MARKER_WIDTH = 0.84
MARKER_TO_DIFFUSION = 0.18
MARKER_TO_WELL = 0.7
WELL_BELOW_P_ROW = 0.5


# the kit draws a half-grid length or finger width 0.005 um longer; the estimate keeps the asked sizes,
# which keeps it smooth and leaves it at most 0.005 um short a finger
def pitch(device):
    return device["l"] + CONTACT_TO_CONTACT


def span(device):
    return device["nf"] * pitch(device)


def finger(device):
    return device["w"] / device["nf"]


def pair(stage):
    return max(span(stage["n"]), span(stage["p"]))


def thick_shunt(delay):
    return sizing_module.shunt_device(delay) != "lvt"


def shunt_gap(delay):
    if not thick_shunt(delay):
        return GAP
    return max(GAP, 2 * DIFFUSION_PAST_CONTACT + MARKER_PAST_DIFFUSION + MARKER_TO_DIFFUSION)


def shunt_drop(delay):
    """How far a 3.3 V shunt hangs below the n row's top to keep its marker clear of the n-well."""
    if not thick_shunt(delay):
        return 0.0
    marker = max(MARKER_PAST_DIFFUSION, (MARKER_WIDTH - finger(delay["shunt"])) / 2)
    return max(0.0, marker + MARKER_TO_WELL - (CHANNEL - WELL_BELOW_P_ROW))


def tail(delay):
    # the shunt and its vctrl drop or the capacitor, whichever ends later
    return max(span(delay["cap"]) + CAP_PAST_SOURCE - pitch(delay["n"]),
               shunt_gap(delay) + span(delay["shunt"]) + VCTRL_PAST_SHUNT)


def shunt_depth(delay):
    # the inverter's nMOS or the shunt, whichever reaches lower
    return max(finger(delay["n"]), finger(delay["shunt"]) + shunt_drop(delay))


def stage_pitch(delay):
    return pair(delay) + tail(delay) + GAP


def cap_clearance(sizing):
    """How far the NAND moves right to keep a full implant spacing from the last capacitor, where their n
    implants overlap by less than that spacing."""
    delay = sizing["delay"]
    overlap = finger(sizing["nand"]["n"]) - shunt_depth(delay) - CAP_DROP + 2 * IMPLANT
    if overlap >= IMPLANT_SPACING:
        return 0.0
    cap_contact = span(delay["cap"]) + CAP_PAST_SOURCE - pitch(delay["n"])
    clear = cap_contact + 2 * (DIFFUSION_PAST_CONTACT + IMPLANT) + IMPLANT_SPACING
    return max(0.0, clear - tail(delay) - GAP)


def width(sizing):
    delay = sizing["delay"]
    nand = 2 * pair(sizing["nand"]) + GAP
    buffers = sum(GAP + pair(buffer) for buffer in sizing["buffer"])
    return (MARGIN + delay["stages"] * stage_pitch(delay) + cap_clearance(sizing) + nand + buffers + DRIVER_PAST_STRAP
            + span(sizing["driver"]) + MARGIN)


# the capacitor hangs below the inverter and shunt; the driver's gate pads sit below its fingers
def n_depth(sizing):
    delay = sizing["delay"]
    return max(
        shunt_depth(delay) + CAP_DROP + finger(delay["cap"]),
        finger(sizing["nand"]["n"]),
        finger(sizing["driver"]) + DRIVER_PAD,
        *(finger(buffer["n"]) for buffer in sizing["buffer"]),
    )


def p_height(sizing):
    delay = sizing["delay"]
    return max(finger(delay["p"]), finger(sizing["nand"]["p"]),
               *(finger(buffer["p"]) for buffer in sizing["buffer"]))


def height(sizing):
    return IMPLANT_BELOW + BELOW_N_ROW + n_depth(sizing) + CHANNEL + p_height(sizing) + ABOVE_P_ROW


def bounding_box(sizing):
    sizing_module.check(sizing)
    width_um = width(sizing)
    height_um = height(sizing)
    return {"width_um": width_um, "height_um": height_um, "area_um2": width_um * height_um}
