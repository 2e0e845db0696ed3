import json
from pathlib import Path

import pytest

from asaru_pulse.pulsegen import specs

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ROOT / "signoff/pulsegen.limits.toml"
CASES = ROOT / "tests/cases/specs"
REPORTS = ROOT / "tests/cases/spec_reports"


# the case's limits

def test_changed_rows_of_each_case():
    assert specs.changed(CASES / "narrow_high_peak.toml", LOCKED) == ["fwhm 200 ps to 650 ps", "peak at least 140 mV"]
    assert specs.changed(CASES / "low_energy.toml", LOCKED) == ["energy at most 6 pJ"]
    assert specs.changed(LOCKED, LOCKED) == []


def test_every_case_changes_some_row():
    for path in sorted(CASES.glob("*.toml")):
        assert specs.changed(path, LOCKED), path.name


def test_a_case_without_a_locked_row_fails(tmp_path):
    text = LOCKED.read_text()
    start = text.index('name = "energy"')
    start = text.rindex("[[spec]]", 0, start)
    end = text.index("[[spec]]", start + 1)
    case = tmp_path / "case.toml"
    case.write_text(text[:start] + text[end:])
    with pytest.raises(specs.SpecError, match="no row energy"):
        specs.changed(case, LOCKED)


def test_a_garbled_case_fails(tmp_path):
    case = tmp_path / "case.toml"
    case.write_text("[[spec]\nname = ")
    with pytest.raises(specs.SpecError):
        specs.changed(case, LOCKED)


# configuration

def test_configuration_holds_the_case_and_no_fault():
    text = specs.configuration("wide_window", "tests/cases/specs/wide_window.toml", Path("build/specs/wide_window"))
    assert text.startswith('include = "tests/cases/specs/wide_window.toml"\nname = "spec_wide_window"\n')
    assert 'layout = "build/specs/wide_window/pulsegen.gds"' in text
    assert "min = 100\nmax = 1000\n" in text
    assert 'deck = "build/specs/wide_window/pulse.sp"' in text
    assert ("post = \"python3 -m asaru_pulse pulse-post --sizing build/specs/wide_window/sizing.json "
            "--limits tests/cases/specs/wide_window.toml\"") in text
    assert "[[fault]]" not in text and "signoff/pulsegen.limits.toml" not in text


def test_configuration_of_a_case_without_a_fwhm_window_fails(tmp_path):
    case = tmp_path / "case.toml"
    case.write_text(LOCKED.read_text().replace("min = 150\n", "", 1))
    with pytest.raises(specs.SpecError, match="both bounds"):
        specs.configuration("case", case, tmp_path)


def test_pulse_deck_reads_the_cases_window(tmp_path):
    text = specs.pulse_deck(Path("build/specs/case"), ROOT / "benches/pulse.sp")
    assert ".include $ROOT/build/specs/case/pulse_window.spice" in text
    assert "build/pulsegen/" not in text


def test_pulse_deck_without_the_include_fails(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(specs.SpecError, match="one include"):
        specs.pulse_deck(tmp_path, deck)


# the sign-off report

def report(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return path


def test_worst_row_of_the_default_sign_off():
    # fwhm_mismatch 182.896 ps against its 150 ps minimum is 21.9 % inside, the least of the rows
    row, corner, slack = specs.worst_row(REPORTS / "default.json", LOCKED)
    assert (row, corner) == ("fwhm_mismatch", "ff_m40_1v32")
    assert slack == pytest.approx((182.896 - 150) / 150)


@pytest.mark.parametrize("first, second", [(120.0, 130.0), (130.0, 120.0)])
def test_worst_row_picks_the_least_slack_in_either_order(tmp_path, first, second):
    items = [{"name": "peak", "text": f"{first} mV (at least 100) at ss_85_1v08"},
             {"name": "energy", "text": f"{20 - (second - 100) / 5:g} pJ (at most 20) at ff_85_1v32"}]
    row, corner, slack = specs.worst_row(report(tmp_path, items), LOCKED)
    assert slack == pytest.approx(min(first - 100, second - 100) / 100)
    assert row == ("peak" if first < second else "energy")


def test_the_far_end_of_a_range_sets_the_slack_without_a_corner(tmp_path):
    items = [{"name": "fwhm", "text": "200 ps (at least 150, at most 700) at ff_m40_1v32; 19 values from 200 to 690"}]
    assert specs.worst_row(report(tmp_path, items), LOCKED) == ("fwhm", "-", pytest.approx(10 / 700))


def test_a_row_just_past_its_bound_reads_negative(tmp_path):
    items = [{"name": "peak", "text": "99.9 mV (at least 100) at ss_85_1v08"}]
    assert specs.worst_row(report(tmp_path, items), LOCKED)[2] == pytest.approx(-0.001)


@pytest.mark.parametrize("items, message", [
    ([{"name": "peak", "text": "about 120 mV at ss_85_1v08"}], "unreadable item peak"),
    ([{"name": "peak", "text": "1e999 mV (at least 100) at ss_85_1v08"}], "not finite"),
    ([{"name": "ook", "text": "0 (at most 0) at tt_27_1v20"}], "no spec row with a bound"),
])
def test_a_bad_report_fails(tmp_path, items, message):
    with pytest.raises(specs.SpecError, match=message):
        specs.worst_row(report(tmp_path, items), LOCKED)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no spec items"):
        specs.worst_row(tmp_path / "absent.json", LOCKED)


# the mismatch draw

def test_score_counts_the_samples_inside_the_window():
    result = specs.score([150e-12, 149.9e-12, 700e-12, 700.1e-12, 400e-12], 150, 700)
    assert result == {"samples": 5, "inside": 3, "least_ps": pytest.approx(149.9), "greatest_ps": pytest.approx(700.1)}


@pytest.mark.parametrize("widths", [[], [1e-10, float("nan")], [1e-10, 0.0]])
def test_a_garbled_draw_fails(widths):
    with pytest.raises(specs.SpecError):
        specs.score(widths, 150, 700)


@pytest.mark.parametrize("order", [1, -1])
def test_window_corners_are_the_narrowest_and_the_widest(tmp_path, order):
    widths = {"tt_27_1v20": 300.0, "ff_m40_1v32": 200.0, "ss_85_1v08": 500.0}
    items = list(widths.items())[::order]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"predicted": {corner: {"pulse.fwhm0_ps": width} for corner, width in items}}))
    assert specs.window_corners(path) == ["ff_m40_1v32", "ss_85_1v08"]


# the search behind a refusal

def fake_size(least, other=None):
    def size(case_path, tables, margin, wiring=None, report=None, delay_stages=(), buffer_stages=()):
        assert margin == 0.0
        pair = (delay_stages[0], buffer_stages[0])
        margins = {("fwhm", "max", "ss_85_1v08"): least[pair][0]}
        if other:
            margins[("peak", "min", "ss_85_1v08")] = other[pair]
        return {"sizing": {"same": least[pair][1]}, "margins": margins, "failing": []}
    return size


@pytest.mark.parametrize("flip", [False, True])
def test_candidates_are_the_nearest_three_in_either_order(flip):
    slacks = [-0.02, 0.01, -0.10, -0.05]
    if flip:
        slacks = slacks[::-1]
    least = {pair: (slack, index) for index, (pair, slack) in enumerate(zip(specs.SEARCH_PAIRS, slacks))}
    chosen = specs.candidates(CASES / "narrow_window.toml", size=fake_size(least))
    got = [min(item["margins"].values()) for item in chosen]
    assert got == sorted(slacks, reverse=True)[:3]


@pytest.mark.parametrize("flip", [False, True])
def test_candidates_rank_by_the_least_slack_of_their_bounds(flip):
    # each candidate's peak lies far inside, so only its least slack, the fwhm's, may rank it
    slacks = [-0.02, 0.01, -0.10, -0.05]
    others = [0.50, 0.05, 0.90, 0.30]
    if flip:
        slacks, others = slacks[::-1], others[::-1]
    least = {pair: (slack, index) for index, (pair, slack) in enumerate(zip(specs.SEARCH_PAIRS, slacks))}
    other = dict(zip(specs.SEARCH_PAIRS, others))
    chosen = specs.candidates(CASES / "narrow_window.toml", size=fake_size(least, other))
    got = [item["margins"][("fwhm", "max", "ss_85_1v08")] for item in chosen]
    assert got == sorted(slacks, reverse=True)[:3]


def test_candidates_that_repeat_count_once_and_too_few_fail():
    least = {pair: (-0.01 * index, 0 if index < 3 else 1) for index, pair in enumerate(specs.SEARCH_PAIRS)}
    with pytest.raises(specs.SpecError, match="2 different candidates, fewer than 3"):
        specs.candidates(CASES / "narrow_window.toml", size=fake_size(least))


def test_failed_rows_of_a_report(tmp_path):
    items = [{"name": "peak", "status": "fail", "text": "90 mV (at least 100) at ss_85_1v08"},
             {"name": "fwhm", "status": "pass", "text": "200 ps (at least 150, at most 700) at ff_m40_1v32"}]
    assert specs.failed_rows(report(tmp_path, items)) == ["peak"]
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(specs.SpecError):
        specs.failed_rows(tmp_path / "bad.json")


# listed misses

def test_committed_miss_list_reads():
    specs.read_misses(ROOT / "tests/cases/spec_misses.toml")


@pytest.mark.parametrize("text, message", [
    ('[[miss]]\nname = "a"\nkind = "other"\nrow = "peak"\ncorner = "x"\nreason = "r"\n', "kind 'other'"),
    ('[[miss]]\nname = "a"\nkind = "refused"\nrow = "peak"\ncorner = "x"\n', "expected"),
    ('[[miss]]\nname = "a"\nkind = "refused"\nrow = ""\ncorner = "x"\nreason = "r"\n', "empty field"),
    ('[[miss]]\nname = "a"\nkind = "refused"\nrow = "p"\ncorner = "x"\nreason = "r"\n' * 2, "listed twice"),
    ("[[miss]\n", ""),
])
def test_a_bad_miss_list_fails(tmp_path, text, message):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    with pytest.raises(specs.SpecError, match=message):
        specs.read_misses(path)


def test_judge_lists_unlisted_failures_and_spares_listed_ones():
    results = [{"case": "a", "answer": "sized", "verdict": "FAIL"}, {"case": "b", "answer": "sized", "verdict": "PASS"},
               {"case": "c", "answer": "refused"}, {"case": "d", "answer": "sized", "verdict": "FAIL"}]
    searched = [{"case": "c", "verdict": "FAIL"}, {"case": "c", "verdict": "PASS"}, {"case": "e", "verdict": "FAIL"}]
    misses = {"d": {"kind": "sign-off"}}
    assert specs.judge(results, searched, misses) == [
        "a: the returned sizing is not signed off (FAIL)", "c: refused, but the search signed off a candidate"]
    assert specs.judge(results, searched, {"a": {"kind": "sign-off"}, "c": {"kind": "refused"},
                                           "d": {"kind": "sign-off"}}) == []


@pytest.mark.parametrize("samples, decks", [(300, [(30, seed) for seed in range(1, 11)]), (31, [(30, 1), (1, 2)]),
                                            (2, [(2, 1)])])
def test_a_draw_is_split_into_decks_of_their_own_seed(samples, decks):
    assert specs.draw_decks(samples, copies=30) == decks


def test_a_draw_runs_one_sample_a_deck_by_default():
    assert specs.draw_decks(300) == [(1, seed) for seed in range(1, 301)]


def test_a_draw_of_one_sample_fails():
    with pytest.raises(specs.SpecError, match="2 samples"):
        specs.draw_decks(1)


def test_a_draw_without_the_extracted_netlist_fails(tmp_path):
    with pytest.raises(specs.SpecError, match="no extracted netlist of case"):
        specs.extracted("case", tmp_path)
