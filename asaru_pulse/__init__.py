import json
from pathlib import Path

PACKAGE_DIR = Path(__file__).resolve().parent


class SizingError(ValueError):
    pass


def read_json(path, error=SizingError):
    """A JSON document, or error naming the file when it cannot be read or parsed."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}") from problem
    except json.JSONDecodeError as problem:
        raise error(f"{path}: not valid JSON ({problem})") from problem


def require_tree(root=None):
    # builds, post scripts and fault copies must run the package of the tree they stand in;
    # an installed copy would run unpatched code
    root = Path(root or Path.cwd()).resolve()
    if root not in PACKAGE_DIR.parents:
        raise SystemExit(
            f"asaru_pulse: imported from {PACKAGE_DIR}, which is not under the project root {root}; "
            "run python3 -m asaru_pulse from the project root with PYTHONPATH=."
        )
    return root
