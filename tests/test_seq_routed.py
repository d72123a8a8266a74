# ==============================================================================
# test_seq_routed: the routed sequencer's netlist, seq2spice with a DEF
# ==============================================================================
import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import seq2spice  # noqa: E402

CASES = ROOT / "tests/cases/seq_routed"
KIT   = str(CASES / "kit.spice")
DEF   = (CASES / "routed.def").read_text()
GOOD  = json.loads((CASES / "routed.json").read_text())
FLOW  = ROOT / "build/flow/results/sky130hd/ls_seq/base"


def files(tmp_path, data=GOOD, deftext=DEF):
    n, d = tmp_path / "n.json", tmp_path / "n.def"
    n.write_text(data if isinstance(data, str) else json.dumps(data))
    d.write_text(deftext)
    return str(n), str(d)


def edited(edit):
    data = copy.deepcopy(GOOD)
    edit(data["modules"]["top"])
    return data


# ---- known answer ----------------------------------------------------------------
def test_known_answer(tmp_path):
    """Open output named, decap added with its rails, fill and tap counted only."""
    n, d = files(tmp_path)
    assert seq2spice.convert(n, KIT, def_path=d).splitlines()[1:] == [
        f"* physical-only instances of {d}: 1 with devices (sky130_fd_sc_hd__decap_3), "
        "2 without (sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__tapvpwrvgnd_1), "
        "power pins joined by name",
        ".subckt top a y VDD VSS",
        "Xu1 a VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1",
        "Xclkload0 n1 VSS VSS VDD VDD clkload0_X_open sky130_fd_sc_hd__clkbuf_1",
        "Xu2 n1 VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1",
        "XDECAP_0 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3",
        ".ends top",
    ]


def test_kit_devices():
    assert seq2spice.read_kit_devices(KIT) == {
        "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__decap_3"}


@pytest.mark.parametrize("order, header", [(["y", "a"], "y a"), (["a", "y"], "a y")])
def test_port_order_kept(tmp_path, order, header):
    """Both orders of another netlist's ports come out as given."""
    n, d = files(tmp_path)
    other = edited(lambda m: m.update(ports={p: m["ports"][p] for p in order}))
    o = tmp_path / "order.json"
    o.write_text(json.dumps(other))
    lines = seq2spice.convert(n, KIT, def_path=d, ports_of=str(o)).splitlines()
    assert lines[2] == f".subckt top {header} VDD VSS"


# ---- what must fail ----------------------------------------------------------------
def test_open_output_without_def_fails(tmp_path):
    n, _ = files(tmp_path)
    with pytest.raises(seq2spice.NetlistError, match="pin X of clkload0 .* unconnected"):
        seq2spice.convert(n, KIT)


@pytest.mark.parametrize("edit, message", [
    (lambda m: m["cells"]["u2"]["connections"].pop("A"), "pin A of u2 .* unconnected"),
    (lambda m: m["netnames"].update(clkload0_X_open={"hide_name": 0, "bits": [9]}),
     "node clkload0_X_open is taken"),
    (lambda m: m["cells"].pop("u2"), "2 cells in .*: not the same run"),
])
def test_bad_routed_netlist_fails(tmp_path, edit, message):
    n, d = files(tmp_path, edited(edit))
    with pytest.raises(seq2spice.NetlistError, match=message):
        seq2spice.convert(n, KIT, def_path=d)


@pytest.mark.parametrize("deftext, message", [
    (DEF.replace("COMPONENTS 6 ;", "COMPONENTS 7 ;"), "COMPONENTS says 7, 6 read"),
    (DEF.replace("END COMPONENTS", "END COMPS"), "no COMPONENTS section"),
    ("", "no COMPONENTS section"),
    (DEF.replace("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__inv_1"), "4 logic instances"),
])
def test_bad_def_fails(tmp_path, deftext, message):
    n, d = files(tmp_path, deftext=deftext)
    with pytest.raises(seq2spice.NetlistError, match=message):
        seq2spice.convert(n, KIT, def_path=d)


def test_ports_differ_fails(tmp_path):
    n, d = files(tmp_path)
    other = edited(lambda m: m["ports"].pop("y"))
    o = tmp_path / "order.json"
    o.write_text(json.dumps(other))
    with pytest.raises(seq2spice.NetlistError, match="differ from those whose order to keep"):
        seq2spice.convert(n, KIT, def_path=d, ports_of=str(o))


def test_cli_missing_def(tmp_path):
    n, _ = files(tmp_path)
    r = subprocess.run([sys.executable, str(ROOT / "tools/seq2spice.py"), n, "--kit-spice", KIT,
                        "--def", str(tmp_path / "absent.def")], capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
    assert "cannot read the DEF" in r.stderr


# ---- the flow's own netlist ---------------------------------------------------------
def test_routed_netlist():
    """Every instance of the flow's Verilog once, the synthesised ports' order, no decap."""
    for f in (FLOW / "6_final.v", FLOW / "6_final.def", ROOT / "build/ls_seq_routed.json",
              ROOT / "build/ls_seq.json"):
        assert f.is_file(), f"{f} missing: run make (the flow, tools/ls_seq_routed.ys)"
    kit = Path(os.environ["PDK_ROOT"]) / seq2spice.KIT_SPICE
    text = seq2spice.convert(str(ROOT / "build/ls_seq_routed.json"), str(kit),
                             def_path=str(FLOW / "6_final.def"),
                             ports_of=str(ROOT / "build/ls_seq.json"))
    lines = text.splitlines()
    assert lines[2] == ".subckt ls_seq clk rst_n start en rel smp az ev lat valid VDD VSS"
    assert re.match(r"\* physical-only instances of .*: 0 with devices, \d+ without ", lines[1])
    xs = [ln.split() for ln in lines if ln.startswith("X")]
    verilog = (FLOW / "6_final.v").read_text()
    v_insts = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(", verilog, re.M)
    assert len(v_insts) > 60
    assert sorted(x[-1] for x in xs) == sorted(c for c, _ in v_insts)


# ---- the flow's run folder option ------------------------------------------------------
def test_flow_run_folder(tmp_path):
    """--run reads that folder: an empty one is missing the final files."""
    import flow
    saved = flow.RUN, flow.OUT
    try:
        with pytest.raises(flow.FlowError, match="--run needs a folder"):
            flow.main(["--run"])
        with pytest.raises(flow.FlowError, match="--out needs a folder"):
            flow.main(["--reports", "--out"])
        with pytest.raises(flow.FlowError, match="--out is for --reports"):
            flow.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path / "sta")])
        assert not (tmp_path / "run").exists()
        with pytest.raises(flow.FlowError, match=f"missing {re.escape(str(tmp_path))}"):
            flow.main(["--reports", "--run", str(tmp_path)])
    finally:
        flow.RUN, flow.OUT = saved


def test_flow_reports_out(tmp_path, capsys):
    """--reports --out: STA files in that folder, the run folder untouched."""
    import flow
    run = ROOT / "build/flow"
    assert (FLOW / "6_final.odb").is_file(), "build/flow missing: run make (the flow)"
    before = {p: p.stat().st_mtime_ns for p in run.rglob("*")}
    saved = flow.RUN, flow.OUT
    try:
        assert flow.main(["--reports", "--run", str(run), "--out", str(tmp_path)]) == 0
    finally:
        flow.RUN, flow.OUT = saved
    assert {p: p.stat().st_mtime_ns for p in run.rglob("*")} == before
    assert sorted(p.name for p in tmp_path.iterdir()) == \
        ["sta_fast.log", "sta_fast.tcl", "sta_slow.log", "sta_slow.tcl", "vars.log"]
    assert re.search(r"^setup_slack_ns = \d+\.\d{4}$", capsys.readouterr().out, re.M)
