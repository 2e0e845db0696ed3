import math

from .. import SizingError

WRITE = "sky130_fd_pr__pfet_01v8_hvt"
READ = "sky130_fd_pr__nfet_01v8_lvt"
CAPACITOR = READ

# word-line levels, ports of the block
WWL_LOW = -0.5
RWL_LOW = 0.3
WRITE_TIME = 100e-9

# read window after rwl falls, and the band where the column's sense inverter must trip, as shares of vdd
EARLY = 50e-9
LATE = 8e-6
SENSE_LOW = 0.55
SENSE_HIGH = 0.70

# the read bit line beyond the drains of its eight read devices: wiring, precharge and sense inverter
ROWS = 8
BITLINE_FF = 8.0

# SkyWater SKY130 PDK documentation, "Device Details", section "1.8V high-VT PMOS FET", operating voltages
# where the SPICE models are valid: |VGS| and |VDS| up to 1.95 V, and the source at most 0.1 V above the well
GATE_RATING = 1.95
SOURCE_ABOVE_WELL = 0.1

# how far the rising wwl may push a stored one above vdd; the column is characterised with its unselected ones
# at this level, and the sizing holds every cell to it
ONE_ABOVE = 0.05


class RatingError(SizingError):
    pass


def gate_to_well(corners, low=WWL_LOW, rating=GATE_RATING):
    """The write device's gate-to-well voltage, vdd less the write word line's low level, at the corner of
    highest vdd; raises when it exceeds the rating."""
    if not corners:
        raise RatingError("no corners to hold the gate-to-well voltage at")
    worst = None
    for corner in corners:
        try:
            name, vdd = corner["name"], corner["vdd"]
        except (KeyError, TypeError):
            raise RatingError(f"corner {corner!r} has no name or vdd") from None
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd):
            raise RatingError(f"corner {name}: vdd {vdd!r} is not a number")
        if worst is None or vdd > worst[1]:
            worst = (name, float(vdd))
    if isinstance(low, bool) or not isinstance(low, (int, float)) or not math.isfinite(low):
        raise RatingError(f"write word line low level {low!r} is not a number")
    name, vdd = worst
    stress = vdd - low
    if stress > rating + 1e-12:
        raise RatingError(f"gate-to-well voltage {stress:.3f} V at {name} (vdd {vdd:g} V, wwl low {low:g} V) "
                          f"exceeds the {rating:g} V rating")
    return {"corner": name, "volts": stress, "margin": rating - stress}
