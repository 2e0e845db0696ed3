import math
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

from ..spice import SimulationError, read_waveform

IMPEDANCE_OHM = 50.0
LOW_EDGE_HZ = 3e9
HIGH_EDGE_HZ = 10e9
ORDER = 5
STEP_S = 0.5e-12
RESOLUTION_HZ = 10e6
# above this the filter passes less than 1e-13 of the power (fifth-order skirt from 10 GHz), so its network is
# taken as open there; it is a fifth of the grid, and the network over the whole grid took a second a run
FILTER_CEILING_HZ = 200e9


def butterworth(order):
    """Element values g1..gn of the Butterworth low-pass prototype, 1 ohm and 1 rad/s."""
    return [2 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def ladder():
    """Elements from port 1 to port 2 as (kind, value in H or F): Butterworth high-pass, then low-pass, at 50 ohm."""
    elements = []

    # high-pass at 3 GHz
    omega = 2 * math.pi * LOW_EDGE_HZ
    for k, g in enumerate(butterworth(ORDER)):
        if k % 2 == 0:
            elements.append(("shunt_inductor", IMPEDANCE_OHM / (g * omega)))
        else:
            elements.append(("capacitor", 1 / (g * IMPEDANCE_OHM * omega)))

    # low-pass at 10 GHz
    omega = 2 * math.pi * HIGH_EDGE_HZ
    for k, g in enumerate(butterworth(ORDER)):
        if k % 2 == 0:
            elements.append(("shunt_capacitor", g / (IMPEDANCE_OHM * omega)))
        else:
            elements.append(("inductor", g * IMPEDANCE_OHM / omega))
    return elements


def filter_network(frequencies_hz):
    frequencies = np.asarray(frequencies_hz, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies) & (frequencies >= 0)):
        raise SimulationError("filter frequencies must be a non-empty list of finite values of at least 0 Hz")
    media = DefinedGammaZ0(skrf.Frequency.from_f(frequencies, unit="Hz"), z0_port=IMPEDANCE_OHM)
    network = None
    for kind, value in ladder():
        element = getattr(media, kind)(value)
        network = element if network is None else network ** element
    network.name = "band-pass 3 to 10 GHz"
    return network


def _check(times_s, volts, low_hz, high_hz):
    times = np.asarray(times_s, dtype=float)
    values = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise SimulationError(f"waveform needs equal time and voltage vectors of 2 or more points, "
                              f"not {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SimulationError("waveform has non-finite values")
    if np.any(np.diff(times) <= 0):
        raise SimulationError("waveform time does not increase")
    if not 0 <= low_hz < high_hz < 0.5 / STEP_S:
        raise SimulationError(f"band {low_hz:g} Hz to {high_hz:g} Hz is not 0 <= low < high < {0.5 / STEP_S:g} Hz")
    return times, values


def _spectrum(times, values):
    """Positive frequencies and the voltage spectrum of the pulse resampled every STEP_S."""
    count = int(math.floor((times[-1] - times[0]) / STEP_S)) + 1
    grid = times[0] + STEP_S * np.arange(count)

    # take the level at the start of the record as rest; a dc level over a finite record would count as energy
    # below the band
    samples = np.interp(grid, times, values) - values[0]

    # zero-pad so the record holds the filter's ringing without wrapping and the bins resolve the band edges
    length = 1 << math.ceil(math.log2(max(8 * count, 1 / (STEP_S * RESOLUTION_HZ))))
    spectrum = np.fft.rfft(samples, length) * STEP_S
    return np.fft.rfftfreq(length, STEP_S), spectrum


def _share(frequencies, density, low_hz, high_hz):
    total = np.trapezoid(density, frequencies)
    if total <= 0:
        raise SimulationError("waveform carries no energy")
    inside = (frequencies > low_hz) & (frequencies < high_hz)
    edges = np.interp([low_hz, high_hz], frequencies, density)
    band = np.trapezoid(np.concatenate(([edges[0]], density[inside], [edges[1]])),
                        np.concatenate(([low_hz], frequencies[inside], [high_hz])))
    return float(band / total)


def ideal_band_share(times_s, volts, low_hz=LOW_EDGE_HZ, high_hz=HIGH_EDGE_HZ):
    times, values = _check(times_s, volts, low_hz, high_hz)
    frequencies, spectrum = _spectrum(times, values)
    return _share(frequencies, np.abs(spectrum) ** 2, low_hz, high_hz)


def band_share(times_s, volts, low_hz=LOW_EDGE_HZ, high_hz=HIGH_EDGE_HZ, ceiling_hz=FILTER_CEILING_HZ):
    """Energy of the filtered pulse between low_hz and high_hz over its whole energy."""
    times, values = _check(times_s, volts, low_hz, high_hz)
    frequencies, spectrum = _spectrum(times, values)

    # the bench measures v(out) across a matched 50 ohm load, so it is the wave incident on the filter and S21 is
    # its voltage transfer into the 50 ohm antenna
    transfer = np.zeros(frequencies.shape, dtype=complex)
    below = frequencies <= ceiling_hz
    transfer[below] = filter_network(frequencies[below]).s[:, 1, 0]
    return _share(frequencies, np.abs(spectrum * transfer) ** 2, low_hz, high_hz)
