# ==============================================================================
# test_codes3: the code sweep's reading of signoff sim's run lines
# ==============================================================================
# Inputs: run lines typed by line() below, in signoff sim's form, with known
# figures; one sweep's 27 codes (54 at two temperatures).

import dataclasses
import itertools
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import codes3_sweep as cs  # noqa: E402

TIMING, CURRENT, QUIESCENT = cs.SWEEPS


def line(bench, corner, ia, ib, ic, temp=None, **figures):
    where = f"ia={ia:.1f} ib={ib:.1f} ic={ic:.1f}" + (f" temp={temp:.1f}" if temp is not None else "")
    body = ", ".join(f"{k}={v}" for k, v in figures.items())
    return f"{bench} {corner} {where}: t_st=1.28e-07, {body}"


def codes():
    return list(itertools.product(range(3), repeat=3))


def current_log(figure=lambda ia, ib, ic: 150 + ia + 3 * ib + 9 * ic, skip=(), wrong=()):
    out = ["Not a sign-off. some other line"]
    for ia, ib, ic in codes():
        if (ia, ib, ic) in skip:
            continue
        ok = 0 if (ia, ib, ic) in wrong else 1
        out.append(line("current3", "tt", ia, ib, ic, codes_right=ok,
                        i_avg_ua=figure(ia, ib, ic)))
    return out


def by_v(res):
    return {(r.v, r.temp): r for r in res}


# ---- known answers -----------------------------------------------------------

def test_value_of_levels():
    assert cs.value(0, 0, 0) == -13 and cs.value(2, 2, 2) == 13 and cs.value(1, 1, 1) == 0
    assert cs.value(2, 0, 1) == 6 and cs.value(1, 2, 0) == 2 and cs.value(0, 1, 2) == -8


def test_line_read_exactly():
    r = cs.parse_line(line("timing3", "ss_cold", 2, 0, 1, -40, l_sgn=-6.8283e-09,
                           codes_right=1, t_latch_us=1.8489))
    assert (r.bench, r.corner, r.ia, r.ib, r.ic, r.temp) == ("timing3", "ss_cold", 2, 0, 1, -40.0)
    assert r.figures == {"t_st": 1.28e-07, "l_sgn": -6.8283e-09, "codes_right": 1.0,
                         "t_latch_us": 1.8489}
    assert cs.parse_line(line("quiescent3", "ff_hot", 0, 1, 2, iq_ua="4.5e-01")).figures["iq_ua"] \
        == 0.45


def test_every_code_and_its_figure():
    res = cs.results(cs.parse_log("\n".join(current_log()), CURRENT), CURRENT)
    assert len(res) == 27 and not any(r.fault for r in res)
    got = by_v(res)
    # figure 150 + ia + 3 ib + 9 ic: v = +13 at 2 2 2 gives 176, v = -13 gives 150
    assert got[(13, None)].figure == 176 and got[(-13, None)].figure == 150
    assert got[(6, None)].levels == (2, 0, 1) and got[(6, None)].figure == 161
    w = cs.worst(res)
    assert (w.v, w.figure) == (13, 176)


def test_worst_in_both_orders():
    """The highest figure wins whether it comes first or last."""
    for peak in ((0, 0, 0), (2, 2, 2), (1, 0, 2)):
        fig = lambda ia, ib, ic, p=peak: 300.0 if (ia, ib, ic) == p else 100.0 + ia
        lines = current_log(fig)
        for order in (lines, lines[::-1]):
            w = cs.worst(cs.results(cs.parse_log("\n".join(order), CURRENT), CURRENT))
            assert w.levels == peak and w.figure == 300.0


def test_tie_goes_to_the_lowest_code_in_both_orders():
    lines = current_log(lambda ia, ib, ic: 200.0 if (ia, ib, ic) in ((2, 1, 1), (0, 2, 1)) else 1.0)
    for order in (lines, lines[::-1]):
        w = cs.worst(cs.results(cs.parse_log("\n".join(order), CURRENT), CURRENT))
        assert w.v == -6 and w.levels == (0, 2, 1)


def test_wrong_code_is_the_worst_and_listed():
    res = cs.results(cs.parse_log("\n".join(current_log(wrong=[(1, 1, 0)])), CURRENT), CURRENT)
    bad = [r for r in res if r.fault]
    assert [(r.v, r.fault) for r in bad] == [(-1, "code latched wrong")]
    assert cs.worst(res).v == -1


def test_figure_is_not_judged_here():
    """A bound is signoff's to judge: a high figure is the worst, not a fault."""
    res = cs.results(cs.parse_log("\n".join(current_log(lambda *l: 4010.0 if l == (1, 1, 1) else 399.0)),
                                  CURRENT), CURRENT)
    assert not any(r.fault for r in res)
    assert (cs.worst(res).v, cs.worst(res).figure) == (0, 4010.0)


def test_negative_current_is_no_worst():
    lines = current_log(lambda ia, ib, ic: -500.0 if ic == 2 else 10.0)
    w = cs.worst(cs.results(cs.parse_log("\n".join(lines), CURRENT), CURRENT))
    assert w.figure == 10.0


def test_two_temperatures_each_their_own():
    out = []
    for (ia, ib, ic), t in itertools.product(codes(), (-40, 125)):
        fig = 1.85 if t == -40 else 1.84
        if (ia, ib, ic, t) == (0, 1, 2, 125):
            fig = 1.99
        out.append(line("timing3", "ss_cold", ia, ib, ic, t, codes_right=1, t_latch_us=fig))
    res = cs.results(cs.parse_log("\n".join(out), TIMING), TIMING)
    assert len(res) == 54
    hot = cs.worst([r for r in res if r.temp == 125])
    assert (hot.v, hot.figure) == (-8, 1.99)
    cold = cs.worst([r for r in res if r.temp == -40])
    assert (cold.v, cold.figure) == (-13, 1.85)   # a tie of 27: the lowest code


# ---- missing and garbled input -----------------------------------------------

def test_missing_run_is_a_fault():
    res = cs.results(cs.parse_log("\n".join(current_log(skip=[(2, 2, 2)])), CURRENT), CURRENT)
    assert [(r.v, r.fault) for r in res if r.fault] == [(13, "no run line")]


def test_missing_figure_is_a_fault():
    lines = current_log()
    lines[5] = lines[5].replace(", i_avg_ua=", ", other=")
    res = cs.results(cs.parse_log("\n".join(lines), CURRENT), CURRENT)
    assert [r.fault for r in res if r.fault] == ["no i_avg_ua figure"]
    lines = current_log()
    lines[3] = lines[3].replace("codes_right=1, ", "")
    res = cs.results(cs.parse_log("\n".join(lines), CURRENT), CURRENT)
    assert [r.fault for r in res if r.fault] == ["no codes_right figure"]


def test_empty_log_fails_every_code():
    res = cs.results(cs.parse_log("", CURRENT), CURRENT)
    assert len(res) == 27 and all(r.fault == "no run line" for r in res)


@pytest.mark.parametrize("bad", [
    "current3 tt ia=1.0 ib=1.0 ic=1.0: codes_right=1, i_avg_ua=1.2.3",
    "current3 tt ia=1.0 ib=1.0 ic=1.0: codes_right=1, i_avg_ua=",
    "current3 tt ia=1.0 ib=1.0 ic=1.0 codes_right=1",
    "current3 tt ia=1.0 ib=1.0: codes_right=1, i_avg_ua=100",
    "current3 tt ia=3.0 ib=1.0 ic=1.0: codes_right=1, i_avg_ua=100",
    "current3 tt ia=0.5 ib=1.0 ic=1.0: codes_right=1, i_avg_ua=100",
    "current3 tt ia=1.0 ib=1.0 ic=1.0: codes_right=1; i_avg_ua=100",
])
def test_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        cs.parse_log(bad, CURRENT)


def test_duplicate_or_foreign_run_fails():
    lines = current_log()
    with pytest.raises(ValueError, match="two runs"):
        cs.results(cs.parse_log("\n".join(lines + lines[-1:]), CURRENT), CURRENT)
    hot = line("current3", "tt", 1, 1, 1, 125, codes_right=1, i_avg_ua=100)
    with pytest.raises(ValueError, match="not swept"):
        cs.results(cs.parse_log("\n".join(lines[:-1] + [hot]), CURRENT), CURRENT)
    other = dataclasses.replace(cs.parse_line(lines[1]), bench="timing3")
    with pytest.raises(ValueError, match="timing3"):
        cs.results([other], CURRENT)


# ---- the page from logs ------------------------------------------------------

VERDICT = "row quiescent3, met on the schematic: 0.63 uA (at most 2) at ff_hot ia=2.0 ib=2.0 ic=2.0"


def write_logs(tmp_path, quiescent_lines, exits=(0, 0, 0)):
    out = tmp_path / cs.OUT
    out.mkdir(parents=True)
    timing = [line("timing3", "ss_cold", ia, ib, ic, t, codes_right=1, t_latch_us=1.85)
              for (ia, ib, ic), t in itertools.product(codes(), (-40, 125))]
    (out / "timing3.log").write_text("\n".join(timing + ["row latch3_time, met"]) + "\n")
    (out / "current3.log").write_text("\n".join(current_log() + ["row avg3_current, met"]) + "\n")
    (out / "quiescent3.log").write_text("\n".join(quiescent_lines + [VERDICT]) + "\n")
    info = {"tree at the start": "commit 0000000", "started": "s", "timing3": "a",
            "current3": "b", "quiescent3": "c", "finished": "f",
            "exits": dict(zip(("timing3", "current3", "quiescent3"), exits))}
    (out / "run.json").write_text(json.dumps(info))
    (tmp_path / "doc").mkdir()


def quiescent_lines(wrong=()):
    return [line("quiescent3", "ff_hot", ia, ib, ic, codes_right=0 if (ia, ib, ic) in wrong else 1,
                 iq_ua=0.5 + 0.01 * cs.value(ia, ib, ic))
            for ia, ib, ic in codes()]


def test_page_from_logs(tmp_path, monkeypatch):
    write_logs(tmp_path, quiescent_lines())
    monkeypatch.setattr(cs, "ROOT", tmp_path)
    assert cs.main(["codes3_sweep.py", "--logs"]) == 0
    text = (tmp_path / "doc/codes3.md").read_text()
    assert "Generated by tools/codes3_sweep.py" in text and "commit 0000000" in text
    assert text.count("\n| +13 | VDD VDD VDD | 1.85 | 1.85 | 176 | 0.63 |") == 1
    assert "| ff_hot | +13 | VDD VDD VDD | 0.63 | uA | none | quiescent3 |" in text
    assert "\n" + VERDICT + "\n" in text and "exits" not in text
    assert "| ss_cold, -40 C | -13 | VSS VSS VSS | 1.85, 27 codes alike |" in text


def test_page_lists_a_failure_and_exits_1(tmp_path, monkeypatch):
    write_logs(tmp_path, quiescent_lines(wrong=[(0, 0, 1)]))
    monkeypatch.setattr(cs, "ROOT", tmp_path)
    assert cs.main(["codes3_sweep.py", "--logs"]) == 1
    text = (tmp_path / "doc/codes3.md").read_text()
    assert ("| ff_hot | -12 | VSS VSS mid | 0.38 (code or VALID wrong after latch) | uA | -12 |"
            " quiescent3 |") in text


def test_failed_signoff_row_exits_1(tmp_path, monkeypatch):
    write_logs(tmp_path, quiescent_lines(), exits=(0, 1, 0))
    monkeypatch.setattr(cs, "ROOT", tmp_path)
    assert cs.main(["codes3_sweep.py", "--logs"]) == 1


def test_log_without_verdict_fails(tmp_path, monkeypatch):
    write_logs(tmp_path, quiescent_lines())
    log = tmp_path / cs.OUT / "current3.log"
    log.write_text(log.read_text().replace("row avg3_current, met\n", ""))
    monkeypatch.setattr(cs, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="no row verdict"):
        cs.main(["codes3_sweep.py", "--logs"])


def test_missing_log_fails(tmp_path, monkeypatch):
    write_logs(tmp_path, quiescent_lines())
    (tmp_path / cs.OUT / "current3.log").unlink()
    monkeypatch.setattr(cs, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        cs.main(["codes3_sweep.py", "--logs"])
    assert not (tmp_path / "doc/codes3.md").exists()
