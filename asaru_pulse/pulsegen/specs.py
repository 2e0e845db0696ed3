import json
import math
import os
import re
import shlex
import subprocess
import time
import tomllib
from pathlib import Path

from .. import sizing as sizing_module
from ..spice import read_limits
from . import render, spread, validate, window

CASES = "tests/cases/specs"
OUT = "build/specs"
LOCKED = "signoff/pulsegen.limits.toml"
BASE = "signoff/pulsegen.toml"
MISMATCH_CORNERS = ("ss_m40_1v08", "ss_85_1v08", "ff_m40_1v32", "ff_85_1v32")
MISMATCH_SAMPLES = 30
BENCHES = {"pulse": "benches/pulse.sp", "energy": "benches/energy.sp", "idle": "benches/idle.sp",
           "ook": "benches/ook.sp"}
REPORT_COLUMNS = ["case", "changed", "answer", "verdict", "area_um2", "worst_row", "worst_corner", "worst_slack"]


class SpecError(RuntimeError):
    pass


# the case's limits

def rows_of(path):
    try:
        table = read_limits(path, SpecError)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from error
    rows = {}
    for row in table.get("spec", []):
        if "name" not in row:
            raise SpecError(f"{path}: a spec row without a name")
        rows[row["name"]] = row
    return rows


def changed(case_path, locked_path=LOCKED):
    """The rows of a case whose bounds differ from the locked file's, as 'name bounds' in the rows' order."""
    locked, case = rows_of(locked_path), rows_of(case_path)
    missing = sorted(set(locked) - set(case))
    if missing:
        raise SpecError(f"{case_path}: no row {', '.join(missing)} of the locked file")
    words = []
    for name, row in case.items():
        before = locked.get(name, {})
        if any(row.get(bound) != before.get(bound) for bound in ("min", "max")):
            words.append(f"{name} {bounds(row)}")
    return words


def bounds(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g}{unit} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "stretch"


def fwhm_window(case_path):
    row = rows_of(case_path).get("fwhm")
    if not row or "min" not in row or "max" not in row:
        raise SpecError(f"{case_path}: the fwhm row needs both bounds to set the mismatch row's window")
    return row["min"], row["max"]


# the case's configuration

def configuration(name, case_path, folder):
    """A sign-off configuration of the case: the pulse generator's cell and benches on the case's own sizing and
    limits, the four-corner mismatch row at the case's FWHM window, and no faults."""
    folder = Path(folder)
    low, high = fwhm_window(case_path)
    corners = ", ".join(f'"{corner}"' for corner in MISMATCH_CORNERS)
    limits = shlex.quote(Path(case_path).as_posix())
    sizing = shlex.quote((folder / "sizing.json").as_posix())
    lines = [
        f'include = "{Path(case_path).as_posix()}"',
        f'name = "spec_{name}"',
        "",
        "[[cell]]",
        'name = "pulsegen"',
        f'layout = "{(folder / "pulsegen.gds").as_posix()}"',
        f'schematic = "{(folder / "pulsegen.spice").as_posix()}"',
        'ports = "in vctrl out vdd vss"',
        'parasitics = "rc"',
        "",
        "[[spec]]",
        'name = "fwhm_mismatch"',
        'figure = "pulse.fwhm0_ps"',
        f"min = {low:g}",
        f"max = {high:g}",
        'unit = "ps"',
        f"samples = {MISMATCH_SAMPLES}",
        f"corners = [{corners}]",
        'reason = "the four extreme corners set the FWHM window; mismatch at the typical corner is the fwhm_spread row"',
        f'about = "pulse FWHM at Vctrl = 0 V on every one of {MISMATCH_SAMPLES} mismatch samples"',
        "",
        "[[bench]]",
        'name = "pulse"',
        f'deck = "{(folder / "pulse.sp").as_posix()}"',
        f'post = "python3 -m asaru_pulse pulse-post --sizing {sizing} --limits {limits}"',
        "",
        "[[bench]]",
        'name = "energy"',
        f'deck = "{BENCHES["energy"]}"',
        "",
        "[[bench]]",
        'name = "idle"',
        f'deck = "{BENCHES["idle"]}"',
        "",
        "[[bench]]",
        'name = "ook"',
        f'deck = "{BENCHES["ook"]}"',
        f'post = "python3 -m asaru_pulse ook-post --limits {limits}"',
        "",
        "[spice]",
        'init = ["set num_threads=1"]',
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(folder, source=BENCHES["pulse"]):
    """The pulse bench with its window read from the case's folder instead of the default build."""
    text = Path(source).read_text()
    old = "$ROOT/build/pulsegen/pulse_window.spice"
    if text.count(old) != 1:
        raise SpecError(f"{source}: expected one include of {old}")
    return text.replace(old, f"$ROOT/{(Path(folder) / 'pulse_window.spice').as_posix()}")


# building and signing off one case

def build(name, case_path, sizing_path, folder, pdk=None):
    """Render, window and lay out the case's sizing in its folder, and write its deck and configuration."""
    folder = Path(folder)
    pdk = pdk or os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpecError("PDK_ROOT is not set")
    sizing = folder / "sizing.json"
    sizing.write_text(Path(sizing_path).read_text())
    render.render(sizing, folder)
    window.write(sizing, case_path, validate.TABLES, validate.WIRING, validate.RECORD, folder / "pulse_window.spice",
                 f"python3 -m asaru_pulse specs, case {name}")
    gds = folder / "pulsegen.gds"
    environment = {**os.environ, "SIZING": sizing.as_posix(), "GDS": gds.as_posix()}
    validate.command(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / validate.MAGICRC),
                      validate.LAYOUT_SCRIPT], folder, folder / "magic.log", environment)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SpecError(f"{folder}: magic wrote no {gds}")
    (folder / "pulse.sp").write_text(pulse_deck(folder))
    config = folder / f"{name}.toml"
    config.write_text(configuration(name, case_path, folder))
    return config


def sign_off(config, jobs, log):
    try:
        result = subprocess.run(["signoff", "run", str(config), "-j", str(jobs)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SpecError("signoff not found") from error
    Path(log).write_text(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    if not lines or not re.match(r"SIGNOFF (PASS|FAIL|PARTIAL) ", lines[-1]):
        raise SpecError(f"{config}: signoff printed no verdict; see {log}")
    return lines[-1].split()[1]


# reading the sign-off report

RANGE = re.compile(r"; \d+ values from (?P<low>[-+0-9.eE]+) to (?P<high>[-+0-9.eE]+)")
ITEM = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: [^\s(]+)? \([^)]*\) at (?P<corner>[^;]+?)(?: sample \d+)?(?:;|$)")


def worst_row(report_path, case_path):
    """The spec row nearest its bound, as (row, corner, slack as a share of the bound); an unreadable item, a
    missing report and a report with no bounded row fail."""
    try:
        report = json.loads(Path(report_path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpecError(f"{report_path}: no spec items ({error})") from error
    rows = rows_of(case_path)
    rows["fwhm_mismatch"] = {**rows.get("fwhm", {}), "name": "fwhm_mismatch"}
    worst = None
    for item in items:
        name = item.get("name")
        row = rows.get(name)
        # a row bounded at zero counts failures and has no distance to its bound
        if row is None or not any(row.get(bound) for bound in ("min", "max")):
            continue
        found = ITEM.match(item.get("text", ""))
        if not found:
            raise SpecError(f"{report_path}: unreadable item {name}: {item.get('text')!r}")
        value = float(found["value"])
        spread = RANGE.search(item["text"])
        low, high = (float(spread["low"]), float(spread["high"])) if spread else (value, value)
        # the range is printed to five figures: the printed figure stands for the end that it rounds to
        low, high = (value if math.isclose(value, low, rel_tol=1e-4) else low,
                     value if math.isclose(value, high, rel_tol=1e-4) else high)
        if not all(math.isfinite(number) for number in (value, low, high)):
            raise SpecError(f"{report_path}: item {name} has a value that is not finite")
        # the report names the corner of the figure it prints; the other end of a range has none
        sides = []
        if "min" in row:
            sides.append(((low - row["min"]) / (abs(row["min"]) or 1.0), low))
        if "max" in row:
            sides.append(((row["max"] - high) / (abs(row["max"]) or 1.0), high))
        slack, figure = min(sides)
        corner = found["corner"] if figure == value else "-"
        candidate = (slack, name, corner)
        if worst is None or candidate < worst:
            worst = candidate
    if worst is None:
        raise SpecError(f"{report_path}: no spec row with a bound")
    return worst[1], worst[2], worst[0]


# the mismatch draw

# one copy a run at the pulse bench's maximum step, as the check draws: a deck of 30 copies shares one time
# step among all their edges and took 470 s to 860 s
DRAW_COPIES = 1
DRAW_STEP = 5e-12


def draw(name, netlist, corner, samples, stop, folder, root, seed):
    """FWHM at vctrl = 0 V of this many copies of the case's extracted netlist in one deck, each drawing its own
    mismatch from the deck's seed."""
    deck = spread.deck(f"mismatch draw of {name} at {corner['name']}, seed {seed}", netlist, corner, samples, stop,
                       seed, step=DRAW_STEP, least=1)
    job = {"folder": Path(folder), "deck": deck, "samples": samples}
    try:
        return spread.simulate(job, root)
    except spread.SpreadError as error:
        raise SpecError(str(error)) from None


def extracted(name, signoff_folder="build/signoff"):
    path = Path(signoff_folder) / f"spec_{name}" / "netlists" / "pulsegen.spice"
    if not path.is_file() or path.stat().st_size == 0:
        raise SpecError(f"{path}: no extracted netlist of {name}; run its sign-off first")
    return path


def draw_decks(samples, copies=DRAW_COPIES):
    """Copies and seed of each deck of a draw: decks of at most the given copies, seeds 1, 2, ..."""
    if samples < 2:
        raise SpecError(f"a draw needs 2 samples or more, got {samples}")
    return [(min(copies, samples - start), index + 1) for index, start in enumerate(range(0, samples, copies))]


def score(widths, low, high):
    """The share of samples inside the window, with the narrowest and the widest, in ps."""
    values = [float(width) * 1e12 for width in widths]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise SpecError(f"a draw needs finite widths, got {values[:5]}")
    inside = sum(low <= value <= high for value in values)
    return {"samples": len(values), "inside": inside, "least_ps": min(values), "greatest_ps": max(values)}


# the whole run

def cases(folder=CASES):
    found = {path.stem: path for path in sorted(Path(folder).glob("*.toml"))}
    if not found:
        raise SpecError(f"{folder}: no specification")
    return found


def one_case(name, case_path, out, jobs):
    """The case's answer, and its sign-off where the tool returns a sizing, with the time that it took."""
    started = time.monotonic()
    folder = Path(out) / name
    answer, _ = validate.size_case(case_path, folder / "size", workers=jobs)
    result = {"case": name, "changed": "; ".join(changed(case_path)), "log": str(answer["log"])}
    if "refused" in answer:
        return keep(folder, {**result, "answer": "refused", "refusal": answer["refused"], "verdict": "-"}), \
            time.monotonic() - started
    config = build(name, case_path, answer["sizing"], folder)
    verdict = sign_off(config, jobs, folder / "signoff.log")
    report = Path("build/signoff") / f"spec_{name}" / "report.json"
    row, corner, slack = worst_row(report, case_path)
    area = json.loads((folder / "sizing.json").read_text())["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    return keep(folder, {**result, "answer": "sized", "verdict": verdict, "area_um2": area, "worst_row": row,
                         "worst_corner": corner, "worst_slack": slack, "config": str(config)}), \
        time.monotonic() - started


def keep(folder, result):
    (Path(folder) / "result.json").write_text(json.dumps(result, indent=2, default=str) + "\n")
    return result


def run(names=None, workers=2, jobs=2, out=OUT, folder=CASES, draws=(), draw_samples=300, draw_only=False,
        report=validate.progress):
    """Each chosen case answered and signed off, each result kept in its folder; then the mismatch draws of the
    given returned sizings; the report covers every case with a kept result."""
    found = cases(folder)
    chosen = list(names) if names else list(found)
    unknown = [name for name in [*chosen, *draws] if name not in found]
    if unknown:
        raise SpecError(f"no case {', '.join(unknown)} in {folder}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if not draw_only:
        tasks = [(f"{name}: size, lay out and sign off", one_case, (name, found[name], out, jobs)) for name in chosen]
        try:
            validate.pool(tasks, workers, report)
        except validate.ValidationError as error:
            raise SpecError(str(error)) from None
    if draws:
        scored = draw_scores(draws, found, out, workers * jobs, draw_samples, report)
        for name, scores in scored.items():
            path = out / name / "result.json"
            path.write_text(json.dumps({**json.loads(path.read_text()), "draw": scores}, indent=2) + "\n")
    results = kept(found, out)
    (out / "report.md").write_text(markdown(results))
    return results


def kept(found, out):
    results = []
    for name in found:
        path = Path(out) / name / "result.json"
        if path.exists():
            try:
                results.append(json.loads(path.read_text()))
            except ValueError as error:
                raise SpecError(f"{path}: {error}") from error
    return results


def draw_scores(draws, found, out, workers, samples, report):
    """The draws of the returned sizings at the two corners that set each one's window, scored against its FWHM
    window."""
    table = validate.read_corners(LOCKED)
    root = Path.cwd()
    tasks, keys = [], []
    for name in draws:
        path = out / name / "result.json"
        result = json.loads(path.read_text()) if path.exists() else {}
        if result.get("answer") != "sized":
            raise SpecError(f"no returned sizing of {name} to draw")
        sizing = sizing_module.load(out / name / "sizing.json")
        # the extracted layout that the case's sign-off simulated: the rendered netlist has no wiring and gives
        # pulses about a fifth narrower
        netlist = extracted(name)
        for corner in window_corners(out / name / "sizing.json"):
            stop = spread.predict(sizing, validate.device_corner(table, corner, validate.TABLES))["window"]
            for copies, seed in draw_decks(samples):
                tasks.append((f"{name} {corner}: seed {seed}, {copies} samples", draw,
                              (name, netlist, table[corner], copies, stop,
                               out / name / "draw" / corner / f"seed{seed}", root, seed)))
                keys.append((name, corner))
    try:
        drawn = validate.pool(tasks, workers, report)
    except validate.ValidationError as error:
        raise SpecError(str(error)) from None
    widths = {}
    for key, values in zip(keys, drawn):
        widths.setdefault(key, []).extend(values)
    scores = {}
    for (name, corner), values in widths.items():
        low, high = fwhm_window(found[name])
        scores.setdefault(name, {})[corner] = score(values, low, high)
    return scores


def window_corners(sizing_path):
    """The corners that set the FWHM window: where the sizing's predicted pulse at vctrl = 0 V is narrowest and
    where it is widest."""
    predicted = json.loads(Path(sizing_path).read_text())["predicted"]
    widths = {corner: figures["pulse.fwhm0_ps"] for corner, figures in predicted.items()}
    narrow = min(widths, key=lambda corner: (widths[corner], corner))
    wide = max(widths, key=lambda corner: (widths[corner], corner))
    return [narrow, wide]


def markdown(results):
    lines = ["| Case | Changed rows | Answer | Verdict | Area | Worst row | Corner | Slack | Mismatch draw |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        if item["answer"] == "refused":
            lines.append(f"| {item['case']} | {item['changed']} | refused: {item['refusal'].strip()} | - | - | - | "
                         "- | - | - |")
            continue
        draws = "; ".join(f"{corner}: {entry['inside']} of {entry['samples']} inside, {entry['least_ps']:.0f} ps "
                          f"to {entry['greatest_ps']:.0f} ps" for corner, entry in item.get("draw", {}).items())
        lines.append(f"| {item['case']} | {item['changed']} | sized | {item['verdict']} | {item['area_um2']:.1f} um2 | "
                     f"{item['worst_row']} | {item['worst_corner']} | {item['worst_slack']:+.1%} | {draws or '-'} |")
    return "\n".join(lines) + "\n"


# the search by simulation behind a refusal

SEARCH_PAIRS = ((3, 1), (3, 3), (5, 1), (5, 3))
SEARCH_COUNT = 3


def candidates(case_path, count=SEARCH_COUNT, pairs=SEARCH_PAIRS, size=None):
    """The model's nearest sizing of each pair of stage counts with no design margin, only the mismatch term,
    ranked by the least slack of any bound; the first count that differ."""
    from . import optimise
    from .wiring import load as load_wiring
    size = size or optimise.size
    wiring = load_wiring(validate.WIRING)
    found = []
    for stages, buffers in pairs:
        result = size(case_path, validate.TABLES, 0.0, wiring=wiring, report=lambda line: None,
                      delay_stages=(stages,), buffer_stages=(buffers,))
        least = min(result["margins"].values())
        found.append((-least, stages, buffers, result))
    found.sort(key=lambda item: item[:3])
    chosen, seen = [], set()
    for _, stages, buffers, result in found:
        key = json.dumps(result["sizing"], sort_keys=True)
        if key not in seen:
            seen.add(key)
            chosen.append(result)
    if len(chosen) < count:
        raise SpecError(f"{case_path}: the search found {len(chosen)} different candidates, fewer than {count}")
    return chosen[:count]


def failed_rows(report_path):
    try:
        report = json.loads(Path(report_path).read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpecError(f"{report_path}: no spec items ({error})") from error
    return [item["name"] for item in items if item.get("status") == "fail"]


def search_candidate(name, index, case_path, result, out, jobs):
    from . import optimise
    started = time.monotonic()
    label = f"{name}_c{index}"
    folder = Path(out) / name / "search" / f"c{index}"
    folder.mkdir(parents=True, exist_ok=True)
    source = optimise.write({**result, "check": "a candidate of the search behind a refusal; not checked"},
                            folder / "candidate.json")
    config = build(label, case_path, source, folder)
    verdict = sign_off(config, jobs, folder / "signoff.log")
    report = Path("build/signoff") / f"spec_{label}" / "report.json"
    row, corner, slack = worst_row(report, case_path)
    sizing = result["sizing"]
    return {"case": name, "candidate": label, "stages": sizing["delay"]["stages"], "buffers": len(sizing["buffer"]),
            "area_um2": result["predicted"]["tt_27_1v20"]["pulsegen.area_um2"], "verdict": verdict,
            "failed": failed_rows(report), "worst_row": row, "worst_corner": corner, "worst_slack": slack,
            "model_failing": result["failing"]}, time.monotonic() - started


def search(names, workers=2, jobs=2, out=OUT, folder=CASES, report=validate.progress):
    found = cases(folder)
    unknown = [name for name in names if name not in found]
    if unknown:
        raise SpecError(f"no case {', '.join(unknown)} in {folder}")
    tasks = []
    for name in names:
        for index, result in enumerate(candidates(found[name]), start=1):
            tasks.append((f"{name} candidate {index}: lay out and sign off", search_candidate,
                          (name, index, found[name], result, out, jobs)))
    try:
        results = validate.pool(tasks, workers, report)
    except validate.ValidationError as error:
        raise SpecError(str(error)) from None
    (Path(out) / "search.md").write_text(search_markdown(results))
    return results


def search_markdown(results):
    lines = ["| Case | Candidate | Stages | Buffers | Area | Verdict | Rows failed | Nearest row | Corner | Slack | "
             "Model's failing bounds |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item['case']} | {item['candidate']} | {item['stages']} | {item['buffers']} | "
                     f"{item['area_um2']:.1f} um2 | {item['verdict']} | {', '.join(item['failed']) or '-'} | "
                     f"{item['worst_row']} | {item['worst_corner']} | {item['worst_slack']:+.1%} | "
                     f"{', '.join(item['model_failing']) or '-'} |")
    return "\n".join(lines) + "\n"


# listed misses of the tool

MISSES = "tests/cases/spec_misses.toml"
MISS_KINDS = ("sign-off", "refused")


def read_misses(path=MISSES):
    """Cases where the tool is known wrong: a returned sizing that fails its sign-off, or a refused case for which
    the search signed off a sizing; each with its row, corner and reason."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from error
    entries = document.get("miss", [])
    if set(document) - {"miss"} or not isinstance(entries, list):
        raise SpecError(f"{path}: expected only [[miss]] entries")
    misses = {}
    for index, entry in enumerate(entries, start=1):
        keys = {"name", "kind", "row", "corner", "reason"}
        if not isinstance(entry, dict) or set(entry) != keys:
            raise SpecError(f"{path}: miss {index}: expected {', '.join(sorted(keys))}")
        if entry["kind"] not in MISS_KINDS:
            raise SpecError(f"{path}: miss {index}: kind {entry['kind']!r} is not one of {', '.join(MISS_KINDS)}")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in keys):
            raise SpecError(f"{path}: miss {index}: an empty field")
        if entry["name"] in misses:
            raise SpecError(f"{path}: miss {index}: {entry['name']} is listed twice")
        misses[entry["name"]] = entry
    return misses


def judge(results, searched, misses):
    """Unlisted failures of the tool, as lines: a returned sizing that is not signed off, and a refused case with a
    searched candidate that is."""
    unlisted = []
    for item in results:
        if item["answer"] == "sized" and item["verdict"] != "PASS":
            listed = misses.get(item["case"], {}).get("kind") == "sign-off"
            if not listed:
                unlisted.append(f"{item['case']}: the returned sizing is not signed off ({item['verdict']})")
    passing = sorted({item["case"] for item in searched if item["verdict"] == "PASS"})
    for name in passing:
        if misses.get(name, {}).get("kind") != "refused":
            unlisted.append(f"{name}: refused, but the search signed off a candidate")
    return unlisted
