# ==============================================================================
# test_arrays_drawn: drawn stages carry no estimated wire loads
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import arrays  # noqa: E402
from model import weights  # noqa: E402


def cw_lines(text):
    return [ln for ln in text.splitlines() if ln.lower().startswith("cw_")]


def test_drawn_stages_have_no_cw():
    made = arrays.generate()
    for s in weights.TABLE:
        name = f"ls_arr_{s.name.lower()}"
        if s.name in ("U075", "U125", "U175", "MAG0"):
            assert cw_lines(made[name]) == [], name
            committed = (ROOT / "ip" / "arrays" / f"{name}.spice").read_text()
            assert cw_lines(committed) == [], name
        else:
            assert any(ln.startswith("cw_fg ") for ln in cw_lines(made[name])), name


def test_lsb_path_has_no_ideal_capacitor():
    text = (ROOT / "ip" / "ls_lsb_path.spice").read_text()
    body = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
    assert body and not any(ln.lower().startswith("c") for ln in body)
