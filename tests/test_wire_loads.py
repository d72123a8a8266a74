# ==============================================================================
# test_wire_loads.py: leaf-bench line loads on a hand-worked core
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wire_loads as wl  # noqa: E402

CASES = ROOT / "tests" / "cases"
FF = 1e-15


def text(name):
    return (CASES / name).read_text()


def world(core=None, leaf=None, deck=None):
    schem = text("wire_loads_schematic.spice")
    c = wl.extracted(core if core is not None else text("wire_loads_core.spice"), "ls_core", "core")
    lf = wl.extracted(leaf if leaf is not None else text("wire_loads_leaf.spice"), "ls_leaf", "leaf")
    taps = wl.core_taps(schem, wl.subckt_ports(schem))
    return c, taps, lf, deck if deck is not None else text("wire_loads_bench.sp")


def run(loads, **kw):
    c, taps, lf, deck = world(**kw)
    return wl.bench_loads(wl.Bench("wire_loads_bench", "ls_leaf", loads), c, taps, lf, deck)


# ---- known answer ----------------------------------------------------------------
def test_loads_by_hand():
    # n1: l1 13.5 fF less A of xa and xb, 2 x 2.25 fF: 9.0 fF
    # n2: l2 7 fF less B of xa, 1.5 fF: 5.5 fF
    n1, n2 = run([("n1", ["l1"]), ("n2", ["l2"])])
    assert (n1.net, n2.net) == ("l1", "l2")
    assert n1.core == pytest.approx(13.5 * FF, rel=1e-9, abs=0)
    assert n1.farads == pytest.approx(9.0 * FF, rel=1e-9, abs=0)
    assert n1.count == 2
    assert n2.farads == pytest.approx(5.5 * FF, rel=1e-9, abs=0)


def test_include_one_capacitor_a_node():
    b = wl.Bench("wire_loads_bench", "ls_leaf", [("n1", ["l1"]), ("n2", ["l2"])])
    inc = wl.include(b, run(b.loads), ["core", "leaf", "bench"])
    caps = [ln.split() for ln in inc.splitlines() if ln.startswith("cw_")]
    assert caps == [["cw_n1", "n1", "0", "9.000f"], ["cw_n2", "n2", "0", "5.500f"]]
    assert inc.splitlines()[1] == "* wire_loads_bench.inc: line loads from the core's extraction, generated"


def test_largest_of_several_nets_in_either_order():
    # n2 less 1.5 fF: l1 12.0 fF against l2 5.5 fF; n4, on no leaf: l1 13.5 against l2 7
    for nets in (["l1", "l2"], ["l2", "l1"]):
        n2, n4 = run([("n2", nets), ("n4", nets)])
        assert (n2.net, n4.net) == ("l1", "l1")
        assert n2.farads == pytest.approx(12.0 * FF, rel=1e-9, abs=0)
        assert n4.farads == pytest.approx(13.5 * FF, rel=1e-9, abs=0)


def test_leaf_wiring_counts_each_capacitor_once():
    lf = wl.extracted(text("wire_loads_leaf.spice"), "ls_leaf", "leaf")
    assert lf.wiring(["A"]) == pytest.approx(2.25 * FF, rel=1e-9, abs=0)
    # A and B on one node: their 0.5 fF between them is no load
    assert lf.wiring(["A", "B"]) == pytest.approx(2.75 * FF, rel=1e-9, abs=0)


# ---- missing nets ------------------------------------------------------------------
def test_missing_net_fails():
    core = text("wire_loads_core.spice").replace("C4 l2 VSS 5f", "C4 l2x VSS 5f").replace("l1 l2 2e-15", "l1 l2x 2e-15")
    with pytest.raises(wl.LoadError, match="l2 is not in the core's extraction"):
        run([("n2", ["l2"])], core=core)


def test_net_that_lvs_did_not_name_fails():
    with pytest.raises(wl.LoadError, match="l3 is not in the core's extraction"):
        run([("n3", ["l3"])])


def test_net_not_in_the_schematic_fails():
    core = text("wire_loads_core.spice").replace(".ends ls_core", "C9 l9 VSS 1f\n.ends ls_core")
    with pytest.raises(wl.LoadError, match="l9 is not a net of ls_core's schematic"):
        run([("n1", ["l9"])], core=core)


def test_leaf_port_without_wiring_fails():
    leaf = re.sub(r"^C[12] .*\n", "", text("wire_loads_leaf.spice"), flags=re.M)
    with pytest.raises(wl.LoadError, match="port B carries no wiring"):
        run([("n2", ["l2"])], leaf=leaf)


def test_leaf_more_than_core_fails():
    core = text("wire_loads_core.spice").replace("C0 l1 VSS 10f", "C0 l1 VSS 0.5f")
    with pytest.raises(wl.LoadError, match="more than the core"):
        run([("n1", ["l1"])], core=core)


def test_bench_without_its_leaf_fails():
    deck = text("wire_loads_bench.sp").replace("ls_leaf", "ls_other")
    with pytest.raises(wl.LoadError, match="no instance of ls_leaf"):
        run([("n1", ["l1"])], deck=deck)


# ---- garbled input ---------------------------------------------------------------------
GOOD = "C0 l1 VSS 10f"


@pytest.mark.parametrize("bad", ["C0 l1 VSS", "C0 l1 VSS 10q", "C0 l1 VSS 10f extra", "C0 l1 VSS -10f",
                                 "R0 l1 VSS 10", "l1 VSS 10f"])
def test_garbled_line_fails(bad):
    with pytest.raises(wl.LoadError):
        run([("n1", ["l1"])], core=text("wire_loads_core.spice").replace(GOOD, bad))


@pytest.mark.parametrize("edit", [("* ls_core, extracted by Magic", "* ls_core"),
                                  (".ends ls_core", ""),
                                  (".subckt ls_core IN VSS", ".subckt ls_other IN VSS")])
def test_garbled_netlist_fails(edit):
    with pytest.raises(wl.LoadError):
        world(core=text("wire_loads_core.spice").replace(*edit))


def test_missing_file_fails(tmp_path):
    with pytest.raises(wl.LoadError, match="missing"):
        wl.build(extracted_dir=tmp_path)


# ---- the split table (--table) -------------------------------------------------------
GROUPS = [("drivers", "ls_drv"), ("leaves", "ls_leaf")]


def splits(nets, core=None, drv=None, groups=GROUPS):
    c, taps, lf, _ = world(core=core)
    d = wl.extracted(drv if drv is not None else text("wire_loads_drv.spice"), "ls_drv", "drv")
    return [wl.split(n, c, taps, {"ls_drv": d, "ls_leaf": lf}, groups) for n in nets]


def tree(tmp_path, leave_out=()):
    """The small core as build/extracted and ip, in a scratch folder."""
    ext = tmp_path / "extracted"
    ext.mkdir()
    for cell, case in (("ls_core", "core"), ("ls_drv", "drv"), ("ls_leaf", "leaf")):
        if cell not in leave_out:
            (ext / f"{cell}.spice").write_text(text(f"wire_loads_{case}.spice"))
    (tmp_path / "cells.spice").write_text(text("wire_loads_schematic.spice").split("* ---- the core")[0])
    ip = tmp_path / "core.spice"
    ip.write_text(".include cells.spice\n" + text("wire_loads_schematic.spice").split("* ---- the core")[1])
    return ext, ip


def test_split_by_hand():
    # in fF: approx's absolute 1e-12 would pass any figure in farads
    # l1: 13.5 fF; OUT of xd 1.0; A of xa and xb 2 x 2.25 = 4.5; rest 8.0
    # l2: 7.0 fF; OUTB of xd 0.8; B of xa 1.5; rest 4.7
    l1, l2 = splits(["l1", "l2"])
    assert l1.core / FF == pytest.approx(13.5, rel=1e-9)
    assert l1.own["drivers"] / FF == pytest.approx(1.0, rel=1e-9)
    assert l1.own["leaves"] / FF == pytest.approx(4.5, rel=1e-9)
    assert l1.rest / FF == pytest.approx(8.0, rel=1e-9)
    assert l2.own["drivers"] / FF == pytest.approx(0.8, rel=1e-9)
    assert l2.own["leaves"] / FF == pytest.approx(1.5, rel=1e-9)
    assert l2.rest / FF == pytest.approx(4.7, rel=1e-9)


def test_table_from_the_files(tmp_path):
    ext, ip = tree(tmp_path)
    out = wl.table(wl.build_table(ext, ip, ["l1", "l2"], GROUPS), GROUPS, {"l1": 35})
    assert out.splitlines() == [
        "| net | in ls_core | drivers | leaves | rest | estimate before |",
        "|---|---|---|---|---|---|",
        "| l1 | 13.5 | 1.0 | 4.5 | 8.0 | 35 |",
        "| l2 | 7.0 | 0.8 | 1.5 | 4.7 | - |"]


def test_table_group_without_an_instance_is_a_dash():
    (l2,) = splits(["l2"], groups=[("drivers", "ls_drv"), ("leaves", "ls_leaf"), ("latches", "ls_latch")])
    row = wl.table([l2], [("drivers", "ls_drv"), ("leaves", "ls_leaf"), ("latches", "ls_latch")], {})
    assert row.splitlines()[2] == "| l2 | 7.0 | 0.8 | 1.5 | - | 4.7 | - |"


def test_split_missing_net_fails():
    with pytest.raises(wl.LoadError, match="l3 is not in the core's extraction"):
        splits(["l3"])


def test_split_net_not_in_the_schematic_fails():
    core = text("wire_loads_core.spice").replace(".ends ls_core", "C9 l9 VSS 1f\n.ends ls_core")
    with pytest.raises(wl.LoadError, match="l9 is not a net of ls_core's schematic"):
        splits(["l9"], core=core)


def test_split_cell_of_no_group_fails():
    with pytest.raises(wl.LoadError, match="xd is a ls_drv, which no group"):
        splits(["l1"], groups=[("leaves", "ls_leaf")])


def test_split_port_without_wiring_fails():
    drv = text("wire_loads_drv.spice").replace("C0 OUT VSS 0.75f\n", "").replace("C2 OUT OUTB 0.25f\n", "")
    with pytest.raises(wl.LoadError, match="port OUT carries no wiring"):
        splits(["l1"], drv=drv)


def test_split_leaves_more_than_core_fails():
    core = text("wire_loads_core.spice").replace("C4 l2 VSS 5f", "C4 l2 VSS 0.1f").replace("l1 l2 2e-15", "l1 l2 0.1f")
    with pytest.raises(wl.LoadError, match="more than the core"):
        splits(["l2"], core=core)


def test_split_garbled_leaf_line_fails(tmp_path):
    ext, ip = tree(tmp_path)
    (ext / "ls_drv.spice").write_text(text("wire_loads_drv.spice").replace("C1 OUTB VSS 0.55f", "C1 OUTB VSS"))
    with pytest.raises(wl.LoadError, match="capacitor not"):
        wl.build_table(ext, ip, ["l1"], GROUPS)


def test_split_missing_leaf_file_fails(tmp_path):
    ext, ip = tree(tmp_path, leave_out=("ls_drv",))
    with pytest.raises(wl.LoadError, match="ls_drv.spice: missing"):
        wl.build_table(ext, ip, ["l1"], GROUPS)


def test_table_option_usage():
    assert wl.main(["wire_loads.py", "--tables"]) == 2


# ---- the product's benches -----------------------------------------------------------
def test_table_nets_are_the_benches_nets_and_groups_the_cores_cells():
    assert sorted(wl.TABLE_NETS) == sorted({n for b in wl.BENCHES for _, nets in b.loads for n in nets})
    cells = {m[1].lower() for m in re.finditer(r"^x\S*\s.*?(\S+)\s*$", wl.CORE_IP.read_text(), re.M | re.I)}
    assert cells == {cell for _, cell in wl.GROUPS}


def test_each_bench_takes_its_include_and_no_typed_wire_load():
    for b in wl.BENCHES:
        deck = (ROOT / "benches" / f"{b.name}.sp").read_text()
        assert f".include ../build/wire_loads/{b.name}.inc" in deck, b.name
        assert not re.search(r"^cw_", deck, re.M | re.I), b.name


def test_every_load_is_a_net_of_the_core_and_a_node_of_its_bench():
    schem = wl.CORE_IP.read_text()
    ports = {}
    for inc in re.findall(r"^\.include\s+(\S+)", schem, re.M):
        ports.update(wl.subckt_ports((wl.CORE_IP.parent / inc).read_text()))
    taps = wl.core_taps(schem, ports)
    for b in wl.BENCHES:
        deck = (ROOT / "benches" / f"{b.name}.sp").read_text().lower()
        for node, nets in b.loads:
            assert re.search(rf"\s{re.escape(node)}\s", deck), (b.name, node)
            for net in nets:
                assert net in taps, (b.name, net)
