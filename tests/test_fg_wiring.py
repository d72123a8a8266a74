# ==============================================================================
# test_fg_wiring.py: the FG wiring split on hand-worked netlists
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import fg_wiring as fw          # noqa: E402
from model import margin as mm  # noqa: E402

FF = 1e-15


def u075(a_l=3.6, b_h=3.6, cn=0.9, vss=10.4, extra=""):
    """U075 of an extracted LSB path: 4 A_L, 4 B_H, 1 CN, 6 ballast; wiring in fF."""
    units = (["PA_L"] * 4 + ["PB_H"] * 4 + ["CN"] + ["VSS"] * 6)
    lines = [f"X{i} fg_u075 {n} sky130_fd_pr__cap_mim_m3_1 l=2 w=2" for i, n in enumerate(units)]
    lines += ["X20 VSS fg_u075 xu075_out VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5",
              "X21 xu075_vp fg_u075 xu075_out VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5",
              f"C1 PA_L fg_u075 {a_l}f", f"C2 PB_H fg_u075 {b_h}f", f"C3 CN fg_u075 {cn}f",
              f"C4 fg_u075 VSS {vss}f", "C5 AZ fg_u075 0.1f", "C6 PA_H fg_u075 0.2f",
              "C7 fg_u075 xu075_out 0.3f"]
    return ("* ls_lsb_path, extracted by Magic\n"
            ".subckt ls_lsb_path PA_L PA_H PB_L PB_H CP CN AZ AZB EV EVB EN ENB D_U175 MAG0 VDD VSS\n"
            + "\n".join(lines) + "\n" + extra + ".ends ls_lsb_path\n")


# ---- known answer ----------------------------------------------------------------
def test_split_by_hand():
    # own lines 3.6 + 3.6 + 0.9 = 8.1 fF on 9 units: 0.9 fF a unit; ballast 6 x 0.9 = 5.4 fF
    # own 13.5 fF; rest 20.6 - 13.5 = 7.1 fF: VSS 10.4 - 5.4 = 5.0, PA_H 0.2, AZ + out 0.4
    (sp,) = fw.splits(u075(vss=10.4))
    assert sp.stage == "U075" and sp.units == 15
    assert sp.per_unit == pytest.approx(0.9 * FF, rel=1e-9)
    assert sp.own == pytest.approx(13.5 * FF, rel=1e-9)
    assert sp.rest == pytest.approx(5.6 * FF, rel=1e-9)
    assert sp.rest_vss == pytest.approx(5.0 * FF, rel=1e-9)
    assert sp.rest_lines == pytest.approx(0.2 * FF, rel=1e-9)
    assert sp.rest_other == pytest.approx(0.4 * FF, rel=1e-9)
    assert sp.share_error(sp.worst_line()) == pytest.approx(0.0, abs=1e-9)
    # (5.6 + 2.8) fF over 15 x 9.2 fF
    assert sp.budget() == pytest.approx(8.4 / 138.0, rel=1e-9)


def test_share_error_by_hand():
    # A_L 3.9 fF of 8.4: 46.43 % against 4 of 9 units, 44.44 %: +1.98 points
    (sp,) = fw.splits(u075(a_l=3.9))
    assert sp.worst_line() == "A_L"
    assert sp.share_error("A_L") == pytest.approx(100 * 3.9 / 8.4 - 100 * 4 / 9, abs=1e-9)
    assert "share error over 1.0 pp: U075" in "\n".join(fw.report([sp]))


# ---- worst of two, both orders -----------------------------------------------------
def test_worst_line_both_orders():
    sp = fw.Split("X", 9, 0, 0, 0, 0, 0, 0, {"A_L": (45.0, 44.0), "B_L": (42.0, 44.0)})
    assert sp.worst_line() == "B_L"
    sp.shares = {"B_L": (42.0, 44.0), "A_L": (45.0, 44.0)}
    assert sp.worst_line() == "B_L"


def test_worst_rest_both_orders():
    a = fw.Split("A", 15, 0, 0, 6 * FF, 0, 0, 0, {})
    b = fw.Split("B", 15, 0, 0, 7 * FF, 0, 0, 0, {})
    assert fw.worst_rest([a, b]) is b
    assert fw.worst_rest([b, a]) is b


# ---- inputs that must fail -----------------------------------------------------------
def test_garbled_value_fails():
    with pytest.raises(mm.ModelError):
        fw.splits(u075().replace("C5 AZ fg_u075 0.1f", "C5 AZ fg_u075 one"))


def test_unit_missing_fails():
    text = u075().replace("X8 fg_u075 CN sky130", "X8 fg_u075 VSS sky130")
    with pytest.raises(mm.ModelError):
        fw.splits(text)


def test_no_path_fails():
    with pytest.raises(mm.ModelError):
        fw.splits(u075().replace("ls_lsb_path", "ls_other"))


def test_no_fringe_fails():
    with pytest.raises(mm.ModelError):
        fw.splits(u075(a_l=0, b_h=0, cn=0))


def test_missing_file_fails(tmp_path, capsys):
    assert fw.main(["fg_wiring.py", str(tmp_path / "none.spice")]) == 1
    (tmp_path / "cut.spice").write_text(u075().replace(".ends ls_lsb_path\n", ""))
    assert fw.main(["fg_wiring.py", str(tmp_path / "cut.spice")]) == 1
    assert fw.main(["fg_wiring.py"]) == 2
