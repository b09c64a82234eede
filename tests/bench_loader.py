"""Load a bench script of benches/ as a module, for the tests of its measurement code."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load(script, name=None):
    """The module of benches/SCRIPT.py, run under name (default SCRIPT_bench) and registered by it."""
    name = name or f"{script}_bench"
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
