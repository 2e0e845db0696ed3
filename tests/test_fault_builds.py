import os
import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/pulsegen.toml", "signoff/edram.toml", "signoff/variants.toml", "signoff/nvt.toml")
COPIED = ("Makefile", "asaru_pulse", "benches", "data", "layout", "rtl", "signoff", "tests/faults")
BUILT = ("build/pulsegen/sizing.json", "build/pulsegen/pulsegen.spice", "build/pulsegen/pulse_window.spice",
         "build/gds/pulsegen.gds", "build/gaincell/sizing.json", "build/gaincell/gaincell.spice",
         "build/gaincell/retention_window.spice", "build/gds/gaincell.gds", "build/edram8x8/edram8x8.spice",
         "build/gds/edram8x8.gds", "build/ook/ook_modulator.so", "build/array/row_controller.so")
SIZE_RUN = "asaru_pulse size"
TAPS_RUN = "asaru_pulse taps"


def fault_builds():
    """Each fault's build, with the configuration's own vars put in as signoff puts them."""
    entries = []
    for config in CONFIGS:
        document = tomllib.loads((ROOT / config).read_text())
        for fault in document.get("fault", []):
            if "build" in fault:
                build = fault["build"]
                for name, value in document.get("vars", {}).items():
                    build = build.replace(f"${name}", value)
                entries.append(pytest.param({**fault, "build": build}, id=f"{Path(config).stem}-{fault['name']}"))
    return entries


def patched_copy(folder, patch):
    for name in COPIED:
        source = ROOT / name
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy2(source, target)
    # the build as it stood before the fault, older than every source
    for name in BUILT:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("built\n")
        os.utime(path, (1, 1))
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)


def dry_run(folder, build):
    words = shlex.split(build)
    assert words[0] == "make", build
    result = subprocess.run(["make", "-n", *words[1:]], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("fault", fault_builds())
def test_fault_build_never_sizes_again(tmp_path, fault):
    patched_copy(tmp_path, fault["patch"])
    log = dry_run(tmp_path, fault["build"])
    assert log.strip(), "the build remakes nothing, so the fault never reaches the design"
    assert SIZE_RUN not in log and TAPS_RUN not in log


def test_a_build_without_the_sizing_held_old_sizes_again(tmp_path):
    # the driver_quarter patch touches asaru_pulse/sizing.py, on which the sizing depends
    fault = next(entry.values[0] for entry in fault_builds() if entry.values[0]["name"] == "driver_quarter")
    patched_copy(tmp_path, fault["patch"])
    assert SIZE_RUN in dry_run(tmp_path, "make netlist layout")
