# ==============================================================================
# test_leaf_layout: drawn sampler and latch against their netlists
# ==============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

LEAVES = ("ls_sampler", "ls_latch")


def draw(tree, *args):
    """ls_leaf.py run in a copy: layout and netlists only, GDS under tree."""
    (tree / "layout").mkdir(exist_ok=True)
    for f in ("kit.py", "ls_leaf.py"):
        shutil.copy(ROOT / "layout" / f, tree / "layout" / f)
    shutil.copytree(ROOT / "ip", tree / "ip", dirs_exist_ok=True)
    return subprocess.run([sys.executable, str(tree / "layout" / "ls_leaf.py"), *args],
                          capture_output=True, text=True)


# ---- netlist reader --------------------------------------------------------------
def test_reader_known_cell(tmp_path):
    f = tmp_path / "inv.spice"
    f.write_text(".subckt inv A Y VDD VSS\n"
                 "* comment\n"
                 "xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                 "xp Y A VDD VDD sky130_fd_pr__pfet_01v8\n+ w=1 l=0.25\n"
                 ".ends inv\n"
                 ".subckt other B VSS\nxq B B VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=9\n.ends other\n")
    ports, devs = kit.devices_of(f, "inv")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(d["name"], d["d"], d["g"], d["s"], d["w"], d["l"]) for d in devs] == [
        ("xn", "Y", "A", "VSS", 0.5, 0.15), ("xp", "Y", "A", "VDD", 1.0, 0.25)]


@pytest.mark.parametrize("line", ["xn A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5",
                                  "xn A A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"])
def test_reader_garbled_line_fails(tmp_path, line):
    f = tmp_path / "bad.spice"
    f.write_text(f".subckt bad A VSS\n{line}\n.ends bad\n")
    with pytest.raises((KeyError, ValueError)):
        kit.devices_of(f, "bad")


def test_reader_missing_cell_fails(tmp_path):
    f = tmp_path / "inv.spice"
    f.write_text(".subckt inv A Y VDD VSS\nxn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends inv\n")
    with pytest.raises(ValueError):
        kit.devices_of(f, "ls_latch")


# ---- drawn cells -------------------------------------------------------------------
@pytest.mark.parametrize("cell", LEAVES)
def test_every_port_labelled_and_every_device_drawn(tmp_path, cell):
    r = draw(tmp_path, cell)
    assert r.returncode == 0, r.stderr
    ports, devs = kit.devices_of(ROOT / "ip" / f"{cell}.spice", cell)
    lib = gdstk.read_gds(tmp_path / "build" / "gds" / f"{cell}.gds")
    top = lib.top_level()[0]
    assert top.name == cell
    labels = sorted(lb.text for lb in top.labels)
    assert labels == sorted(ports)
    diff = [p for p in top.polygons if (p.layer, p.datatype) == (65, 20)]
    assert len(diff) == len(devs)
    lvt = [p for p in top.polygons if (p.layer, p.datatype) == (125, 44)]
    assert len(lvt) == sum("lvt" in d["model"] for d in devs)


@pytest.mark.parametrize("args", [(), ("ls_phase",), ("ls_sampler", "ls_latch")])
def test_wrong_cell_fails_and_draws_nothing(tmp_path, args):
    r = draw(tmp_path, *args)
    assert r.returncode != 0 and "usage" in r.stderr
    assert not (tmp_path / "build").exists()
