import re
from pathlib import Path

import pytest

from asaru_pulse import render, window
from asaru_pulse.spice import corners, run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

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
