import ast
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SHARED = ("characterise.py", "devices.py")
BLOCKS = ("pulsegen", "gaincell", "array")


def test_package_outside_the_tree_is_refused(tmp_path):
    # -P keeps the working folder off sys.path, as for an installed console script
    shutil.copytree(ROOT / "asaru_pulse", tmp_path / "asaru_pulse")
    result = subprocess.run(["python3", "-P", "-m", "asaru_pulse", "render", "tests/cases/valid.json", "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert result.returncode != 0
    assert "not under the project root" in result.stderr
    assert not (tmp_path / "out").exists()


def test_package_inside_the_tree_runs(tmp_path):
    result = subprocess.run(["python3", "-m", "asaru_pulse", "render", "tests/cases/valid.json", "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "pulsegen.spice").exists()


def block_imports(source):
    """Lines of a module at the package's top level that import from a block's folder. An import that
    cannot be resolved to a module name counts as one, so that the check never passes on it."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level > 1:
                found.append((node.lineno, "." * node.level + (node.module or "")))
                continue
            base = node.module if node.level == 0 else ".".join(filter(None, ["asaru_pulse", node.module]))
            names = [base, *(f"{base}.{alias.name}" for alias in node.names)]
        elif isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None)) in (
                "import_module", "__import__"):
            found.append((node.lineno, "a dynamic import"))
            continue
        else:
            continue
        blocks = [name for name in names if name.split(".")[:2] in (["asaru_pulse", block] for block in BLOCKS)]
        if blocks:
            found.append((node.lineno, blocks[0]))
    return found


@pytest.mark.parametrize("name", SHARED)
def test_shared_modules_import_no_block(name):
    assert block_imports((ROOT / "asaru_pulse" / name).read_text()) == []


@pytest.mark.parametrize("planted", [
    "from .pulsegen import model",
    "from .pulsegen.devices import floored",
    "from . import sizing, gaincell",
    "import asaru_pulse.array.render",
    "from asaru_pulse.pulsegen import model",
    "def later():\n    from .gaincell import scheme\n",
    "def later():\n    return importlib.import_module('asaru_pulse.array')\n",
    "from .. import pulsegen",
])
@pytest.mark.parametrize("name", SHARED)
def test_a_planted_block_import_is_found(name, planted):
    source = (ROOT / "asaru_pulse" / name).read_text() + "\n\n" + planted + "\n"
    assert len(block_imports(source)) == 1


@pytest.mark.parametrize("line", ["from . import sizing", "from .spice import figures", "import asaru_pulse.sizing",
                                  "from .pulsegenerator import x"])
def test_imports_outside_the_blocks_pass(line):
    assert block_imports(line + "\n") == []


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        block_imports("from .pulsegen import (model\n")
