import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from asaru_pulse.pulsegen.spectrum import band_share, filter_network, ideal_band_share, read_waveform
from asaru_pulse.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases/spectrum"

# fifth-order butterworth, g = 0.618, 1.618, 2, 1.618, 0.618, scaled by hand to 50 ohm
LADDER = [
    # high-pass at 3 GHz
    ("shunt", "L", 4.292e-9), ("series", "C", 6.558e-13), ("shunt", "L", 1.326e-9), ("series", "C", 6.558e-13),
    ("shunt", "L", 4.292e-9),
    # low-pass at 10 GHz
    ("shunt", "C", 1.967e-13), ("series", "L", 1.288e-9), ("shunt", "C", 6.366e-13), ("series", "L", 1.288e-9),
    ("shunt", "C", 1.967e-13),
]


def hand_s21(frequency):
    omega = 2 * math.pi * frequency
    matrix = np.eye(2, dtype=complex)
    for place, kind, value in LADDER:
        impedance = 1j * omega * value if kind == "L" else 1 / (1j * omega * value)
        step = [[1, impedance], [0, 1]] if place == "series" else [[1, 0], [1 / impedance, 1]]
        matrix = matrix @ np.array(step)
    (a, b), (c, d) = matrix
    return 2 / (a + b / 50 + c * 50 + d)


def gaussian(fwhm, centre=0.0, span=8):
    sigma = fwhm / (2 * math.sqrt(2 * math.log(2)))
    times = np.arange(0, 2 * span * sigma, 1e-12)
    envelope = np.exp(-0.5 * ((times - span * sigma) / sigma) ** 2)
    return times, envelope * np.cos(2 * math.pi * centre * (times - span * sigma)), sigma


def erf_share(sigma, low, high, centre=0.0):
    """Share of |V(f)|^2 = exp(-(2 pi sigma (f - centre))^2) over f >= 0 that lies between low and high."""
    k = 2 * math.pi * sigma
    return (math.erf(k * (high - centre)) - math.erf(k * (low - centre))) / (1 + math.erf(k * centre))


def decibels(value):
    return 20 * math.log10(abs(value))


def test_filter_is_the_hand_ladder():
    frequencies = [1e9, 3e9, 6e9, 10e9, 20e9]
    network = filter_network(frequencies)
    assert network.nports == 2
    assert np.allclose(network.z0, 50)
    for frequency, s21 in zip(frequencies, network.s[:, 1, 0]):
        assert decibels(s21) == pytest.approx(decibels(hand_s21(frequency)), abs=0.05)


def test_filter_pass_band_and_skirts():
    s21 = [decibels(value) for value in filter_network([1e9, 3e9, 6e9, 10e9, 20e9]).s[:, 1, 0]]
    assert s21[0] < -45
    assert -3.5 < s21[1] < -2.5
    assert s21[2] > -1
    assert -3.5 < s21[3] < -2.5
    assert s21[4] < -28


@pytest.mark.parametrize("fwhm", [100e-12, 300e-12])
def test_ideal_share_of_a_gaussian_by_hand(fwhm):
    times, volts, sigma = gaussian(fwhm)
    assert ideal_band_share(times, volts) == pytest.approx(erf_share(sigma, 3e9, 10e9), rel=0.02)


def test_filtered_share_of_a_gaussian_by_hand():
    times, volts, sigma = gaussian(100e-12)

    def density(frequency):
        return math.exp(-(2 * math.pi * sigma * frequency) ** 2) * abs(hand_s21(frequency)) ** 2

    band = quad(density, 3e9, 10e9)[0]
    total = quad(density, 0, 3e9)[0] + band + quad(density, 10e9, 200e9, limit=200)[0]
    assert band / total == pytest.approx(0.872, abs=0.005)
    assert band_share(times, volts) == pytest.approx(band / total, rel=0.01)


def test_ngspice_waveform_by_hand():
    times, volts = read_waveform(CASES / "gaussian.txt")
    sigma = 100e-12 / (2 * math.sqrt(2 * math.log(2)))
    assert ideal_band_share(times, volts) == pytest.approx(erf_share(sigma, 3e9, 10e9), rel=0.02)


def test_pulse_inside_the_band_keeps_its_share():
    times, volts, sigma = gaussian(200e-12, centre=6.5e9)
    ideal = ideal_band_share(times, volts)
    assert ideal == pytest.approx(erf_share(sigma, 3e9, 10e9, 6.5e9), rel=0.02)
    assert band_share(times, volts) == pytest.approx(ideal, abs=0.01)


def test_wide_pulse_has_a_much_smaller_share():
    narrow = band_share(*gaussian(100e-12)[:2])
    wide = band_share(*gaussian(1e-9)[:2])
    assert narrow > 0.8
    assert wide < 1e-3 * narrow


@pytest.mark.parametrize("centre, inside", [(3.3e9, True), (2.7e9, False), (9.7e9, True), (10.3e9, False)])
def test_tone_just_either_side_of_an_edge(centre, inside):
    share = ideal_band_share(*gaussian(4e-9, centre=centre)[:2])
    assert share > 0.99 if inside else share < 0.01


@pytest.mark.parametrize("low, high", [(10e9, 3e9), (3e9, 3e9), (-1e9, 10e9), (3e9, 1e12)])
def test_band_out_of_order_or_range_fails(low, high):
    times, volts, _ = gaussian(100e-12)
    with pytest.raises(SimulationError, match="band"):
        band_share(times, volts, low, high)
    with pytest.raises(SimulationError, match="band"):
        ideal_band_share(times, volts, low, high)


def test_rest_level_is_not_energy():
    times, volts, _ = gaussian(100e-12)
    assert ideal_band_share(times, 1.2 - 0.2 * volts) == pytest.approx(ideal_band_share(times, volts), rel=1e-6)


def test_flat_waveform_fails():
    with pytest.raises(SimulationError, match="no energy"):
        ideal_band_share([0, 1e-9, 2e-9], [0.3, 0.3, 0.3])


@pytest.mark.parametrize("name", ["plain.txt", "named.txt"])
def test_waveform_formats(name):
    times, volts = read_waveform(CASES / name)
    assert times.tolist() == [0, 1e-12, 2e-12]
    assert volts.tolist() == [0, 0.5, 1]


def test_first_vector_is_read_of_several():
    times, volts = read_waveform(CASES / "gaussian.txt")
    assert len(times) == 508
    assert volts.max() == pytest.approx(1, rel=1e-3)
    assert times[np.argmax(volts)] == pytest.approx(500e-12, abs=2e-12)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "No such file"),
    ("empty.txt", "no waveform"),
    ("header_only.txt", "no waveform"),
    ("garbled.txt", "unreadable line"),
    ("backwards.txt", ":3: time does not increase"),
    ("repeated_time.txt", ":3: time does not increase"),
    ("nonfinite.txt", "non-finite"),
    ("ragged.txt", "expected 4 columns"),
    ("one_column.txt", "at least 2"),
])
def test_bad_waveform_fails_with_its_path(name, message):
    with pytest.raises(SimulationError, match=message) as error:
        read_waveform(CASES / name)
    assert str(CASES / name) in str(error.value)


@pytest.mark.parametrize("fwhm", [100e-12, 250e-12, 600e-12])
def test_the_filter_ceiling_leaves_the_share_as_the_whole_grid_gives_it(fwhm):
    times, volts = gaussian(fwhm)[:2]
    whole = band_share(times, volts, ceiling_hz=math.inf)
    assert band_share(times, volts) == pytest.approx(whole, rel=1e-9)


def test_the_filter_ceiling_on_an_ngspice_pulse():
    times, volts = read_waveform(CASES / "gaussian.txt")
    assert band_share(times, volts) == pytest.approx(band_share(times, volts, ceiling_hz=math.inf), rel=1e-9)
