# ==============================================================================
# weights: weight table of the nine stages
# ==============================================================================

import itertools
import math
from dataclasses import dataclass, field

import numpy as np

VDD_SLOW = 1.62                   # V, ideal margins taken here
LEVELS   = (0.0, 0.48, 0.52, 1.0)  # pin levels, / VDD
PINS     = ("A", "B")

# array ports after FG
LINE_ORDER = ("A_L", "A_H", "B_L", "B_H", "CP", "CN",
              "D_EA", "DB_U025", "D_U075", "DB_U125", "D_U175", "VSS")


@dataclass(frozen=True)
class Stage:
    name: str
    kind: str                                # "pre" or "main"
    decides: str                             # bit's meaning, in trits
    pins: dict                               # pin -> (units, bus L or H)
    control: str                             # "CP" or "CN"
    pre: dict = field(default_factory=dict)  # D_ or DB_ line -> units
    ballast: int = 0                         # units on VSS
    bit: str = "f>0"                         # "f>0" or "f<0"
    controls: int = 1                        # units on the control line

    def units(self, order=None):
        """Line -> unit count, in `order` (LINE_ORDER by default; others after, sorted)."""
        u = {}
        for pin, (n, bus) in self.pins.items():
            u[f"{pin}_{bus}"] = u.get(f"{pin}_{bus}", 0) + n
        u[self.control] = u.get(self.control, 0) + self.controls
        for line, n in self.pre.items():
            u[line] = u.get(line, 0) + n
        if self.ballast:
            u["VSS"] = u.get("VSS", 0) + self.ballast
        key = {name: i for i, name in enumerate(order or LINE_ORDER)}
        return dict(sorted(u.items(), key=lambda kv: (key.get(kv[0], len(key)), kv[0])))


# ---- weight table ------------------------------------------------------------
TABLE = (
    Stage("EA",   "pre",  "A >= 0",        {"A": (4, "L")},                 "CP", ballast=10),
    Stage("U025", "pre",  "A+B >= -1",     {"A": (4, "L"), "B": (4, "L")}, "CP", ballast=7),
    Stage("U075", "pre",  "A+B >= 0",      {"A": (4, "L"), "B": (4, "H")}, "CN", ballast=6),
    Stage("U125", "pre",  "A+B >= 1",      {"A": (4, "H"), "B": (4, "L")}, "CP", ballast=6),
    Stage("U175", "pre",  "A+B = 2",       {"A": (4, "H"), "B": (4, "H")}, "CN", ballast=6),
    Stage("SGN",  "main", "v < 0",         {"A": (8, "L"), "B": (4, "H")}, "CP", ballast=2,
          bit="f<0"),
    Stage("MAG2", "main", "|v| = 4",       {"A": (4, "L"), "B": (4, "L")}, "CP",
          pre={"D_U175": 8}, ballast=2, bit="f<0"),
    Stage("MAG1", "main", "|v| in {2,3}",  {"A": (4, "L")},                 "CP",
          pre={"D_EA": 4, "DB_U025": 2, "D_U175": 2}, ballast=2),
    Stage("MAG0", "main", "v odd",         {"A": (4, "L"), "B": (4, "L")}, "CP",
          pre={"D_U075": 5, "DB_U125": 1, "D_U175": 4}),
)

MAIN_ORDER = ("SGN", "MAG2", "MAG1", "MAG0")  # code bits, MSB first


# ---- steps and decisions -----------------------------------------------------

def stage(name, table=TABLE):
    for s in table:
        if s.name == name:
            return s
    raise KeyError(name)


def ctot(s):
    """Total units on the stage's FG."""
    return sum(s.units().values())


def line_source(line):
    """(kind, pre-stage) of a pre-stage line: ('D', 'U175') or ('DB', 'U125')."""
    kind, _, src = line.partition("_")
    if kind not in ("D", "DB") or not src:
        raise ValueError(f"not a pre-stage line: {line}")
    return kind, src


def table_pins(table=TABLE):
    """The pins a table reads, in the order A, B, C."""
    used = {p for s in table for p in s.pins}
    return tuple(p for p in "ABC" if p in used)


def radix(table=TABLE):
    """Pin -> weight of its trit in v: (3, 1) for two pins, (9, 3, 1) for three."""
    pins = table_pins(table)
    return {p: 3 ** (len(pins) - 1 - i) for i, p in enumerate(pins)}


def main_order(table=TABLE):
    """Code bits, MSB first: SGN, then MAGk from the highest k."""
    mags = sorted((s.name for s in table if s.name.startswith("MAG")), reverse=True)
    return ("SGN",) + tuple(mags)


def line_order(table=TABLE):
    """Array ports after FG: both buses of every pin, CP, CN, pre-stage lines, VSS."""
    order = [f"{p}_{bus}" for p in table_pins(table) for bus in ("L", "H")] + ["CP", "CN"]
    for src in table:
        for kind in ("D", "DB"):
            line = f"{kind}_{src.name}"
            if any(line in s.pre for s in table) and line not in order:
                order.append(line)
    return tuple(order) + ("VSS",)


def step(line, x, d):
    """FG step per unit on `line`, in VDD / Ctot. x: pin levels, d: decisions."""
    if line == "VSS":
        return 0.0
    if line == "CP":
        return 1.0
    if line == "CN":
        return -1.0
    pin, _, bus = line.partition("_")
    if pin in x and bus == "L":
        return -x[pin]
    if pin in x and bus == "H":
        return 1.0 - x[pin]
    kind, src = line_source(line)
    return float(d[src]) if kind == "D" else -float(d[src])


def f_of(s, x, d):
    """f = -dV (units of VDD / Ctot) for pin levels x and pre-stage decisions d."""
    return -sum(n * step(line, x, d) for line, n in s.units().items())


def evaluate(*levels, table=TABLE):
    """f and decision [f > 0] of every stage at the pin levels (/ VDD, pin order).

    Stages are resolved as their pre-stage inputs become known. Raises
    ValueError if a stage's f is zero (no decision) or an input cannot resolve.
    """
    pins = table_pins(table)
    if len(levels) != len(pins):
        raise ValueError(f"{len(levels)} pin levels for the pins {', '.join(pins)}")
    x = dict(zip(pins, levels))
    f, d = {}, {}
    todo = list(table)
    while todo:
        ready = [s for s in todo
                 if all(line_source(line)[1] in d for line in s.pre)]
        if not ready:
            raise ValueError("pre-stage inputs do not resolve: "
                             + ", ".join(s.name for s in todo))
        for s in ready:
            fs = f_of(s, x, d)
            if abs(fs) < 1e-12:
                raise ValueError(f"{s.name} undecided at pins {levels}")
            f[s.name], d[s.name] = fs, fs > 0
            todo.remove(s)
    return f, d


def bits(*levels, table=TABLE):
    """SGN, MAGk .. MAG0 (0/1) as the stages decide them."""
    f, d = evaluate(*levels, table=table)
    out = []
    for name in main_order(table):
        s = stage(name, table)
        out.append(int(d[name]) if s.bit == "f>0" else int(not d[name]))
    return tuple(out)


def code(*levels, table=TABLE):
    """The decoded code as a string SGN MAGk .. MAG0, e.g. '1001'."""
    return "".join(str(b) for b in bits(*levels, table=table))


def trit(x):
    """A pin level (/ VDD) read as a trit: 0 -> -1, 0.48..0.52 -> 0, 1 -> +1."""
    if x == 0.0:
        return -1
    if 0.48 <= x <= 0.52:
        return 0
    if x == 1.0:
        return 1
    raise ValueError(f"not a pin level: {x}")


def value(trits, table=TABLE):
    """v of the trits in pin order: 3A + B, or 9A + 3B + C."""
    pins = table_pins(table)
    if len(trits) != len(pins):
        raise ValueError(f"{len(trits)} trits for the pins {', '.join(pins)}")
    r = radix(table)
    return sum(r[p] * t for p, t in zip(pins, trits))


def code_of_value(v, table=TABLE):
    """Sign-magnitude code of v: '1100' for -4 of two pins, '11101' for -13 of three."""
    top = sum(radix(table).values())
    if not -top <= v <= top:
        raise ValueError(v)
    return ("1" if v < 0 else "0") + format(abs(v), f"0{len(main_order(table)) - 1}b")


def pin_states(table=TABLE):
    """Every pin state: level indices into LEVELS, then the levels.

    Two pins: (ia, ib, xa, xb), sixteen; three: (ia, ib, ic, xa, xb, xc), 64.
    """
    n = len(table_pins(table))
    return [tuple(idx) + tuple(LEVELS[i] for i in idx)
            for idx in itertools.product(range(len(LEVELS)), repeat=n)]


def theta(s):
    """theta of f = sum(w x) + sum(c D) - theta: minus f with every pin and D at 0."""
    zero = {line_source(line)[1]: False for line in s.pre}
    return -f_of(s, {p: 0.0 for p in s.pins}, zero)


def pin_weight(s, pin):
    """w of a pin in f: the units of that pin, whichever bus (pins enter with -x)."""
    return s.pins[pin][0] if pin in s.pins else 0


def pre_weights(s):
    """Pre-stage -> c in f: D lines give -n, DB lines +n."""
    c = {}
    for line, n in s.pre.items():
        kind, src = line_source(line)
        c[src] = c.get(src, 0) + (-n if kind == "D" else n)
    return c


def worst_abs_f(s, table=TABLE):
    """Least |f| of the stage over every pin state."""
    n = len(table_pins(table))
    return min(abs(evaluate(*st[n:], table=table)[0][s.name]) for st in pin_states(table))


def ideal_margin_v(s, vdd=VDD_SLOW, table=TABLE):
    """worst |f| / Ctot * VDD, before parasitics."""
    return worst_abs_f(s, table) / ctot(s) * vdd


def pin_load(pin, table=TABLE):
    """Units on one pin, all stages."""
    return sum(pin_weight(s, pin) for s in table)


def total_units(table=TABLE):
    return sum(ctot(s) for s in table)


def f_text(s):
    """f written out, e.g. '4 xA + 4 xB - 5 D_U075 + 1 D_U125 - 4 D_U175 - 1'."""
    terms = [f"{pin_weight(s, p)} x{p}" for p in "ABC" if p in s.pins]
    for src, c in pre_weights(s).items():
        terms.append(f"{'-' if c < 0 else '+'} {abs(c)} D_{src}")
    th = theta(s)
    text = " + ".join(terms[:1]) + "".join(
        (" " + t if t.startswith(("-", "+")) else " + " + t) for t in terms[1:])
    if text.startswith(("+ ", "- ")):
        text = text[2:] if text[0] == "+" else "-" + text[2:]
    return f"{text} {'-' if th >= 0 else '+'} {abs(th):g}"


# ---- floating-gate range and pin settling ------------------------------------
TRIP       = 0.46       # / VDD, auto-zeroed FG at its inverter's trip point
FG_OVER_V  = 0.2        # V, past either rail the reset switch's junctions conduct
FG_SPARE_V = 0.05       # V, kept inside that bound: parasitics, trip spread, mismatch
FALL_MAX   = TRIP + (FG_OVER_V - FG_SPARE_V) / VDD_SLOW       # / VDD, FG down to VSS - 0.15 V
RISE_MAX   = 1 - TRIP + (FG_OVER_V - FG_SPARE_V) / VDD_SLOW   # / VDD, FG up to VDD + 0.15 V
CTOT_MIN   = 15         # units: AZ charge injection within 1 mV
R_SRC      = 100e3      # ohm, strap source
C_SRC      = 2e-12      # F, board and pad
T_AZ       = 1.30e-6    # s, SMP closed to AZ open
C_UNIT_HI  = 11.2e-15   # F, one unit at cap high
C_BUS      = 0.10e-12   # F, two samplers and their bus wiring, a pin
RESIDUAL_MAX = 3e-3     # V, pin settling residual at AZ open
LINE_FANOUT_MAX = 14    # units on one pre-stage line: its driver's load


def fg_swing(s, table=TABLE):
    """(fall, rise): the largest FG move below and above trip, / VDD, ideal.

    Pins and control plates step first; then each pre-stage line that changes
    steps in any order, so every partial sum on the way is held too.
    """
    n = len(table_pins(table))
    fall = rise = 0.0
    ct = ctot(s)
    for st in pin_states(table):
        f, d = evaluate(*st[n:], table=table)
        x = dict(zip(table_pins(table), st[n:]))
        base = -sum(k * step(ln, x, d) for ln, k in s.units().items() if ln not in s.pre)
        moves = [-k * step(ln, x, d) for ln, k in s.pre.items()]
        hi = base + sum(m for m in moves if m > 0)
        lo = base + sum(m for m in moves if m < 0)
        fall, rise = max(fall, hi / ct, f[s.name] / ct), max(rise, -lo / ct, -f[s.name] / ct)
    return fall, rise


def pin_bus_f(units):
    """A pin's bus and plate load at cap high, F."""
    return units * C_UNIT_HI + C_BUS


def residual_v(units, vdd=VDD_SLOW, t_az=T_AZ):
    """Pin at VDD, buses from VSS: the error left when AZ opens, V."""
    cp = pin_bus_f(units)
    return vdd * cp / (C_SRC + cp) * math.exp(-t_az / (R_SRC * (C_SRC + cp)))


def units_bound(vdd=VDD_SLOW, t_az=T_AZ):
    """Most units on one pin with the residual at most RESIDUAL_MAX."""
    n = 0
    while residual_v(n + 1, vdd, t_az) <= RESIDUAL_MAX:
        n += 1
    return n


# ---- three pins: the stages to search ----------------------------------------
# Pre-stages read pins only and decide a trit sum; main stages read
# pre-stage lines (DB_ adds its units to f, D_ subtracts them) and the pins
# named with them. The search below sets every count.
PINS3 = ("A", "B", "C")


@dataclass(frozen=True)
class Plan:
    name: str
    kind: str            # "pre" or "main"
    decides: str
    rule: object         # trits (a, b, c) -> bit
    pins: tuple          # pins it reads
    lines: tuple = ()    # pre-stage lines it reads


def _sum_rule(pins, k):
    idx = [PINS3.index(p) for p in pins]
    return lambda t: sum(t[i] for i in idx) >= k


def _pre(name, pins, k):
    top = len(pins)
    text = "+".join(pins) + (f" = {k}" if k == top else f" >= {k}")
    return Plan(name, "pre", text, _sum_rule(pins, k), tuple(pins))


def _v(t):
    return 9 * t[0] + 3 * t[1] + t[2]


PLAN3 = (
    _pre("B025",   "B",   0),
    _pre("B075",   "B",   1),
    _pre("AB075",  "AB",  0),
    _pre("AB125",  "AB",  1),
    _pre("AB175",  "AB",  2),
    _pre("AC025",  "AC", -1),
    _pre("AC175",  "AC",  2),
    _pre("BC025",  "BC", -1),
    _pre("BC175",  "BC",  2),
    _pre("ABC075", "ABC", -1),
    _pre("ABC125", "ABC", 0),
    _pre("ABC225", "ABC", 2),
    Plan("SGN",  "main", "v < 0",            lambda t: _v(t) < 0, (),
         ("DB_B075", "D_ABC125", "D_AB075", "D_AB125", "DB_BC025")),
    Plan("MAG3", "main", "|v| >= 8",         lambda t: abs(_v(t)) >= 8, ("A",),
         ("DB_B075", "D_AB125", "D_AB175")),
    Plan("MAG2", "main", "|v| in {4..7, 12, 13}", lambda t: abs(_v(t)) >> 2 & 1, (),
         ("D_B025", "DB_B075", "D_ABC075", "DB_ABC225", "DB_AB075", "D_AB125")),
    Plan("MAG1", "main", "|v| in {2, 3, 6, 7, 10, 11}", lambda t: abs(_v(t)) >> 1 & 1, (),
         ("DB_B025", "D_B075", "D_ABC075", "DB_ABC225", "D_BC025", "DB_BC175",
          "DB_AC025", "D_AC175")),
    Plan("MAG0", "main", "v odd",            lambda t: abs(_v(t)) & 1, ("C",),
         ("DB_ABC075", "D_ABC125", "D_ABC225", "DB_AB075", "DB_AB125", "DB_AB175",
          "D_BC025", "D_AC025")),
)

PIN_UNITS  = range(1, 7)    # units a pin, pre-stages
MAIN_PINS  = range(0, 7)    # units a pin, main stages
LINE_UNITS = range(1, 5)    # units a pre-stage line
CONTROLS   = (1, 2, 3)      # control units


def _states3():
    """The 64 pin states: trits (64 x 3) and levels (64 x 3)."""
    idx = np.array(list(itertools.product(range(len(LEVELS)), repeat=3)))
    lv = np.array(LEVELS)[idx]
    tr = np.array([[trit(x) for x in row] for row in lv])
    return tr, lv


def _candidates(plan, tr, lv, decided):
    """Best option of one stage for each pin-unit vector: pins -> option.

    An option is (margin_mv, -units, counts, h, control, bit, ctot) with
    counts the units on each pin of plan.pins, then on each line.
    """
    target = np.array([bool(plan.rule(t)) for t in tr])
    pin_idx = [PINS3.index(p) for p in plan.pins]
    if plan.lines:
        sign = np.array([1.0 if ln.startswith("DB_") else -1.0 for ln in plan.lines])
        dl = np.array([decided[line_source(ln)[1]] for ln in plan.lines], float).T * sign
        mags = np.array(list(itertools.product(LINE_UNITS, repeat=len(plan.lines))), float)
    else:
        dl, mags = np.zeros((len(tr), 0)), np.zeros((1, 0))
    fline = mags @ dl.T                                  # options x states
    up, down = mags @ np.maximum(dl, 0).T, mags @ np.minimum(dl, 0).T
    nline = mags.sum(1)
    best = {}
    prange = PIN_UNITS if plan.kind == "pre" else MAIN_PINS
    for pn in itertools.product(prange, repeat=len(pin_idx)):
        g = lv[:, pin_idx] @ np.array(pn, float) if pin_idx else np.zeros(len(tr))
        hs = {sum(n for n, on in zip(pn, hset) if on)
              for hset in itertools.product((0, 1), repeat=len(pn))}
        for h in sorted(hs):
            for nc in CONTROLS:
                for ctl in (nc, -nc):
                    base = g - h - ctl
                    f = fline + base[None, :]
                    for bit in ((1,) if plan.kind == "pre" else (1, -1)):
                        ok = np.all((f * bit > 0) == target[None, :], axis=1)
                        if not ok.any():
                            continue
                        units = nline + sum(pn) + nc
                        hi = np.maximum((base[None, :] + up).max(1), f.max(1))
                        lo = np.minimum((base[None, :] + down).min(1), f.min(1))
                        ct = np.maximum.reduce([units, np.full_like(units, CTOT_MIN),
                                                np.ceil(hi / FALL_MAX - 1e-9),
                                                np.ceil(-lo / RISE_MAX - 1e-9)])
                        mv = np.where(ok, np.abs(f).min(1) / ct * VDD_SLOW * 1e3, -1.0)
                        j = max(range(len(mv)), key=lambda i: (mv[i], -units[i]))
                        opt = (round(float(mv[j]), 9), -int(units[j]),
                               tuple(pn) + tuple(int(m) for m in mags[j]),
                               h, ctl, bit, int(ct[j]))
                        if pn not in best or opt > best[pn]:
                            best[pn] = opt
    if not best:
        raise ValueError(f"{plan.name}: no unit counts decide {plan.decides}")
    return best


def _stage_of(plan, opt):
    """A Stage from a plan and its chosen option."""
    _, _, counts, h, ctl, bit, ct = opt
    pn, ln = counts[:len(plan.pins)], counts[len(plan.pins):]
    pins, left = {}, h
    for p, n in sorted(zip(plan.pins, pn), key=lambda kv: -kv[1]):
        if n and left >= n:
            pins[p], left = (n, "H"), left - n
        elif n:
            pins[p] = (n, "L")
    if left:
        raise ValueError(f"{plan.name}: {h} H units do not split over its pins")
    pins = {p: pins[p] for p in plan.pins if p in pins}
    pre = dict(zip(plan.lines, ln))
    units = sum(pn) + sum(ln) + abs(ctl)
    return Stage(plan.name, plan.kind, plan.decides, pins, "CP" if ctl > 0 else "CN",
                 pre=pre, ballast=ct - units, bit="f>0" if bit > 0 else "f<0",
                 controls=abs(ctl))


def search(plan=PLAN3, bound=None):
    """Unit counts of every stage: the worst ideal margin at 1.62 V at its
    highest with each pin's units within its settling bound. Returns the table.
    """
    bound = units_bound() if bound is None else bound
    tr, lv = _states3()
    decided = {p.name: np.array([bool(p.rule(t)) for t in tr]) for p in plan if p.kind == "pre"}
    cands = {p.name: _candidates(p, tr, lv, decided) for p in plan}
    levels = sorted({o[0] for c in cands.values() for o in c.values()}, reverse=True)
    for m in levels:
        pick = {}
        for p in plan:
            ok = [o for pn, o in cands[p.name].items() if o[0] >= m]
            if not ok:
                break
            # fewest pin units, then the highest margin, then fewest units
            pick[p.name] = max(ok, key=lambda o: (-sum(o[2][:len(p.pins)]), o[0], o[1]))
        else:
            table = tuple(_stage_of(p, pick[p.name]) for p in plan)
            if all(pin_load(q, table) <= bound for q in table_pins(table)):
                return table
    raise ValueError("no unit counts keep every pin within its settling bound")


# ---- three-pin weight table, as search() finds it ------------------------------
TABLE3 = (
    Stage("B025",   "pre",  "B >= 0",      {"B": (4, "L")},                               "CP", ballast=10),
    Stage("B075",   "pre",  "B = 1",       {"B": (4, "H")},                               "CN", ballast=10),
    Stage("AB075",  "pre",  "A+B >= 0",    {"A": (4, "H"), "B": (4, "L")},                "CN", ballast=6),
    Stage("AB125",  "pre",  "A+B >= 1",    {"A": (4, "H"), "B": (4, "L")},                "CP", ballast=6),
    Stage("AB175",  "pre",  "A+B = 2",     {"A": (4, "H"), "B": (4, "H")},                "CN", ballast=6),
    Stage("AC025",  "pre",  "A+C >= -1",   {"A": (4, "L"), "C": (4, "L")},                "CP", ballast=6),
    Stage("AC175",  "pre",  "A+C = 2",     {"A": (4, "H"), "C": (4, "H")},                "CN", ballast=6),
    Stage("BC025",  "pre",  "B+C >= -1",   {"B": (4, "L"), "C": (4, "L")},                "CP", ballast=6),
    Stage("BC175",  "pre",  "B+C = 2",     {"B": (4, "H"), "C": (4, "H")},                "CN", ballast=6),
    Stage("ABC075", "pre",  "A+B+C >= -1", {"A": (4, "H"), "B": (4, "L"), "C": (4, "L")}, "CN", ballast=4),
    Stage("ABC125", "pre",  "A+B+C >= 0",  {"A": (4, "H"), "B": (4, "L"), "C": (4, "L")}, "CP", ballast=2),
    Stage("ABC225", "pre",  "A+B+C >= 2",  {"A": (4, "H"), "B": (4, "H"), "C": (4, "L")}, "CP", ballast=2),
    Stage("SGN",    "main", "v < 0", {}, "CN",
          pre={"DB_B075": 4, "D_ABC125": 4, "D_AB075": 4, "D_AB125": 4, "DB_BC025": 4}, controls=2),
    Stage("MAG3",   "main", "|v| >= 8", {"A": (4, "L")}, "CP",
          pre={"DB_B075": 4, "D_AB125": 4, "D_AB175": 4}, bit="f<0"),
    Stage("MAG2",   "main", "|v| in {4..7, 12, 13}", {}, "CN",
          pre={"D_B025": 4, "DB_B075": 4, "D_ABC075": 4, "DB_ABC225": 4, "DB_AB075": 4,
               "D_AB125": 4}, controls=2),
    Stage("MAG1",   "main", "|v| in {2, 3, 6, 7, 10, 11}", {}, "CN",
          pre={"DB_B025": 2, "D_B075": 2, "D_ABC075": 2, "DB_ABC225": 2, "D_BC025": 4,
               "DB_BC175": 4, "DB_AC025": 4, "D_AC175": 4}, bit="f<0"),
    Stage("MAG0",   "main", "v odd", {"C": (4, "L")}, "CN",
          pre={"DB_ABC075": 2, "D_ABC125": 4, "D_ABC225": 4, "DB_AB075": 2, "DB_AB125": 2,
               "DB_AB175": 2, "D_BC025": 2, "D_AC025": 2}),
)

MAIN_ORDER3 = ("SGN", "MAG3", "MAG2", "MAG1", "MAG0")  # code bits, MSB first


# ---- report --------------------------------------------------------------------

def report(table, title):
    """The table, its ideal margins, pin loads and residuals, as text lines."""
    n = len(table_pins(table))
    out = [title, "stage   kind  Ctot  theta  worst|f|  ideal margin  FG fall/rise  f"]
    for s in table:
        fall, rise = fg_swing(s, table)
        out.append(f"{s.name:7s} {s.kind:4s} {ctot(s):5d} {theta(s):6g} {worst_abs_f(s, table):9.2f}"
                   f" {ideal_margin_v(s, table=table) * 1e3:9.1f} mV  {fall:5.3f}/{rise:5.3f}"
                   f"   {f_text(s)}  bit [{s.bit}]")
    worst = min(table, key=lambda s: ideal_margin_v(s, table=table))
    out.append(f"worst ideal margin at {VDD_SLOW} V: {ideal_margin_v(worst, table=table) * 1e3:.1f} mV"
               f" ({worst.name})")
    for p in table_pins(table):
        u = pin_load(p, table)
        out.append(f"pin {p}: {u} units, {pin_bus_f(u) * 1e12:.3f} pF at cap high,"
                   f" residual {residual_v(u) * 1e3:.2f} mV at AZ open (bound {units_bound()} units)")
    out.append(f"{len(table)} stages, {total_units(table)} units")
    codes = " ".join(f"{''.join(str(i) for i in st[:n])}:{code(*st[n:], table=table)}"
                     for st in pin_states(table))
    out.append("codes (level indices): " + codes)
    return out


def main():
    print("\n".join(report(TABLE, "two pins, v = 3A + B")))
    print()
    print("\n".join(report(TABLE3, "three pins, v = 9A + 3B + C")))


if __name__ == "__main__":
    main()
