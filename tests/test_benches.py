import math
import re
import subprocess
from pathlib import Path

import pytest

from asaru_pulse.pulsegen import ook, render, window
from asaru_pulse.pulsegen.spectrum import read_waveform
from asaru_pulse.spice import corner_header, corners, figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
MODULATOR = ROOT / "rtl/ook_modulator.v"
OOK_FIGURES = {"bit_errors": (0, 16), "one_peak_mv": (10, 1200), "zero_peak_mv": (-100, 1200),
               "pulses_outside_frame": (0, 100)}

# each figure at tt_27_1v20 must fall in a range that only its own unit explains
FIGURES = {
    "pulse": {"fwhm0_ps": (20, 5000), "tuning_ratio": (1.0, 10.0), "peak_mv": (10, 1200)},
    "energy": {"energy_pj": (0.2, 200)},
    "idle": {"idle_ua": (1e-4, 100)},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The rendered netlist and the pulse bench's window, under a root of their own."""
    root = tmp_path_factory.mktemp("root")
    case = ROOT / "tests/cases/valid.json"
    netlist = render.render(case, root / "build/pulsegen")
    window.write(case, ROOT / "signoff/pulsegen.limits.toml", ROOT / "data/characterisation", ROOT / "data/wiring.json",
                 root / "data/model_error.json", root / "build/pulsegen/pulse_window.spice", "test")
    return root, netlist


@pytest.mark.parametrize("bench", sorted(FIGURES))
def test_bench_prints_figures_in_their_units(bench, built, tmp_path):
    root, netlist = built
    corner = corners(ROOT / "signoff/pulsegen.limits.toml")["tt_27_1v20"]
    values = run_deck(BENCHES / f"{bench}.sp", netlist, corner, tmp_path, list(FIGURES[bench]), root=root)
    for name, (low, high) in FIGURES[bench].items():
        assert low <= values[name] <= high, f"{bench}.{name} = {values[name]}"


@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.name)
def test_every_transient_states_its_maximum_step(deck):
    for line in deck.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            assert len(words) >= 5, f"{deck.name}: {line.strip()} has no maximum step"


@pytest.fixture(scope="module")
def ook_root(built):
    """The rendered netlist's root, with the d_cosim library that make builds from the Verilog source."""
    root, netlist = built
    result = subprocess.run(["make", "-s", "ook"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make ook failed, so the ook bench cannot run:\n{result.stdout}{result.stderr}")
    library = ROOT / "build/ook/ook_modulator.so"
    if not library.is_file():
        pytest.fail(f"{library} is missing after make ook")
    (root / "build/ook").mkdir(parents=True, exist_ok=True)
    link = root / "build/ook/ook_modulator.so"
    if not link.exists():
        link.symlink_to(library)
    return root, netlist


def test_ook_bench_prints_figures_in_their_units(ook_root, tmp_path):
    root, netlist = ook_root
    corner = corners(LIMITS)["tt_27_1v20"]
    run_deck(BENCHES / "ook.sp", netlist, corner, tmp_path, [], root=root)
    values = figures(ook.post(tmp_path, LIMITS, MODULATOR), list(OOK_FIGURES), "ook-post")
    for name, (low, high) in OOK_FIGURES.items():
        assert low <= values[name] <= high, f"ook.{name} = {values[name]}"
    assert values["bit_errors"] == int(values["bit_errors"])


def test_ook_count_agrees_with_meas_crossings(ook_root, tmp_path):
    """Rising crossings of the threshold found by ngspice's meas, placed in their bits, against the count of
    asaru_pulse.pulsegen.ook on the waveforms of the same run, at tt_27_1v20."""
    root, netlist = ook_root
    bits = ook.frame(MODULATOR)
    level = ook.threshold(LIMITS)
    tries = 2 * len(bits)

    # each meas past the last crossing fails with an error line, which this run expects
    lines = (BENCHES / "ook.sp").read_text().replace("$ROOT", str(root)).splitlines()
    deck = []
    for line in lines:
        deck.append(line)
        match = re.match(r"wrdata ook_out(\d)\.txt v\(out\)", line.strip())
        if match:
            setting = match.group(1)
            deck += [f"meas tran rise{setting}_{k} when v(out)={level} rise={k}" for k in range(1, tries + 1)]
    corner = corners(LIMITS)["tt_27_1v20"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(f"{deck[0]}\n{corner_header(corner)}.include {netlist}\n"
                                     + "\n".join(deck[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]

    for setting, waveform in ook.WAVEFORMS.items():
        number = setting[-1]
        found = re.findall(rf"^rise{number}_(\d+)\s*=\s*(\S+)", log, re.MULTILINE)
        failed = re.findall(rf"^Error: measure\s+rise{number}_(\d+)", log, re.MULTILINE)
        indices = [int(index) for index, _ in found]
        assert indices == list(range(1, len(found) + 1)), f"{setting}: meas found rises {indices}"
        assert sorted(int(index) for index in failed) == list(range(len(found) + 1, tries + 1))

        crossings = [0] * len(bits)
        for _, time in found:
            place = math.floor((float(time) - ook.FRAME_START_S) / ook.BIT_PERIOD_S)
            assert 0 <= place < len(bits), f"{setting}: a crossing at {time} s lies outside the frame"
            crossings[place] += 1
        times, volts = read_waveform(tmp_path / waveform)
        counts, _, outside = ook.count(times, volts, bits, level)
        assert crossings == counts == bits, setting
        assert outside == 0

    other = [line for line in log.splitlines()
             if line.lstrip().lower().startswith("error") and not re.match(r"Error: measure\s+rise\d_\d+", line)]
    assert not other, other
