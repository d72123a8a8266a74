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
    assert n1.core == pytest.approx(13.5 * FF, rel=1e-9)
    assert n1.farads == pytest.approx(9.0 * FF, rel=1e-9)
    assert n1.count == 2
    assert n2.farads == pytest.approx(5.5 * FF, rel=1e-9)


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
        assert n2.farads == pytest.approx(12.0 * FF, rel=1e-9)
        assert n4.farads == pytest.approx(13.5 * FF, rel=1e-9)


def test_leaf_wiring_counts_each_capacitor_once():
    lf = wl.extracted(text("wire_loads_leaf.spice"), "ls_leaf", "leaf")
    assert lf.wiring(["A"]) == pytest.approx(2.25 * FF, rel=1e-9)
    # A and B on one node: their 0.5 fF between them is no load
    assert lf.wiring(["A", "B"]) == pytest.approx(2.75 * FF, rel=1e-9)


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


# ---- the product's benches -----------------------------------------------------------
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
