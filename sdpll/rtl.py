"""Parameters of the logic's RTL"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
SEQUENCER = LOGIC / "sdpll_sequencer.sv"
BAND_SEARCH = LOGIC / "sdpll_band_search.sv"
TOP = LOGIC / "sdpll_logic.sv"


class ParameterError(ValueError):
    pass


def source(path):
    """Text of a SystemVerilog file without its comments."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path}: no such file")
    text = re.sub(r"//[^\n]*", "", path.read_text(errors="replace"))
    return re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)


def parameter(path, name, top=TOP):
    """Decimal value of `parameter int NAME = value` in a SystemVerilog file.

    A missing file, a parameter given twice or not at all, a value that is not a plain
    decimal integer, or an override of the name in the top module (top) fails.
    """
    text = source(path)
    declared = re.findall(rf"\bparameter\s+(?:int\s+)?{re.escape(name)}\s*=\s*([^,;)\n]*)", text)
    if len(declared) != 1:
        raise ParameterError(f"{path}: parameter {name} declared {len(declared)} times")
    value = declared[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ParameterError(f"{path}: parameter {name} = {value!r} is not a decimal integer")
    if top is not None and re.search(rf"\.{re.escape(name)}\s*\(", source(top)):
        raise ParameterError(f"{top}: overrides parameter {name}")
    return int(value)
