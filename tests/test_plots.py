# ==============================================================================
# test_plots: the datasheet plots' readers
# ==============================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)
STATES = [(ia, ib) for ia, ib, _, _ in plots.STATES]


def model_csv(path, rows):
    path.write_text("stage,ia,ib,mean_mv,sigma_mv\n" + "".join(rows))
    return path


def full_rows(value=lambda s, ia, ib: 10 * ia + ib + 0.5):
    return [f"{s.name},{ia},{ib},{value(s.name, ia, ib)},0.5\n"
            for s in plots.weights.TABLE for ia, ib in STATES]


# ---- model table ---------------------------------------------------------------
def test_model_table_known(tmp_path):
    got = plots.model_margins(model_csv(tmp_path / "m.csv", full_rows()))
    assert got["MAG0"][STATES.index((3, 1))] == 31.5
    assert got["EA"][STATES.index((1, 3))] == 13.5


def test_model_table_rows_in_any_order(tmp_path):
    rows = full_rows()
    got = plots.model_margins(model_csv(tmp_path / "m.csv", rows[::-1]))
    assert got["U075"][STATES.index((2, 0))] == 20.5


def test_model_table_missing_state(tmp_path):
    rows = [r for r in full_rows() if not r.startswith("SGN,2,2,")]
    with pytest.raises(plots.PlotError, match="15 pin states of SGN"):
        plots.model_margins(model_csv(tmp_path / "m.csv", rows))


def test_model_table_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.model_margins(model_csv(tmp_path / "m.csv", full_rows() + ["MAG0,1\n"]))


def test_model_table_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.model_margins(tmp_path / "none.csv")


# ---- mismatch samples ----------------------------------------------------------
def samples(tmp_path, values):
    run = tmp_path / "run"
    for k, v in enumerate(values, start=1):
        d = run / "spec" / "margin" / f"ss_cold_sample_{k}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"worst_mv = {v}\nworst_ea_mv = 999\n")
    return run


def test_samples_known(tmp_path):
    w = plots.sample_margins(samples(tmp_path, [70.0, 74.0, 72.0]))
    assert sorted(w) == [70.0, 72.0, 74.0]
    assert math.isclose(w.mean() - 3 * w.std(ddof=1), 66.0)


def test_samples_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.sample_margins(samples(tmp_path, [70.0, "7x"]))


def test_samples_too_few(tmp_path):
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.sample_margins(samples(tmp_path, [70.0]))


# ---- which netlist ---------------------------------------------------------------
def test_source_named(tmp_path):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "ls_phase.schematic.spice").write_text("")
    assert plots.source(tmp_path) == "schematic"
    (tmp_path / "netlists" / "ls_lsb_path.spice").write_text("")
    assert plots.source(tmp_path) == "ls_lsb_path extracted"
    for cell in ("ls_msb_path", "ls_sampler", "ls_latch"):
        (tmp_path / "netlists" / f"{cell}.spice").write_text("")
    assert plots.source(tmp_path) == "ls_lsb_path, ls_msb_path, ls_sampler, ls_latch extracted"
    (tmp_path / "netlists" / "ls_phase.spice").write_text("")
    assert plots.source(tmp_path) == "every leaf extracted"
    (tmp_path / "netlists" / "ls_core.spice").write_text("")
    assert plots.source(tmp_path) == "core extracted"


def test_source_without_netlists(tmp_path):
    with pytest.raises(plots.PlotError, match="no netlist"):
        plots.source(tmp_path)


# ---- three-pin margin plot -------------------------------------------------------
_spec3 = importlib.util.spec_from_file_location("plots3", ROOT / "tools" / "plots3.py")
plots3 = importlib.util.module_from_spec(_spec3)
_spec3.loader.exec_module(plots3)


def test_plots3_source_named_from_netlists(tmp_path):
    nets = tmp_path / "netlists"
    nets.mkdir()
    with pytest.raises(plots3.PlotError):
        plots3.source(tmp_path)
    (nets / "ls3_arr_mag0.schematic.spice").write_text("*\n")
    assert plots3.source(tmp_path) == "schematic"
    (nets / "ls_sampler.spice").write_text("*\n")
    assert plots3.source(tmp_path) == "ls_sampler extracted"


def test_plots3_needs_four_runs(tmp_path):
    for ia in (0, 1, 2):
        d = tmp_path / "spec" / "margin3" / f"ss_cold_ia_{ia}"
        d.mkdir(parents=True)
        (d / "fg.data").write_text("time en\n0 0\n1 0\n")
    with pytest.raises(plots3.PlotError, match="3 runs"):
        plots3.state_margins(tmp_path)


def test_plots3_garbled_run_fails(tmp_path):
    for ia in range(4):
        d = tmp_path / "spec" / "margin3" / f"ss_cold_ia_{ia}"
        d.mkdir(parents=True)
        (d / "fg.data").write_text("time en az\n0 0 x\n")
    with pytest.raises(plots3.margin.MarginError):
        plots3.state_margins(tmp_path)
