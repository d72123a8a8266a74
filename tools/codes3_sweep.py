#!/usr/bin/env python3
# ==============================================================================
# codes3_sweep: every three-pin code on the kit-cell benches
# ==============================================================================
#   python3 tools/codes3_sweep.py [-j N] [--doc doc/codes3.md]
#   python3 tools/codes3_sweep.py --logs   the page again from the last run's logs
# Exit 1 if signoff sim failed a row, a run gave no line, a code latched wrong
# or a figure is missing; the page is written all the same, failures listed.

import argparse
import datetime
import itertools
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lockstrap3.toml"
OUT = "build/codes3"


@dataclass(frozen=True)
class Sweep:
    bench: str
    corner: str
    temps: tuple    # () keeps the corner's own
    figure: str     # the row's figure, highest worst
    unit: str
    row: str        # the CI row that runs the worst codes
    title: str
    wrong: str      # what codes_right = 0 means


SWEEPS = (
    Sweep("timing3",    "ss_cold", (-40, 125), "t_latch_us", "us", "latch3_time",
          "START to latched code", "code latched wrong"),
    Sweep("current3",   "tt",      (),         "i_avg_ua",   "uA", "avg3_current",
          "average current, START to latch", "code latched wrong"),
    Sweep("quiescent3", "ff_hot",  (),         "iq_ua",      "uA", "quiescent3",
          "current after latch, powered down", "code or VALID wrong after latch"),
)

LEVEL = {0: "VSS", 1: "mid", 2: "VDD"}


def value(ia, ib, ic):
    """v = 9A + 3B + C of level indices 0 VSS, 1 mid, 2 VDD."""
    return 9 * (ia - 1) + 3 * (ib - 1) + (ic - 1)


# ---- signoff sim's lines ---------------------------------------------------------
# one a run: "timing3 ss_cold ia=0.0 ib=1.0 ic=2.0 temp=-40.0: t_st=1.28e-07, ..."
RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=-?[0-9.eE+-]+)*): (.*)$")
NUMBER = r"-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})$")


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    ia: int
    ib: int
    ic: int
    temp: object    # float, or None at the corner's own
    figures: dict


def parse_line(line):
    """A Run from one of signoff sim's run lines; ValueError if garbled."""
    m = RUN_LINE.match(line.rstrip("\n"))
    if not m:
        raise ValueError(f"not a run line: {line!r}")
    bench, corner, where, body = m.groups()
    params = dict(kv.split("=") for kv in where.split())
    for key in ("ia", "ib", "ic"):
        if key not in params:
            raise ValueError(f"run line without {key}: {line!r}")
    levels = {}
    for key in ("ia", "ib", "ic"):
        x = float(params[key])
        if x not in (0.0, 1.0, 2.0):
            raise ValueError(f"{key}={params[key]} is no level index: {line!r}")
        levels[key] = int(x)
    figures = {}
    for item in body.split(", "):
        f = FIGURE.match(item.strip())
        if not f:
            raise ValueError(f"garbled figure {item!r} in {line!r}")
        figures[f[1]] = float(f[2])
    temp = float(params["temp"]) if "temp" in params else None
    return Run(bench, corner, levels["ia"], levels["ib"], levels["ic"], temp, figures)


def verdicts(text):
    """signoff's own judgement of each row, as it printed it."""
    return [line for line in text.splitlines() if line.startswith("row ")]


def parse_log(text, sweep):
    """Runs of one sweep from signoff sim's output; other lines are passed over."""
    runs = []
    for line in text.splitlines():
        if line.startswith(f"{sweep.bench} {sweep.corner} "):
            runs.append(parse_line(line))
    return runs


# ---- every code's result, the worst ----------------------------------------------

@dataclass(frozen=True)
class Result:
    v: int
    levels: tuple   # ia, ib, ic
    temp: object
    figure: object  # float or None
    right: bool
    fault: str      # "" or why the code fails


def results(runs, sweep):
    """One Result a code and temperature; a code with no run, or two, is a fault."""
    temps = sweep.temps or (None,)
    seen = {}
    for r in runs:
        if r.bench != sweep.bench or r.corner != sweep.corner:
            raise ValueError(f"run of {r.bench} at {r.corner} in the {sweep.bench} sweep")
        if r.temp not in temps:
            raise ValueError(f"{sweep.bench}: run at {r.temp} C, not swept")
        key = (r.ia, r.ib, r.ic, r.temp)
        if key in seen:
            raise ValueError(f"{sweep.bench}: two runs at {key}")
        seen[key] = r
    out = []
    for (ia, ib, ic), t in itertools.product(itertools.product(range(3), repeat=3), temps):
        r = seen.get((ia, ib, ic, t))
        v = value(ia, ib, ic)
        if r is None:
            out.append(Result(v, (ia, ib, ic), t, None, False, "no run line"))
            continue
        right = r.figures.get("codes_right")
        fig = r.figures.get(sweep.figure)
        if right not in (0.0, 1.0):
            fault = "no codes_right figure" if right is None else f"codes_right = {right:g}"
        elif right == 0.0:
            fault = sweep.wrong
        elif fig is None:
            fault = f"no {sweep.figure} figure"
        else:
            fault = ""
        out.append(Result(v, (ia, ib, ic), t, fig, right == 1.0, fault))
    return out


def worst(res):
    """The worst result: a failing one first, else the highest figure; ties to the
    lowest v, so that the pick does not follow the order of the runs."""
    if not res:
        raise ValueError("no results")
    return max(res, key=lambda r: (r.fault != "", r.figure if r.figure is not None else 0.0,
                                   -r.v))


# ---- the page ------------------------------------------------------------------

def cell(r):
    """A figure as signoff sim prints it (five digits), its fault beside it."""
    if r.fault and r.figure is None:
        return r.fault
    text = f"{r.figure:.5g}"
    return f"{text} ({r.fault})" if r.fault else text


def signed(v):
    return f"{v:+d}" if v else "0"


def where(sweep, t):
    return sweep.corner + (f", {t:g} C" if t is not None else "")


def page(by_sweep, run_info, verdicts_of=None):
    verdicts_of = verdicts_of or {}
    cols = [(s, t) for s in SWEEPS for t in (s.temps or (None,))]
    lines = [
        "# lockstrap3: kit-cell code sweep",
        "",
        "Generated by tools/codes3_sweep.py (`make codes3`) from the runs below;",
        "not edited by hand. Every figure is from the schematic (every block as",
        "its schematic, the sequencer as kit cells).",
        "",
        "## 1. The run",
        "",
        "Each bench ran once for each of the 27 codes at mid-level 0.50 VDD, one code",
        "a run, with the sequencer as kit cells, through `signoff sim`.",
        "",
        "| item | value |",
        "|---|---|",
    ]
    for k, v in run_info.items():
        if k != "exits":
            lines.append(f"| {k} | {v} |")
    lines += [
        "",
        "## 2. Every code",
        "",
        "The table gives each code's figure at each corner; a code latched wrong or",
        "a run that printed no figure is named in its cell.",
        "",
        "| v | A B C | " + " | ".join(f"{s.title}, {where(s, t)} ({s.unit})" for s, t in cols)
        + " |",
        "|---|---|" + "---|" * len(cols),
    ]
    rows = {}
    for (s, t) in cols:
        for r in by_sweep[s.bench]:
            if r.temp == t:
                rows.setdefault((r.v, r.levels), {})[(s.bench, t)] = r
    for (v, lv), got in sorted(rows.items()):
        cells = [cell(got[(s.bench, t)]) if (s.bench, t) in got else "not run"
                 for s, t in cols]
        lines.append(f"| {signed(v)} | {' '.join(LEVEL[i] for i in lv)} | " + " | ".join(cells)
                     + " |")
    lines += [
        "",
        "## 3. Worst codes",
        "",
        "The worst code at each corner is the one that fails, else the one with the",
        "highest figure (a tie goes to the lowest v); its row runs it in CI.",
        "",
        "| corner | worst code | A B C | figure | unit | failing codes | row |",
        "|---|---|---|---|---|---|---|",
    ]
    for s, t in cols:
        res = [r for r in by_sweep[s.bench] if r.temp == t]
        w = worst(res)
        bad = [r for r in res if r.fault]
        ties = [r for r in res if not r.fault and r.figure == w.figure]
        fig = cell(w) + (f", {len(ties)} codes alike" if len(ties) > 1 else "")
        lines.append(f"| {where(s, t)} | {signed(w.v)} | {' '.join(LEVEL[i] for i in w.levels)} | "
                     f"{fig} | {s.unit} | "
                     f"{', '.join(signed(r.v) for r in bad) or 'none'} | {s.row} |")
    lines += [
        "",
        "## 4. Verdicts",
        "",
        "signoff sim judged each row at every swept code; its lines follow as it",
        "printed them.",
        "",
        "```",
        *[v for s in SWEEPS for v in verdicts_of.get(s.bench, [])],
        "```",
    ]
    return "\n".join(lines) + "\n"


# ---- runs ------------------------------------------------------------------------

def command(sweep, jobs):
    cmd = ["signoff", "sim", CONFIG, sweep.bench, "--corner", sweep.corner,
           "--at", "ia=0,1,2", "--at", "ib=0,1,2", "--at", "ic=0,1,2"]
    if sweep.temps:
        cmd += ["--at", "temp=" + ",".join(str(t) for t in sweep.temps)]
    return cmd + ["-j", str(jobs), "--out", f"{OUT}/{sweep.bench}"]


def tree():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.splitlines()
    new = sum(line.startswith("??") for line in status)
    changed = len(status) - new
    extra = [f"{changed} changed files"] * bool(changed) + [f"{new} new files"] * bool(new)
    return f"commit {head}" + (", with " + " and ".join(extra) if extra else "")


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def main(argv):
    ap = argparse.ArgumentParser(description="every three-pin code on the kit-cell benches")
    ap.add_argument("-j", type=int, default=3, help="cores for signoff sim")
    ap.add_argument("--doc", default="doc/codes3.md")
    ap.add_argument("--logs", action="store_true", help="no runs: read the last run's logs")
    a = ap.parse_args(argv[1:])
    out = ROOT / OUT
    out.mkdir(parents=True, exist_ok=True)
    if a.logs:
        info = json.loads((out / "run.json").read_text())
    else:
        info = {"tree at the start": tree(), "started": now(), "exits": {}}
        for s in SWEEPS:
            cmd = command(s, a.j)
            with open(out / f"{s.bench}.log", "w") as fh:
                done = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT,
                                      text=True)
            # signoff's exit: a missed or missing figure; the table names each
            info[s.bench] = f"`{' '.join(cmd)}` (exit {done.returncode})"
            info["exits"][s.bench] = done.returncode
        info["finished"] = now()
        (out / "run.json").write_text(json.dumps(info, indent=1) + "\n")
    by_sweep, said, rc = {}, {}, 0
    for s in SWEEPS:
        if s.bench not in info or s.bench not in info.get("exits", {}):
            raise ValueError(f"run.json names no {s.bench} run")
        if info["exits"][s.bench] != 0:
            rc = 1
            print(f"codes3: signoff sim exit {info['exits'][s.bench]} on {s.bench}",
                  file=sys.stderr)
        text = (out / f"{s.bench}.log").read_text()
        by_sweep[s.bench] = results(parse_log(text, s), s)
        said[s.bench] = verdicts(text)
        if not said[s.bench]:
            raise ValueError(f"{s.bench}: signoff sim printed no row verdict")
    (ROOT / a.doc).write_text(page(by_sweep, info, said))
    for s in SWEEPS:
        for r in by_sweep[s.bench]:
            if r.fault:
                rc = 1
                print(f"codes3: {s.bench} at {where(s, r.temp)}, code {r.v:+d}: {r.fault}",
                      file=sys.stderr)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
