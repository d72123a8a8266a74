#!/usr/bin/env python3
# ==============================================================================
# margin3_decks: the three-pin margin decks and their straps
# ==============================================================================
# usage: python3 tools/margin3_decks.py           write benches/margin3*.sp
#        python3 tools/margin3_decks.py --check   exit 1 where a deck differs
#        python3 tools/margin3_decks.py --rank RUN   hardest states of a run

import sys
from pathlib import Path

import importlib.util

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import weights  # noqa: E402

_spec = importlib.util.spec_from_file_location("margin", ROOT / "benches" / "margin.py")
margin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margin)

BENCHES = ROOT / "benches"
TABLE   = weights.TABLE3
STATES  = [st[:3] for st in weights.pin_states(TABLE)]
LEVEL   = ("0", "{0.48*vdd}", "{0.52*vdd}", "{vdd}")   # strap source, by level index

# ---- timing of a run ------------------------------------------------------------
WINDOW_US = 3.0      # one decode
CHANGE_US = 2.037    # straps move after power-down
EDGE_US   = 0.010    # strap edge
TAIL_US   = 2.163    # last START to past its power-down
TSTEP     = "10n"    # print step: margins within 0.01 mV of 5n at ss_cold

# ---- the hardest states ---------------------------------------------------------
# Each stage's two lowest ideal margins (weights.ideal_margin_v per state), and
# for the finest stage one state of every mismatch signature at its lowest: the
# lines that step, and by how much, set how unit mismatch moves a margin. The
# nominal margin3 run at ss_cold orders the states as the model's levels do
# (`--rank RUN` prints each stage's run figures against the choice).
def ideal_mv(stage, st):
    """Ideal margin of a stage at a state (level indices), mV at 1.62 V."""
    f, _ = weights.evaluate(*(weights.LEVELS[i] for i in st), table=TABLE)
    return round(abs(f[stage.name]) / weights.ctot(stage) * weights.VDD_SLOW * 1e3, 6)


def signature(stage, st):
    """The lines that step in a state, with their steps."""
    lv = tuple(weights.LEVELS[i] for i in st)
    _, d = weights.evaluate(*lv, table=TABLE)
    x = dict(zip(weights.table_pins(TABLE), lv))
    return tuple((ln, round(weights.step(ln, x, d), 6))
                 for ln in stage.units() if weights.step(ln, x, d))


def tiers(stage):
    """The states at a stage's lowest and second-lowest ideal margins."""
    m = {st: ideal_mv(stage, st) for st in STATES}
    lv = sorted(set(m.values()))[:2]
    return [[st for st in STATES if m[st] == v] for v in lv], lv


def hardest():
    """(states, finest stage): the fewest states that hold every stage's two
    hardest and every signature of the finest stage at its lowest."""
    t = {s.name: tiers(s)[0] for s in TABLE}
    finest = min(TABLE, key=lambda s: tiers(s)[1][0])
    shared = lambda st: (-sum(st in t[s.name][0] for s in TABLE), STATES.index(st))  # noqa: E731
    groups = {}
    for st in t[finest.name][0]:
        groups.setdefault(signature(finest, st), []).append(st)

    def held(s, ch):
        low, nxt = t[s.name]
        if len(low) >= 2:
            return sum(st in ch for st in low) >= 2
        return low[0] in ch and any(st in ch for st in nxt)

    def all_held(ch):
        sigs = {signature(finest, st) for st in ch if st in t[finest.name][0]}
        return all(held(s, ch) for s in TABLE) and sigs == set(groups)

    chosen = [min(g, key=shared) for g in groups.values()]
    for s in TABLE:
        low, nxt = t[s.name]
        while not held(s, chosen):
            pool = low if len(low) >= 2 or low[0] not in chosen else nxt
            chosen.append(min((st for st in pool if st not in chosen), key=shared))
    for st in reversed(list(chosen)):
        rest = [x for x in chosen if x != st]
        if all_held(rest):
            chosen = rest
    return sorted(chosen), finest


# ------------------------------------------------------------------------------
# Straps
# ------------------------------------------------------------------------------
def pwl(levels):
    """A strap source over the decodes: its level index in each one."""
    if len(set(levels)) == 1:
        return LEVEL[levels[0]]
    pts = [f"0 {LEVEL[levels[0]]}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = CHANGE_US + WINDOW_US * (k - 1)
            pts.append(f"{t:.3f}u {LEVEL[levels[k - 1]]} {t + EDGE_US:.3f}u {LEVEL[levels[k]]}")
    lines, line = [], "pwl("
    for p in pts:
        if len(line) + len(p) > 84:
            lines.append(line.rstrip())
            line = "+ "
        line += p + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def straps(states, fixed_a=False):
    """va, vb, vc for the states in run order; pin A from .param la if fixed_a."""
    out = []
    for j, pin in enumerate("abc"):
        if j == 0 and fixed_a:
            src = "{la*vdd}"
        else:
            src = pwl([st[j] for st in states])
        out.append(f"v{pin} s{pin} 0 {src}")
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def control(n):
    fgs = [f"fg_{s.name.lower()}" for s in TABLE]
    probes = ["v(xdut.xcore.en)", "v(xdut.xcore.az)", "v(xdut.xcore.ev)", "v(xdut.xcore.lat)",
              "v(ndec)", "v(sa)", "v(sb)", "v(sc)"]
    probes += [f"v(xdut.xcore.p{p}_{b})" for p in "abc" for b in "lh"]
    probes += [f"v(xdut.xcore.{f})" for f in fgs]
    save = ["save"]
    for p in probes:
        if len(save[-1]) + len(p) > 84:
            save.append("+")
        save[-1] += " " + p
    lets = [f"let {n} = v(xdut.xcore.{n})" for n in ("en", "az", "ev", "lat")]
    lets += ["let ndec = v(ndec)"]
    lets += [f"let pin_{p} = v(s{p})" for p in "abc"]
    lets += [f"let bus_{p}_{b} = v(xdut.xcore.p{p}_{b})" for p in "abc" for b in "lh"]
    lets += [f"let {f} = v(xdut.xcore.{f})" for f in fgs]
    cols = ["en", "az", "ev", "lat", "ndec", "pin_a", "pin_b", "pin_c"]
    cols += [f"bus_{p}_{b}" for p in "abc" for b in "lh"] + fgs
    wr = ["wrdata fg.data"]
    for c in cols:
        if len(wr[-1]) + len(c) > 84:
            wr.append("+")
        wr[-1] += " " + c
    tstop = WINDOW_US * (n - 1) + 0.137 + TAIL_US
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* ---- phases, straps, plate buses and the 17 floating gates ------------------",
        *save,
        f"tran {TSTEP} {tstop:.3f}u",
        *lets,
        "* ---- fg.data, read by benches/margin.py --pins 3 ----------------------------",
        *wr,
        ".endc",
        ".end",
    ])


def banner(name, what):
    rule = "* " + "=" * 78
    return "\n".join([rule, f"* {name}: {what}", rule,
                      "* generated by tools/margin3_decks.py; do not edit"])


def deck(name, what, states, notes, params="", fixed_a=False):
    n = len(states)
    return "\n".join([
        banner(name, what),
        *notes,
        ".param vdd=1.8",
        *([params] if params else []),
        ".include fixture3_cosim.inc",
        "",
        f"* ---- straps: {n} decodes, {WINDOW_US:g} us apart " + "-" * max(0, 45 - len(str(n))),
        straps(states, fixed_a),
        "* decodes in the run, for benches/margin.py",
        f"vnd ndec 0 {n}",
        "* START every 3 us, held 1 us",
        "vst sts 0 pulse(0 {vdd} 137n 2n 2n 1u 3u)",
        "",
        control(n),
        "",
    ])


def nominal():
    states = [st for st in STATES if st[0] == 0]
    notes = ["* pin A at level ia (0, 1, 2, 3: VSS, 0.48, 0.52 VDD, VDD); B steps every",
             "* four decodes, C every decode"]
    params = ".param ia=0\n.param la={ia<0.5?0:(ia<1.5?0.48:(ia<2.5?0.52:1))}"
    return deck("margin3", "every floating gate, sixteen states at one A level",
                states, notes, params, fixed_a=True)


def hard():
    states, finest = hardest()
    notes = [f"* {len(states)} states (level indices A B C): the two lowest ideal margins of each",
             f"* stage, and each mismatch signature of {finest.name} at its lowest",
             "*   stage   ideal mV   states run at that margin"]
    for s in TABLE:
        (low, nxt), lv = tiers(s)
        for tier, v in zip((low, nxt), lv):
            got = [st for st in states if st in tier]
            if got:
                notes.append(f"*   {s.name:7s} {v:6.1f}     " + ", ".join(" ".join(map(str, st))
                                                               for st in got))
    return deck("margin3_hard", "every floating gate over the hardest pin states",
                states, notes)


def full():
    notes = ["* pin A steps every sixteen decodes, B every four, C every decode"]
    return deck("margin3_full", "every floating gate over the 64 pin states",
                STATES, notes)


def generate():
    return {"margin3.sp": nominal(), "margin3_hard.sp": hard(), "margin3_full.sp": full()}


# ------------------------------------------------------------------------------
# Ranking a nominal run
# ------------------------------------------------------------------------------
def rank(run, corner="ss_cold"):
    """stage -> [(mV, state)] over the 64 states, lowest first, from a run's margin3."""
    vdd = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}[corner]
    out = {s.name: [] for s in TABLE}
    seen = set()
    for ia in range(4):
        folders = sorted((Path(run) / "spec" / "margin3").glob(f"{corner}_ia_{ia}*"))
        folders = [f for f in folders if "sample" not in f.name]
        if len(folders) != 1:
            raise SystemExit(f"{run}: {len(folders)} nominal margin3 runs at {corner}, ia {ia}")
        path = folders[0] / margin.DATA
        buses = tuple(b for pair in margin.BUSES3.values() for b in pair)
        data = margin.read_data(path, ("time",) + margin.PHASES + (margin.COUNT3,)
                                + tuple(margin.STRAPS3.values()) + buses + margin.FGS3)
        for dec in margin.split(data, path, vdd, margin.count3(data, path)):
            t_az = margin.phase_times(dec, path, vdd)[0]
            st = margin.state3(dec, path, vdd, t_az)
            seen.add(st)
            lv = tuple(weights.LEVELS[i] for i in st)
            m, _, _ = margin.measure(dec, path, vdd, *lv, table=TABLE)
            for name, v in m.items():
                out[name].append((v, st))
    if len(seen) != 64:
        raise SystemExit(f"{run}: {len(seen)} states of 64")
    return {k: sorted(v) for k, v in out.items()}


def main(argv):
    args = argv[1:]
    if args[:1] == ["--rank"] and len(args) == 2:
        states, _ = hardest()
        ranked = rank(args[1])
        for s in TABLE:
            rows = ranked[s.name]
            low = rows[0][0]
            got = [(v, st) for v, st in rows if st in states]
            text = ", ".join(f"{' '.join(map(str, st))} {v:.2f} (+{v - low:.2f})" for v, st in got[:4])
            print(f"{s.name:7s} run lowest {low:.2f} mV at {' '.join(map(str, rows[0][1]))};"
                  f" chosen {text}")
        return 0
    check = args == ["--check"]
    if args and not check:
        print("usage: tools/margin3_decks.py [--check | --rank RUN]", file=sys.stderr)
        return 2
    files = {BENCHES / n: t for n, t in generate().items()}
    if check:
        bad = [f"{p.relative_to(ROOT)}: missing" for p in files if not p.exists()]
        bad += [f"{p.relative_to(ROOT)}: differs from what tools/margin3_decks.py writes"
                for p, t in files.items() if p.exists() and p.read_text() != t]
        for b in bad:
            print(b, file=sys.stderr)
        if bad:
            return 1
        print(f"{len(files)} margin3 decks match tools/margin3_decks.py")
        return 0
    for p, t in files.items():
        p.write_text(t)
    print(f"wrote {', '.join(sorted(p.name for p in files))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
