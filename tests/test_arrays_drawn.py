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
    assert set(arrays.DRAWN) == {s.name for s in weights.TABLE}
    for s in weights.TABLE:
        name = f"ls_arr_{s.name.lower()}"
        assert cw_lines(made[name]) == [], name
        committed = (ROOT / "ip" / "arrays" / f"{name}.spice").read_text()
        assert cw_lines(committed) == [], name


def test_a_stage_not_drawn_gets_estimates():
    table = [s for s in weights.TABLE if s.name == "EA"]
    saved = arrays.DRAWN
    try:
        arrays.DRAWN = ()
        made = arrays.generate(table)
    finally:
        arrays.DRAWN = saved
    assert any(ln.startswith("cw_fg ") for ln in cw_lines(made["ls_arr_ea"]))


def test_paths_have_no_ideal_capacitor():
    for cell in ("ls_lsb_path", "ls_msb_path"):
        text = (ROOT / "ip" / f"{cell}.spice").read_text()
        body = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
        assert body and not any(ln.lower().startswith("c") for ln in body), cell


def test_every_stage_in_one_path():
    made = {}
    for cell in ("ls_lsb_path", "ls_msb_path"):
        text = (ROOT / "ip" / f"{cell}.spice").read_text()
        for ln in text.splitlines():
            f = ln.split()
            if f and f[-1].startswith("ls_arr_"):
                made.setdefault(f[-1], []).append(cell)
    want = {f"ls_arr_{s.name.lower()}" for s in weights.TABLE}
    assert set(made) == want
    assert all(len(v) == 1 for v in made.values()), made
