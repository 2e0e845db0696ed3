import argparse
import functools
import os
import sys
from pathlib import Path

from . import SizingError, require_tree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asaru_pulse")
    commands = parser.add_subparsers(dest="command", required=True)

    render_parser = commands.add_parser("render", help="render the netlist and schematic of the block that a sizing "
                                        "file names in its cell field")
    render_parser.add_argument("sizing", help="sizing JSON, such as build/pulsegen/sizing.json")
    render_parser.add_argument("--out", help="output folder (default build/CELL)")

    characterise_parser = commands.add_parser("characterise", help="characterise the devices of the block that a "
                                              "limits file specifies (the pulse generator's devices, driver and delay "
                                              "cell, or the gain cell) at its corners")
    characterise_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml", help="limits file")
    characterise_parser.add_argument("--corners", nargs="+", metavar="NAME",
                                     help="corners of the limits file to run (default: all)")
    characterise_parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1),
                                     help="ngspice runs at once")
    characterise_parser.add_argument("--out", default="data/characterisation", help="folder of the tables")
    characterise_parser.add_argument("--compare", metavar="FOLDER",
                                     help="tables to hold the new ones against, row by row")
    characterise_parser.add_argument("--tables", nargs="+", metavar="NAME",
                                     help="pulse generator only: these tables of the first phase, not stage_delay "
                                          "(default: all)")

    size_parser = commands.add_parser("size", help="smallest-area sizing that holds every binding row")
    size_parser.add_argument("limits", help="limits file, such as signoff/pulsegen.limits.toml")
    size_parser.add_argument("--out", help="sizing JSON to write (default build/pulsegen/sizing.json, or "
                             "build/gaincell/sizing.json for a gain-cell limits file)")
    size_parser.add_argument("--margin", type=float, default=None,
                             help="design margin on every bound, as a fraction (default 0.03, and 0.25 on the gain "
                             "cell's retention); the FWHM row adds three times the mismatch term")
    size_parser.add_argument("--error", default="data/model_error.json",
                             help="the model's FWHM error recorded by make validate, which chooses the check's "
                             "corners, or none")
    size_parser.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    size_parser.add_argument("--wiring", default="data/wiring.json",
                             help="wiring coefficients of each kind of node from an extracted layout, or none")
    size_parser.add_argument("--no-check", action="store_true",
                             help="return the model's sizing without simulating it at the checked corners")
    size_parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1),
                             help="ngspice runs at once in the check")
    size_parser.add_argument("--shunt", choices=("lvt", "nvt", "any"), default="lvt",
                             help="the delay cell's shunt: nfet_01v8_lvt (default), the native nfet_03v3_nvt, or "
                             "any, which sizes with each and checks the smaller first")
    size_parser.add_argument("--variant", metavar="NAME",
                             help="name the sizing as a variant of the pulse generator, which make builds in a "
                             "folder of its own")

    error_parser = commands.add_parser("pulse-post", help="post script of the pulse bench: the model's FWHM "
                                       "against the simulated one at the corner of the run, and the band share")
    error_parser.add_argument("--sizing", default="build/pulsegen/sizing.json", help="the sizing that was built")
    error_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml", help="limits file")
    error_parser.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    error_parser.add_argument("--wiring", default="data/wiring.json",
                              help="wiring coefficients of each kind of node, added on a run of the extracted layout")
    error_parser.add_argument("--log", help="log of the bench run (default: run.log in $SIGNOFF_DIR)")
    error_parser.add_argument("--cells", help="the cells that the run simulated (default: cells.spice in $SIGNOFF_DIR)")
    error_parser.add_argument("--schematic", default="build/pulsegen/pulsegen.spice",
                              help="the rendered netlist, which a schematic run simulates")
    error_parser.add_argument("--corner", help="corner of the run (default: $SIGNOFF_CORNER)")
    error_parser.add_argument("--waveform", help="v(out) at vctrl = 0 V as wrdata writes it "
                              "(default: pulse_out.txt in $SIGNOFF_DIR)")

    ook_parser = commands.add_parser("ook-post", help="post script of the ook bench: bits of the frame that do "
                                     "not give exactly their pulses, at each vctrl setting")
    ook_parser.add_argument("--folder", help="run folder holding the deck's waveforms (default: $SIGNOFF_DIR)")
    ook_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml",
                            help="limits file; the pulse threshold is half of the peak row's minimum")
    ook_parser.add_argument("--modulator", default="rtl/ook_modulator.v", help="Verilog source holding FRAME")

    step_parser = commands.add_parser("ook-step", help="the ook bench as written against the same deck with a fine "
                                      "maximum step, at one corner: pulses and peaks of each bit")
    step_parser.add_argument("netlist", help="netlist of the cell, such as build/extracted/pulsegen.spice")
    step_parser.add_argument("--corner", default="tt_27_1v20", help="corner of the limits file")
    step_parser.add_argument("--fine", default="5p", help="maximum step of the reference run")
    step_parser.add_argument("--method", choices=("trap", "gear"), default="trap",
                             help="integration method of the reference run")
    step_parser.add_argument("--source", action="store_true",
                             help="drive in of the reference run from a pwl source of the modulator's edges")
    step_parser.add_argument("--deck", default="benches/ook.sp", help="the bench")
    step_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml", help="limits file")
    step_parser.add_argument("--modulator", default="rtl/ook_modulator.v", help="Verilog source holding FRAME")
    step_parser.add_argument("--out", default="build/ook-step", help="folder of the runs")
    step_parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once (three runs in all)")

    wiring_parser = commands.add_parser("wiring", help="capacitance per micron of route of each kind of node, "
                                        "from the extracted layout of a sizing, for the model")
    wiring_parser.add_argument("extracted", help="netlist of signoff extract, such as build/extracted/pulsegen.spice")
    wiring_parser.add_argument("--sizing", default="build/pulsegen/sizing.json", help="the sizing that was laid out")
    wiring_parser.add_argument("--out", default="data/wiring.json", help="table to write")
    wiring_parser.add_argument("--totals", action="store_true",
                               help="write the wiring of each net instead, to hold the estimate against")

    check_parser = commands.add_parser("wiring-check", help="the wiring estimate against the per-net wiring of "
                                       "other extracted sizings")
    check_parser.add_argument("fixtures", nargs="+", help="per-net wiring of make wiring-cases, such as "
                              "tests/cases/wiring/five_stages.json")
    check_parser.add_argument("--wiring", default="data/wiring.json", help="wiring coefficients")

    window_parser = commands.add_parser("window", help="transient window of the pulse bench for a sizing, from the "
                                        "widest predicted pulse at vctrl = 1.2 V")
    window_parser.add_argument("sizing", help="sizing JSON, such as build/pulsegen/sizing.json")
    window_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml", help="limits file")
    window_parser.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    window_parser.add_argument("--wiring", default="data/wiring.json", help="wiring coefficients")
    window_parser.add_argument("--model-error", default="data/model_error.json",
                               help="the model's recorded FWHM error per corner, used when the file exists")
    window_parser.add_argument("--out", default="build/pulsegen/pulse_window.spice", help="file for the deck")

    retention_window = commands.add_parser("retention-window", help="stop levels and ceiling of the retention bench "
                                           "for a gain-cell sizing, at each supply and temperature of the corners")
    retention_window.add_argument("sizing", help="sizing JSON, such as build/gaincell/sizing.json")
    retention_window.add_argument("--limits", default="signoff/edram.limits.toml", help="limits file")
    retention_window.add_argument("--out", default="build/gaincell/retention_window.spice", help="file for the deck")

    retention_post = commands.add_parser("retention-post", help="post script of the retention bench: the hold time "
                                         "of each stored level to its trip, and the model's error on the limiting one")
    retention_post.add_argument("--sizing", default="build/gaincell/sizing.json", help="the sizing that was built")
    retention_post.add_argument("--limits", default="signoff/edram.limits.toml", help="limits file")
    retention_post.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    retention_post.add_argument("--folder", help="run folder with the waveforms and cells.spice (default: $SIGNOFF_DIR)")
    retention_post.add_argument("--cells", help="the cells that the run simulated (default: cells.spice in the folder)")
    retention_post.add_argument("--schematic", default="build/gaincell/gaincell.spice",
                                help="the rendered netlist, which a schematic run simulates")
    retention_post.add_argument("--corner", help="corner of the run (default: $SIGNOFF_CORNER)")

    validate_parser = commands.add_parser("validate", help="the model's edges and figures against ngspice on the "
                                          "extracted layout of each sizing of the validation set")
    validate_parser.add_argument("--sizings", nargs="+", metavar="NAME", help="sizings of the set to run (default: all)")
    validate_parser.add_argument("--corners", nargs="+", metavar="NAME",
                                 help="validation corners to run (default: all five)")
    validate_parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1),
                                 help="layouts and ngspice runs at once")
    validate_parser.add_argument("--out", default="build/validate", help="folder of the runs and reports")
    validate_parser.add_argument("--record", default="data/model_error.json",
                                 help="model error per corner, written after a run of the whole set")

    spread_parser = commands.add_parser("spread", help="the model's FWHM spread from mismatch against the sigma "
                                        "of copies of the rendered netlist, each with its own mismatch, at vctrl = 0 V")
    spread_parser.add_argument("sizings", nargs="*", metavar="SIZING", help="sizing JSON files, named by their stem")
    spread_parser.add_argument("--set", action="store_true", help="add the sizings of the validation set")
    spread_parser.add_argument("--samples", type=int, default=30, help="copies of the cell in each deck")
    spread_parser.add_argument("--corners", nargs="+", metavar="NAME",
                               help="corners of the limits file (default: the four extreme corners)")
    spread_parser.add_argument("--workers", type=int, default=min(3, os.cpu_count() or 1), help="ngspice runs at once")
    spread_parser.add_argument("--out", default="build/spread", help="folder of the runs and reports")
    spread_parser.add_argument("--misses", default="tests/cases/validation/spread_misses.toml",
                               help="sizings and corners whose term may read below the sampled sigma, with reasons")

    specs_parser = commands.add_parser("specs", help="size, lay out and sign off each pulse specification of "
                                       "tests/cases/specs, on a configuration of its own")
    specs_parser.add_argument("--cases", nargs="+", metavar="NAME", help="cases to run (default: all)")
    specs_parser.add_argument("--workers", type=int, default=2, help="cases at once")
    specs_parser.add_argument("--jobs", type=int, default=2, help="signoff -j of each case")
    specs_parser.add_argument("--draw", nargs="+", default=[], metavar="NAME",
                              help="returned sizings to draw mismatch samples of at the two corners of their window")
    specs_parser.add_argument("--draw-samples", type=int, default=300, help="samples of each draw")
    specs_parser.add_argument("--draw-only", action="store_true",
                              help="only the draws, on the sizings that an earlier run of the cases returned")
    specs_parser.add_argument("--out", default="build/specs", help="folder of the cases and the report")
    specs_parser.add_argument("--search", nargs="+", metavar="NAME",
                              help="instead, sign off the model's three nearest candidates of these refused cases")

    array_parser = commands.add_parser("array", help="render the 8x8 gain-cell array's netlist and schematic from "
                                       "a gain-cell sizing")
    array_parser.add_argument("sizing", help="sizing JSON, such as build/gaincell/sizing.json")
    array_parser.add_argument("--out", default="build/edram8x8", help="output folder")

    pattern_parser = commands.add_parser("pattern-post", help="post script of the pattern bench: read data against "
                                         "written data at both sampling times, the worst read margin, the stored "
                                         "levels and the write time")
    pattern_parser.add_argument("--waveform", help="the deck's record (default: pattern.txt in $SIGNOFF_DIR)")
    pattern_parser.add_argument("--limits", default="signoff/edram.limits.toml",
                                help="limits file; the hold is the retention row's minimum")

    sense_parser = commands.add_parser("sense-trip", help="trip of the array's sense inverter at every corner of "
                                       "the limits file, against the band of 0.55 vdd to 0.70 vdd")
    sense_parser.add_argument("--limits", default="signoff/edram.limits.toml", help="limits file")
    sense_parser.add_argument("--out", default="build/sense", help="folder of the runs")
    sense_parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")

    taps_parser = commands.add_parser("taps", help="width variants of the pulse generator: the band of typical "
                                      "widths that hold the limits at every corner, and a checked sizing for each "
                                      "width inside it")
    taps_parser.add_argument("limits", help="limits file, such as signoff/pulsegen.limits.toml")
    taps_parser.add_argument("--widths", nargs="+", type=float, required=True, metavar="PS",
                             help="typical FWHM at vctrl = 0 V and tt_27_1v20 of each variant")
    taps_parser.add_argument("--out", default="build/variants/sizings", help="folder for the sizings, NAME.json")
    taps_parser.add_argument("--tolerance", type=float, default=0.05,
                             help="the typical width row's tolerance, as a fraction")
    taps_parser.add_argument("--margin", type=float, default=None, help="design margin, as for size")
    taps_parser.add_argument("--error", default="data/model_error.json", help="as for size")
    taps_parser.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    taps_parser.add_argument("--wiring", default="data/wiring.json", help="wiring coefficients, or none")
    taps_parser.add_argument("--no-check", action="store_true", help="model-only sizings, as for size")
    taps_parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1),
                             help="ngspice runs at once in the check")

    variant_parser = commands.add_parser("variant", help="a width variant's netlist, schematic, window and benches "
                                         "from its sizing")
    variant_parser.add_argument("sizing", help="the variant's sizing, such as data/variants/w300.json")
    variant_parser.add_argument("--out", required=True, help="the variant's folder, such as build/variants/w300")
    variant_parser.add_argument("--limits", default="signoff/pulsegen.limits.toml", help="limits file")
    variant_parser.add_argument("--tables", default="data/characterisation", help="characterisation tables")
    variant_parser.add_argument("--wiring", default="data/wiring.json", help="wiring coefficients")
    variant_parser.add_argument("--model-error", default="data/model_error.json", help="as for window")

    timing_parser = commands.add_parser("timing", help="timing files of the behavioural Verilog models, from the "
                                        "last sign-off run of each block")
    timing_parser.add_argument("--pulsegen", default="build/signoff/pulsegen", help="run folder of the pulse generator")
    timing_parser.add_argument("--edram", default="build/signoff/edram", help="run folder of the array")
    timing_parser.add_argument("--out", default="views", help="folder to write the files into")
    timing_parser.add_argument("--check", metavar="COMMITTED",
                               help="write into --out and hold the files in this folder to them, such as views")

    commands.add_parser("verilog-check", help="each behavioural model alone in Icarus at every corner: the pulse "
                        "generator under the ook modulator, the array under the row controller and its x cases")

    compare_parser = commands.add_parser("verilog-compare", help="the models in Icarus against ngspice on the "
                                         "extracted layouts at tt_27_1v20, from the last sign-off runs")
    compare_parser.add_argument("--pulsegen", default="build/signoff/pulsegen", help="run folder of the pulse generator")
    compare_parser.add_argument("--edram", default="build/signoff/edram", help="run folder of the array")

    datasheet_parser = commands.add_parser("datasheet", help="datasheets of the pulse generator and the array, with "
                                           "their plots, from the last sign-off run of each block")
    datasheet_parser.add_argument("--pulsegen", default="build/signoff/pulsegen",
                                  help="run folder of the pulse generator")
    datasheet_parser.add_argument("--edram", default="build/signoff/edram", help="run folder of the array")
    datasheet_parser.add_argument("--pulsegen-sizing", default="build/pulsegen/sizing.json",
                                  help="the pulse generator's sizing, with the netlist rendered beside it")
    datasheet_parser.add_argument("--gaincell-sizing", default="build/gaincell/sizing.json",
                                  help="the gain cell's sizing, with the netlist rendered beside it")
    datasheet_parser.add_argument("--periphery", default="build/edram8x8/periphery.json",
                                  help="the array's periphery, with the array's netlist beside it")
    datasheet_parser.add_argument("--gds", default="build/gds", help="folder of the signed-off layouts")
    datasheet_parser.add_argument("--out", default="doc/datasheet", help="folder to write the datasheets into")
    datasheet_parser.add_argument("--check", metavar="COMMITTED",
                                  help="write into --out and hold the tables of the datasheets in this folder to "
                                  "them, such as doc/datasheet")

    study_parser = commands.add_parser("shunt-study", help="per-corner tables of the delay cell's lvt and native nvt "
                                       "shunts, from the sign-off run of each")
    study_parser.add_argument("--lvt", default="build/signoff/pulsegen", help="run folder with the nfet_01v8_lvt shunt")
    study_parser.add_argument("--nvt", default="build/signoff/nvt", help="run folder with the nfet_03v3_nvt shunt")
    study_parser.add_argument("--lvt-config", default="signoff/pulsegen.toml", help="configuration of the lvt run")
    study_parser.add_argument("--nvt-config", default="signoff/nvt.toml", help="configuration of the nvt run")
    study_parser.add_argument("--out", default="doc/shunt/corners.md", help="file to write the tables into")
    study_parser.add_argument("--check", metavar="COMMITTED",
                              help="write into --out and hold the tables of this file to them, such as "
                              "doc/shunt/corners.md")

    arguments = parser.parse_args(argv)
    require_tree()

    try:
        if arguments.command == "render":
            from .blocks import render
            print(render(arguments.sizing, arguments.out))
        elif arguments.command == "characterise":
            from .blocks import block
            from .characterise import command_line
            given = sys.argv[1:] if argv is None else list(argv)
            names = [name for word in arguments.corners or [] for name in word.split(",") if name]
            options = {}
            if block(arguments.limits) == "gaincell":
                from .gaincell.characterise import characterise
                if arguments.tables:
                    raise SizingError("--tables is for the pulse generator's tables")
            else:
                from .pulsegen.characterise import characterise
                options["tables"] = arguments.tables
            written = characterise(arguments.limits, names, arguments.workers, arguments.out, arguments.compare,
                                   command=command_line(given[1:]), **options)
            for path in written:
                print(path)
        elif arguments.command == "size":
            from .blocks import block
            if block(arguments.limits) == "gaincell":
                return size_gaincell(arguments)
            from .pulsegen import optimise
            from .pulsegen.wiring import load as load_wiring
            from .pulsegen import check
            wiring = None if arguments.wiring == "none" else load_wiring(arguments.wiring)
            recorded = None if arguments.error == "none" else arguments.error
            out = arguments.out or "build/pulsegen/sizing.json"
            sizer = functools.partial(optimise.size, shunt=arguments.shunt)
            if arguments.no_check:
                result = sizer(arguments.limits, arguments.tables, arguments.margin, wiring=wiring)
                result["check"] = "skipped by --no-check: the sizing was not simulated before it was returned"
            else:
                result = check.checked_size(arguments.limits, Path(out).parent / "check", arguments.workers,
                                            wiring=wiring, recorded=recorded, margin=arguments.margin,
                                            tables=arguments.tables, size=sizer)
            print(optimise.table(result))
            print(f"{result['evaluations']} model evaluations in the last round")
            if isinstance(result["check"], dict):
                print(check.table(result))
            else:
                print(result["check"])
            if result["failing"]:
                print(check.refusal(result), file=sys.stderr)
                return optimise.REFUSED
            if arguments.variant:
                given = sys.argv[1:] if argv is None else list(argv)
                result["sizing"] = {**result["sizing"], "variant": arguments.variant,
                                    "origin": "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given)}
            print(optimise.write(result, out))
        elif arguments.command == "wiring":
            from .pulsegen import wiring
            given = sys.argv[1:] if argv is None else list(argv)
            writer = wiring.write_totals if arguments.totals else wiring.write
            print(writer(arguments.extracted, arguments.sizing, arguments.out,
                         "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given)))
        elif arguments.command == "wiring-check":
            from .pulsegen import wiring
            coefficients = wiring.load(arguments.wiring)
            results = [wiring.check(coefficients, fixture) for fixture in arguments.fixtures]
            print(f"{'case':<16}" + "".join(f"{kind:>10}" for kind in wiring.KINDS) + f"{'all nodes':>10}")
            for row in results:
                cells = "".join(f"{row['kinds'][kind]:>10.2f}" if kind in row["kinds"] else f"{'':>10}"
                                for kind in wiring.KINDS)
                print(f"{row['case']:<16}{cells}{row['total']:>10.2f}{'' if row['holds'] else '  outside'}")
            if not all(row["holds"] for row in results):
                print(f"asaru_pulse: the estimate is outside {wiring.NODE_LIMIT:g} at a node or "
                      f"{wiring.TOTAL_LIMIT:g} over all nodes", file=sys.stderr)
                return 1
        elif arguments.command == "window":
            from .pulsegen import window
            given = sys.argv[1:] if argv is None else list(argv)
            print(window.write(arguments.sizing, arguments.limits, arguments.tables, arguments.wiring,
                               arguments.model_error, arguments.out,
                               "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given)))
        elif arguments.command == "pulse-post":
            from .pulsegen.prediction import band_share_line, fwhm_error
            print(fwhm_error(arguments.sizing, arguments.limits, arguments.tables, arguments.log,
                             arguments.corner, arguments.wiring, arguments.cells, arguments.schematic))
            print(band_share_line(arguments.waveform))
        elif arguments.command == "ook-post":
            from .pulsegen.ook import post
            print(post(arguments.folder, arguments.limits, arguments.modulator))
        elif arguments.command == "ook-step":
            from .pulsegen import ook
            result = ook.step_check(arguments.deck, arguments.netlist, arguments.corner, arguments.fine,
                                    arguments.out, arguments.limits, arguments.modulator, arguments.workers,
                                    arguments.method, arguments.source)
            print(ook.step_table(result))
            if not result["holds"]:
                print(f"asaru_pulse: the coarse step changes a bit's count or a peak by more than "
                      f"{ook.STEP_LIMIT_PCT:g} %", file=sys.stderr)
                return 1
        elif arguments.command == "retention-window":
            from .gaincell import bench
            given = sys.argv[1:] if argv is None else list(argv)
            print(bench.window(arguments.sizing, arguments.limits, arguments.out,
                               "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given)))
        elif arguments.command == "retention-post":
            from .gaincell import bench
            lines, notes = bench.post(arguments.sizing, arguments.limits, arguments.tables, arguments.folder,
                                      arguments.corner, arguments.cells, arguments.schematic)
            for note in notes:
                print(f"asaru_pulse: note: {note}", file=sys.stderr)
            print("\n".join(lines))
        elif arguments.command == "array":
            from .array.render import render
            print(render(arguments.sizing, arguments.out))
        elif arguments.command == "pattern-post":
            from .array.pattern import post
            print(post(arguments.waveform, arguments.limits))
        elif arguments.command == "sense-trip":
            from .array import sense
            rows, least = sense.band(sense.trips(arguments.limits, arguments.out, arguments.workers))
            print(sense.trip_table(rows))
            print(f"least margin {least['margin']:.4f} of vdd at {least['corner']}")
            if not all(row["inside"] for row in rows):
                print("asaru_pulse: the sense trip lies outside the band at "
                      + ", ".join(row["corner"] for row in rows if not row["inside"]), file=sys.stderr)
                return 1
        elif arguments.command == "taps":
            from .pulsegen import taps
            from .pulsegen.wiring import load as load_wiring
            given = sys.argv[1:] if argv is None else list(argv)
            wiring = None if arguments.wiring == "none" else load_wiring(arguments.wiring)
            found, written, refused = taps.generate(
                arguments.limits, arguments.widths, arguments.out, arguments.workers, arguments.tables, wiring,
                None if arguments.error == "none" else arguments.error, arguments.margin, arguments.tolerance,
                not arguments.no_check, "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given))
            for path in written:
                print(path)
            for line in refused:
                print(f"asaru_pulse: refused: {line}", file=sys.stderr)
            if refused:
                return 3
        elif arguments.command == "variant":
            from .pulsegen import taps
            given = sys.argv[1:] if argv is None else list(argv)
            for path in taps.build(arguments.sizing, arguments.out, arguments.limits, arguments.tables,
                                   arguments.wiring, arguments.model_error,
                                   "PYTHONPATH=. python3 -m asaru_pulse " + " ".join(given)):
                print(path)
        elif arguments.command == "timing":
            from .views import timing
            runs = {"pulsegen_run": arguments.pulsegen, "edram_run": arguments.edram}
            if arguments.check:
                return held(timing.check(arguments.check, arguments.out, **runs),
                            f"{arguments.check}: the timing files match the runs within their printed rounding")
            else:
                for path in timing.write(arguments.out, **runs):
                    print(path)
        elif arguments.command == "verilog-check":
            from .views import icarus
            for line in icarus.check():
                print(line)
        elif arguments.command == "verilog-compare":
            from .views import compare
            return compare_command(compare, arguments)
        elif arguments.command == "datasheet":
            from .views import datasheet
            return datasheet_command(datasheet, arguments)
        elif arguments.command == "shunt-study":
            from .views import study
            return shunt_study_command(study, arguments)
        elif arguments.command == "validate":
            return validate_command(arguments, sys.argv[1:] if argv is None else list(argv))
        elif arguments.command == "spread":
            return spread_command(arguments, sys.argv[1:] if argv is None else list(argv))
        elif arguments.command == "specs":
            from .pulsegen import specs
            misses = specs.read_misses()
            if arguments.search:
                searched = specs.search(arguments.search, arguments.workers, arguments.jobs, arguments.out)
                print(specs.search_markdown(searched), end="")
                print(Path(arguments.out) / "search.md")
                unlisted = specs.judge([], searched, misses)
            else:
                results = specs.run(arguments.cases, arguments.workers, arguments.jobs, arguments.out,
                                    draws=arguments.draw, draw_samples=arguments.draw_samples,
                                    draw_only=arguments.draw_only)
                print(specs.markdown(results), end="")
                print(Path(arguments.out) / "report.md")
                unlisted = specs.judge(results, [], misses)
            for name, entry in misses.items():
                print(f"listed miss: {name}, {entry['kind']}: {entry['row']} at {entry['corner']} ({entry['reason']})")
            for line in unlisted:
                print(f"asaru_pulse: {line}", file=sys.stderr)
            return 1 if unlisted else 0
    except (SizingError, RuntimeError) as error:
        print(f"asaru_pulse: {error}", file=sys.stderr)
        return 1
    return 0


def size_gaincell(arguments):
    from .gaincell import optimise
    result = optimise.size(arguments.limits, arguments.tables, arguments.margin)
    print(optimise.table(result))
    if result["failing"]:
        print(f"asaru_pulse: no gain cell holds {', '.join(result['failing'])} with a margin of "
              f"{result['margin']:g}; the table gives the cell with the largest capacitor", file=sys.stderr)
        return 1
    print(optimise.write(result, arguments.out or "build/gaincell/sizing.json"))
    return 0


def datasheet_command(datasheet, arguments):
    paths = {"pulsegen_run": arguments.pulsegen, "edram_run": arguments.edram,
             "pulsegen_sizing": arguments.pulsegen_sizing, "gaincell_sizing": arguments.gaincell_sizing,
             "periphery": arguments.periphery, "gds": arguments.gds}
    if arguments.check:
        return held(datasheet.check(arguments.check, arguments.out, **paths),
                    f"{arguments.check}: the datasheets' tables match the runs within their printed rounding")
    written, failed = datasheet.write(arguments.out, **paths)
    for path in written:
        print(path)
    for line in failed:
        print(f"asaru_pulse: {line}", file=sys.stderr)
    return 1 if failed else 0


def shunt_study_command(study, arguments):
    paths = {"lvt_run": arguments.lvt, "nvt_run": arguments.nvt, "lvt_config": arguments.lvt_config,
             "nvt_config": arguments.nvt_config}
    if arguments.check:
        return held(study.check(arguments.check, arguments.out, **paths),
                    f"{arguments.check}: the study's tables match the runs within their printed rounding")
    print(study.write(arguments.out, **paths))
    return 0


def held(differences, agreed):
    """Exit code of a check of committed files against the ones just written: each difference on stderr."""
    for line in differences:
        print(f"asaru_pulse: {line}", file=sys.stderr)
    if differences:
        return 1
    print(agreed)
    return 0


def compare_command(compare, arguments):
    pulses = compare.pulse_compare(arguments.pulsegen)
    print(compare.pulse_table(pulses))
    reads = compare.read_compare(arguments.edram)
    print(compare.read_table(reads))
    failed = [row for rows in pulses.values() for row in rows if not row["holds"]]
    failed += [row for row in reads if not row["holds"]]
    if failed:
        print(f"asaru_pulse: {len(failed)} pulses or reads of the models differ from ngspice", file=sys.stderr)
        return 1
    return 0


def validate_command(arguments, given):
    from .pulsegen import validate
    names = [name for word in arguments.sizings or [] for name in word.split(",") if name]
    corners = [name for word in arguments.corners or [] for name in word.split(",") if name]
    command_text = validate.command_line(given[1:])
    result = validate.validate(names, corners, arguments.workers, arguments.out, record=arguments.record,
                               command_text=command_text)

    print(validate.terminal_table(result["figure_rows"], result["node_rows"]))
    print()
    print(validate.markdown(result["summaries"], result["sizings"], command_text), end="")
    out = result["out"]
    print(f"\n{out / 'report.md'}\n{out / 'nodes.csv'}\n{out / 'figures.csv'}")
    if result["record"]:
        print(result["record"])
    else:
        print(f"{arguments.record} not written: only a run of the whole set at every validation corner records it")
    for name in result["missed"]:
        listed = result["listed"][name]
        print(f"listed miss: {name}, {abs(result['worst'].get(name, 0.0)):.1f} % now, {listed['fwhm_error_pct']:g} % listed "
              f"({listed['reason']})")
    for name in result["passing"]:
        print(f"listed miss within {validate.LIMIT_PCT:g} % at the corners run: {name} at "
              f"{abs(result['worst'][name]):.1f} %; after a run at every corner, narrow {validate.MISSES}")
    worst = validate.worst_wiring(result["wiring"])
    own = validate.worst_wiring(result["own_wiring"])
    if worst is not None:
        print(f"wiring estimate against extraction: FWHM within {worst:.1f} % over the set"
              + (f" and {own:.1f} % over the tool's own sizings" if own is not None else "")
              + f" ({out / 'wiring.csv'})")
    for name, said in result["refused"].items():
        print(f"refused by the tool, so not run: {name} ({said})")
    for name in result["misread"]:
        print(f"asaru_pulse: {name} gave a runt that the model reads as a pulse", file=sys.stderr)
    for name in result["failed"]:
        if name in result["worst"]:
            print(f"asaru_pulse: {name} misses {validate.LIMIT_PCT:g} %: FWHM error {abs(result['worst'][name]):.1f} %",
                  file=sys.stderr)
    return 1 if result["failed"] else 0


def spread_command(arguments, given):
    from .pulsegen import spread
    corners = [name for word in arguments.corners or [] for name in word.split(",") if name] or spread.CORNERS
    result = spread.spread(arguments.sizings, arguments.set, arguments.samples, corners, arguments.workers,
                           arguments.out, misses=arguments.misses, command_text=spread.command_line(given[1:]))
    spread.print_result(result)
    for name, corner in result["failed"]:
        ratio = next(row["ratio"] for row in result["rows"] if (row["sizing"], row["corner"]) == (name, corner))
        print(f"asaru_pulse: the mismatch term of {name} at {corner} reads {ratio:.2f} of the sampled sigma",
              file=sys.stderr)
    return 1 if result["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
