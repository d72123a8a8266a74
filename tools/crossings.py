#!/usr/bin/env python3
# ==============================================================================
# crossings.py: crossing runs of the decoder, as a table
# ==============================================================================

import argparse
import csv
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import weights  # noqa: E402

# ------------------------------------------------------------------------------
# What runs
# ------------------------------------------------------------------------------
CONFIG   = "crossings/crossings.toml"
OUT      = "build/crossings"
DOC      = "doc/crossings.md"
JOBS     = 4               # runs at a time, one ngspice thread each
HEADROOM = 0.05            # V inside each FG bound: design target

# name, what the crossing stands for
CROSSINGS = (
    ("ss_cold",        "slow and cold, the sign-off slow corner (reference)"),
    ("ff_hot_1v62",    "fast and hot at low supply"),
    ("tt_rc_high",     "typical transistors, high res and cap"),
    ("tt_rc_low",      "typical transistors, low res and cap"),
    ("ss_cold_rc_low", "slow transistors, low res and cap"),
    ("ff_hot_rc_high", "fast transistors, high res and cap"),
    ("ss_hot",         "slow and hot: weakest mid-level pass, most leakage onto the floating gates"),
    ("ff_cold",        "fast and cold at high supply: widest AZ loop, sharpest switch edges"),
    ("sf_cold",        "slow n, fast p: trip points off mid-supply, FG range"),
    ("fs_cold",        "fast n, slow p: trip points off mid-supply, FG range"),
)

# longest first; the rows each bench stands for
BENCHES = (
    ("margin",    ("fg_low", "fg_high")),
    ("decode",    ("decode_typ", "decode", "valid_clear")),
    ("startup",   ("az_startup",)),
    ("stability", ("az_stability",)),
)
MARGIN_ROW = "margin"      # judged at the nominal sample here
STAGES     = tuple(s.name for s in weights.TABLE)
PIN_LEVEL  = ("0", "0.48", "0.52", "1")   # of VDD, by pin index


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path, root=ROOT, seen=None):
    """(corners by name, rows by name) of a configuration and its includes."""
    seen = set() if seen is None else seen
    path = Path(path) if Path(path).is_absolute() else root / path
    if path in seen:
        raise CrossingError(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"{path}: {e}") from None
    corners, rows = {}, {}
    inc = data.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        c, r = load_config(name, root, seen)
        corners.update(c)
        rows.update(r)
    for c in data.get("corner", []):
        corners[c["name"]] = c
    for r in data.get("spec", []):
        rows[r["name"]] = r
    return corners, rows


def runs_of_row(row):
    """Runs one row makes at a corner once --at sets temp: its other `at` values."""
    n = 1
    for key, values in row.get("at", {}).items():
        if key != "temp":
            n *= len(values) if isinstance(values, list) else 1
    return n


def command(config, bench, corner, folder):
    temp = corner["temp"]
    return ["signoff", "sim", config, bench, "--corner", corner["name"],
            "--at", f"temp={temp}", "--samples", "0", "-j", "1", "--out", folder]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def git_state(root=ROOT):
    """(commit, changed paths) read without locking or touching the tree."""
    def git(*args):
        r = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *args],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise CrossingError(f"git {' '.join(args)}: {r.stderr.strip()}")
        return r.stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [ln[3:] for ln in git("status", "--porcelain").splitlines() if ln.strip()]
    return head, changed


def run_all(config, out, jobs):
    corners, _ = load_config(config)
    missing = [name for name, _ in CROSSINGS if name not in corners]
    if missing:
        raise CrossingError(f"{config}: no corner {', '.join(missing)}")
    rel_out, out = out, ROOT / out
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    head, changed = git_state()
    meta = {"command": "make crossings (tools/crossings.py run)", "config": config,
            "started": now(), "commit": head, "changed": changed, "jobs": jobs}
    tasks = [(bench, corners[name]) for bench, _ in BENCHES for name, _ in CROSSINGS]

    def one(task):
        bench, corner = task
        rel = f"{rel_out}/{corner['name']}/{bench}"
        cmd = command(config, bench, corner, rel)
        (out / corner["name"]).mkdir(exist_ok=True)
        log = out / corner["name"] / f"{bench}.log"
        t0 = time.monotonic()
        with open(log, "w") as fh:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT).returncode
        record = {"command": " ".join(cmd), "rc": rc, "seconds": round(time.monotonic() - t0, 1)}
        (out / corner["name"] / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"crossings: {corner['name']} {bench}: exit {rc}, {record['seconds']} s", flush=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, tasks))
    meta["finished"] = now()
    (out / "run.json").write_text(json.dumps(meta, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------
def number(text, what):
    try:
        v = float(text)
    except ValueError:
        raise CrossingError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(v):
        raise CrossingError(f"{what}: not a finite number: {text!r}")
    return v


def read_values(folder):
    """Rows of spec/values.csv: a list of (row, where, value, netlist)."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise CrossingError(f"{path}: not the header row,where,value,unit,netlist")
    out = []
    for k, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise CrossingError(f"{path}: line {k} has {len(fields)} fields, not 5")
        row, where, value, _, netlist = fields
        out.append((row, where, number(value, f"{path}: line {k}"), netlist))
    return out


def one_folder(folder, bench):
    """The one run folder of a bench under spec/."""
    runs = sorted(p for p in (folder / "spec" / bench).glob("*") if p.is_dir()) \
        if (folder / "spec" / bench).is_dir() else []
    if len(runs) != 1:
        raise CrossingError(f"{folder / 'spec' / bench}: {len(runs)} run folders, not 1")
    return runs[0]


def read_figures(path, names):
    """name -> value of 'name = number' lines of a log, for every one of names."""
    if not path.is_file():
        raise CrossingError(f"{path}: missing")
    got = {}
    pattern = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=(.*)$")
    for k, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        m = pattern.match(line)
        if not m:
            continue
        v = number(m.group(2).strip(), f"{path}: line {k}")
        if m.group(1) in got and got[m.group(1)] != v:
            raise CrossingError(f"{path}: line {k}: {m.group(1)} printed twice, unequal")
        got[m.group(1)] = v
    missing = [n for n in names if n not in got]
    if missing:
        raise CrossingError(f"{path}: no figure {', '.join(missing)}")
    return got


def read_place(path, label):
    """(stage, pins text, phase or None) of '<label> at stage S, pins a b[, phase]'."""
    pattern = re.compile(rf"^{label} at stage (\w+), pins ([0-3]) ([0-3])(?:, (EV|power-down))?$")
    hits = [pattern.match(ln.strip()) for ln in path.read_text(errors="replace").splitlines()
            if ln.strip().startswith(f"{label} at ")]
    if len(hits) != 1 or hits[0] is None or hits[0].group(1) not in STAGES:
        raise CrossingError(f"{path}: no single readable line '{label} at stage ...'")
    m = hits[0]
    pins = f"A {PIN_LEVEL[int(m.group(2))]}, B {PIN_LEVEL[int(m.group(3))]} VDD"
    return m.group(1), pins, m.group(4)


def agree(a, b):
    return abs(a - b) <= 1e-3 * max(1.0, abs(b))


def rows_of(values, name, count, path):
    got = [v for v in values if v[0] == name]
    if len(got) != count:
        raise CrossingError(f"{path}: {len(got)} values of row {name}, not {count}")
    return got


def mid_of(where):
    m = re.search(r"mid=(\S+)", where)
    return f"mid {float(m.group(1)):.2f}" if m else "mid 0.50"


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g} {unit}")
    return ", ".join(parts).strip()


def meets(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def figure(name, value, where, limit, verdict):
    return {"name": name, "value": value, "where": where, "limit": limit, "verdict": verdict}


def judge_worst(rows, spec, pick):
    """(value, where) of the worst of rows (pick = min or max), every row against its own limit."""
    worst = pick(rows, key=lambda r: r[2])
    ok = all(meets(spec[r[0]], r[2]) for r in rows)
    return worst, "met" if ok else "missed"


def collect_decode(folder, spec):
    values = read_values(folder)
    path = folder / "spec" / "values.csv"
    decode = [r for n in ("decode_typ", "decode") for r in rows_of(values, n, runs_of_row(spec[n]), path)]
    valid = rows_of(values, "valid_clear", runs_of_row(spec["valid_clear"]), path)
    (_, w1, v1, _), s1 = judge_worst(decode, spec, min)
    (_, w2, v2, _), s2 = judge_worst(valid, spec, min)
    same = lambda rows: len({r[2] for r in rows}) == 1              # noqa: E731
    w1 = "every mid level" if same(decode) else mid_of(w1)
    w2 = "every mid level" if same(valid) else mid_of(w2)
    figs = [figure("correct", v1, w1, limit_text(spec["decode"], "of 9"), s1),
            figure("valid_clear", v2, w2, limit_text(spec["valid_clear"], "of 8"), s2)]
    return figs, {r[3] for r in values}


def fg_verdict(spec, v, bound):
    if not meets(spec, v):
        return "missed"
    if bound(v):
        return "met; inside the 50 mV headroom"
    return "met"


def collect_margin(folder, spec):
    values = read_values(folder)
    path = folder / "spec" / "values.csv"
    (_, _, low, _), = rows_of(values, "fg_low", 1, path)
    (_, _, high, _), = rows_of(values, "fg_high", 1, path)
    post = one_folder(folder, "margin") / "post.log"
    got = read_figures(post, ["worst_mv", "fg_min_v", "fg_over_vdd_v"])
    if not agree(got["fg_min_v"], low) or not agree(got["fg_over_vdd_v"], high):
        raise CrossingError(f"{post}: FG figures differ from spec/values.csv")
    stage, pins, _ = read_place(post, "worst")
    lo_stage, lo_pins, lo_phase = read_place(post, "fg_min")
    hi_stage, hi_pins, hi_phase = read_place(post, "fg_max")
    if lo_phase is None or hi_phase is None:
        raise CrossingError(f"{post}: an FG extreme without its phase")
    m = spec[MARGIN_ROW]
    lo_row, hi_row = spec["fg_low"], spec["fg_high"]
    figs = [
        figure("worst_mv", got["worst_mv"], f"{stage}, {pins}",
               limit_text({"min": m["min"]}, "mV"),
               "met" if got["worst_mv"] >= m["min"] else "missed"),
        figure("fg_min_v", low, f"{lo_stage}, {lo_pins}, {lo_phase}",
               limit_text(lo_row, "V") + f" (target >= {lo_row['min'] + HEADROOM:g} V)",
               fg_verdict(lo_row, low, lambda v: v < lo_row["min"] + HEADROOM)),
        figure("fg_over_vdd_v", high, f"{hi_stage}, {hi_pins}, {hi_phase}",
               limit_text(hi_row, "V") + f" (target <= {hi_row['max'] - HEADROOM:g} V)",
               fg_verdict(hi_row, high, lambda v: v > hi_row["max"] - HEADROOM)),
    ]
    return figs, {r[3] for r in values}


def collect_loop(folder, spec, bench, row, names, pick, unit):
    values = read_values(folder)
    (_, _, value, netlist), = rows_of(values, row, 1, folder / "spec" / "values.csv")
    log = one_folder(folder, bench) / "run.log"
    got = read_figures(log, list(names))
    key = pick(names, key=lambda n: got[n])
    if not agree(got[key], value):
        raise CrossingError(f"{log}: worst {key} = {got[key]:g} differs from"
                            f" spec/values.csv ({value:g})")
    return figure(row, value, names[key], limit_text(spec[row], unit),
                  "met" if meets(spec[row], value) else "missed"), {netlist}


def collect_stability(folder, spec):
    names = {f"pm_{s.lower()}": s for s in STAGES}
    fig, nets = collect_loop(folder, spec, "stability", "az_stability", names, min, "deg")
    fig["name"] = "pm_deg"
    return [fig], nets


def collect_startup(folder, spec):
    names = {f"settle_{s.lower()}_{d}": f"{s} from {rail}"
             for s in STAGES for d, rail in (("lo", "VSS"), ("hi", "VDD"))}
    fig, nets = collect_loop(folder, spec, "startup", "az_startup", names, max, "ns")
    fig["name"] = "settle_ns"
    return [fig], nets


COLLECT = {"decode": collect_decode, "margin": collect_margin,
           "stability": collect_stability, "startup": collect_startup}
FIGURES = {"decode": ("correct", "valid_clear"),
           "margin": ("worst_mv", "fg_min_v", "fg_over_vdd_v"),
           "stability": ("pm_deg",), "startup": ("settle_ns",)}


def not_measured(log):
    """signoff's own reason for rows it could not measure, from the run's console log."""
    if not log.is_file():
        return ""
    for line in log.read_text(errors="replace").splitlines():
        m = re.match(r"^row \S+, not measured: (.*)$", line)
        if m:
            return m.group(1)
    return ""


def drawn_cells(folder):
    """Cells simulated from their extracted layout: netlists/CELL.spice, not CELL.schematic.spice."""
    nets = sorted((folder / "netlists").glob("*.spice"))
    if not nets:
        raise CrossingError(f"{folder / 'netlists'}: no netlist (cannot tell what was simulated)")
    return {p.name[:-len(".spice")] for p in nets if not p.name.endswith(".schematic.spice")}


def collect(out, spec, corners):
    """(figures by corner and bench, failures, netlists) of a whole crossing run."""
    results, failures, netlists = {}, [], set()
    drawn = {}
    for name, _ in CROSSINGS:
        for bench, _ in BENCHES:
            folder = out / name / bench
            try:
                record = out / name / f"{bench}.json"
                if not record.is_file():
                    raise CrossingError(f"{record}: missing (the run did not start or end)")
                if not folder.is_dir():
                    raise CrossingError(f"{folder}: missing")
                figs, nets = COLLECT[bench](folder, spec)
                netlists |= nets
                for c in drawn_cells(folder):
                    drawn.setdefault(c, set()).add(bench)
            except CrossingError as e:
                reason = not_measured(out / name / f"{bench}.log")
                text = f"{e}" + (f"; signoff: {reason}" if reason else "")
                failures.append((name, bench, text))
                figs = [figure(n, None, "", "", "failed") for n in FIGURES[bench]]
            results[(name, bench)] = {f["name"]: f for f in figs}
    return results, failures, netlists, drawn


# ------------------------------------------------------------------------------
# The document
# ------------------------------------------------------------------------------
def cell(f, fmt):
    if f["value"] is None:
        return "no figure", "**failed**"
    verdict = f["verdict"] if f["verdict"] == "met" else f"**{f['verdict']}**"
    return format(f["value"], fmt), verdict


def corner_text(c):
    rc = c.get("res", "nominal")
    if c.get("cap", rc) != rc:
        rc = f"res {rc}, cap {c.get('cap')}"
    return f"{c['process']} | {c['vdd']:g} V | {c['temp']:g} C | {rc}"


def write_doc(out, doc, config):
    out = ROOT / out if not Path(out).is_absolute() else Path(out)
    meta_path = out / "run.json"
    if not meta_path.is_file():
        raise CrossingError(f"{meta_path}: missing: no crossing run to write up")
    meta = json.loads(meta_path.read_text())
    corners, spec = load_config(config)
    missing = [name for name, _ in CROSSINGS if name not in corners]
    missing += [row for _, rows in BENCHES for row in rows if row not in spec]
    if missing or MARGIN_ROW not in spec:
        raise CrossingError(f"{config}: no corner or row {', '.join(missing or [MARGIN_ROW])}")
    results, failures, netlists, drawn = collect(out, spec, corners)

    git = f"commit {meta['commit']}, " + (
        f"with local changes ({len(meta['changed'])} paths: {', '.join(sorted(meta['changed']))})"
        if meta["changed"] else "committed, no local changes")
    order = [b for b, _ in BENCHES]
    layout = "; ".join(
        f"{c} from its extracted layout in {', '.join(sorted(bs, key=order.index))}"
        for c, bs in sorted(drawn.items()))
    if netlists == {"schematic"} and not drawn:
        source = "the schematic of every block (estimated wire loads, no extracted layout)"
    elif netlists == {"schematic"}:
        source = (layout + "; every other block from its schematic (estimated wire loads)."
                  " signoff's values.csv calls every figure 'schematic', since no row names a cell")
    else:
        source = "netlists as signoff names them: " + ", ".join(sorted(netlists)) if netlists \
            else "no figure was read"
        source += f"; {layout}" if layout else ""
    L = []
    L += ["# lockstrap: crossing corners", "",
          f"Generated by tools/crossings.py from {OUT}/ (`make crossings`); not edited by hand.", "",
          "## 1. The run", "",
          "Each bench ran once at each corner below, a corner at a time in its own folder, "
          f"at most {meta['jobs']} runs at once with one ngspice thread each, without mismatch.", "",
          "| item | value |", "|---|---|",
          f"| command | `{meta['command']}` |",
          f"| each run | `signoff sim {config} BENCH --corner C --at temp=T --samples 0 -j 1 --out {OUT}/C/BENCH` |",
          f"| started | {meta['started']} |",
          f"| finished | {meta.get('finished', 'not finished')} |",
          f"| table written | {now()}, tools/crossings.py write |",
          f"| tree | {git} |",
          f"| figures from | {source} |", ""]
    L += ["## 2. Corners", "",
          "The crossings are combinations that the specification's ranges allow "
          "(1.62..1.98 V, -40..125 C, process ss/tt/ff and the skews, res and cap low or high, "
          "tied together on sky130) beyond the three sign-off corners; ss_cold is the "
          "sign-off slow corner, run again here for reference.", "",
          "| corner | process | vdd | temp | res and cap | stands for |",
          "|---|---|---|---|---|---|"]
    for name, why in CROSSINGS:
        L.append(f"| {name} | {corner_text(corners[name])} | {why} |")
    L += ["", "## 3. Decode", "",
          "The decode bench runs the nine codes at mid-level 0.50, 0.48 and 0.52 VDD at the "
          "corner's temperature; correct is the worst of the three runs, valid_clear the worse "
          "of the two at the band ends (its row's runs).", "",
          f"| corner | correct | limit | worst at | status | valid_clear | limit | worst at | status |",
          "|---|---|---|---|---|---|---|---|---|"]
    for name, _ in CROSSINGS:
        d = results[(name, "decode")]
        c1, s1 = cell(d["correct"], ".0f")
        c2, s2 = cell(d["valid_clear"], ".0f")
        L.append(f"| {name} | {c1} | {d['correct']['limit'] or '>= 9 of 9'} | {d['correct']['where']} | {s1} "
                 f"| {c2} | {d['valid_clear']['limit'] or '>= 8 of 8'} | {d['valid_clear']['where']} | {s2} |")
    lo_lim, hi_lim = spec["fg_low"]["min"], spec["fg_high"]["max"]
    L += ["", "## 4. Margin and floating-gate range", "",
          f"The margin bench runs the sixteen pin states at the nominal sample (no mismatch); "
          f"worst_mv is held to the margin row's {spec[MARGIN_ROW]['min']:g} mV, which sign-off "
          f"takes as mean - 3 sigma at ss_cold. The FG bounds are {lo_lim:g} V and "
          f"+{hi_lim:g} V; the design target keeps 50 mV inside each "
          f"({lo_lim + HEADROOM:g} V and +{hi_lim - HEADROOM:g} V).", "",
          "| corner | worst_mv | at | status | fg_min_v | at | status | fg_over_vdd_v | at | status |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for name, _ in CROSSINGS:
        m = results[(name, "margin")]
        row = [name]
        for key, fmt in (("worst_mv", ".1f"), ("fg_min_v", ".4f"), ("fg_over_vdd_v", ".4f")):
            v, s = cell(m[key], fmt)
            row += [v, m[key]["where"], s]
        L.append("| " + " | ".join(row) + " |")
    L += ["", "## 5. Auto-zero loop", "",
          f"Stability gives the phase margin of the worst of the nine AZ loops "
          f"({limit_text(spec['az_stability'], 'deg')}); start-up the slowest floating gate "
          f"from either rail to 1 mV ({limit_text(spec['az_startup'], 'ns')}).", "",
          "| corner | pm_deg | worst stage | status | settle_ns | worst stage | status |",
          "|---|---|---|---|---|---|---|"]
    for name, _ in CROSSINGS:
        p = results[(name, "stability")]["pm_deg"]
        s = results[(name, "startup")]["settle_ns"]
        pv, ps = cell(p, ".1f")
        sv, ss = cell(s, ".1f")
        L.append(f"| {name} | {pv} | {p['where']} | {ps} | {sv} | {s['where']} | {ss} |")
    misses = [(name, bench, f) for (name, bench), figs in results.items()
              for f in figs.values() if f["value"] is not None and f["verdict"] != "met"]
    L += ["", "## 6. Misses and failures", ""]
    if misses:
        L += ["These figures miss their row's limit or leave the 50 mV FG headroom.", "",
              "| corner | bench | figure | value | at | status |", "|---|---|---|---|---|---|"]
        L += [f"| {n} | {b} | {f['name']} | {f['value']:g} | {f['where']} | {f['verdict']} |"
              for n, b, f in misses]
    else:
        L.append("Every figure read meets its row's limit and the FG headroom.")
    L.append("")
    if failures:
        L += ["These runs gave no figure, or one that could not be read; each counts as failed.", "",
              "| corner | bench | reason |", "|---|---|---|"]
        L += [f"| {n} | {b} | {text.replace('|', '/')} |" for n, b, text in failures]
    else:
        L.append("Every run gave every figure.")
    L.append("")
    target = Path(doc) if Path(doc).is_absolute() else ROOT / doc
    target.write_text("\n".join(L))
    return misses, failures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(prog="crossings.py")
    ap.add_argument("step", choices=("run", "write"), help="run the benches and write, or write only")
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--doc", default=DOC)
    ap.add_argument("--jobs", type=int, default=JOBS)
    a = ap.parse_args(argv)
    try:
        if a.step == "run":
            run_all(a.config, a.out, a.jobs)
        misses, failures = write_doc(a.out, a.doc, a.config)
    except CrossingError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    for n, b, f in misses:
        print(f"crossings: {n} {b}: {f['name']} = {f['value']:g} at {f['where']}: {f['verdict']}")
    for n, b, text in failures:
        print(f"crossings: {n} {b}: failed: {text}", file=sys.stderr)
    print(f"crossings: wrote {a.doc}: {len(misses)} misses, {len(failures)} failed runs")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
