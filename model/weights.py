# ==============================================================================
# weights: weight table of the nine stages
# ==============================================================================

from dataclasses import dataclass, field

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
    control: str                             # "CP" or "CN", one unit
    pre: dict = field(default_factory=dict)  # D_ or DB_ line -> units
    ballast: int = 0                         # units on VSS
    bit: str = "f>0"                         # "f>0" or "f<0"

    def units(self):
        """Line -> unit count, in LINE_ORDER (lines outside it after, sorted)."""
        u = {}
        for pin, (n, bus) in self.pins.items():
            u[f"{pin}_{bus}"] = u.get(f"{pin}_{bus}", 0) + n
        u[self.control] = u.get(self.control, 0) + 1
        for line, n in self.pre.items():
            u[line] = u.get(line, 0) + n
        if self.ballast:
            u["VSS"] = u.get("VSS", 0) + self.ballast
        key = {name: i for i, name in enumerate(LINE_ORDER)}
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


def step(line, x, d):
    """FG step per unit on `line`, in VDD / Ctot. x: pin levels, d: decisions."""
    if line == "VSS":
        return 0.0
    if line == "CP":
        return 1.0
    if line == "CN":
        return -1.0
    pin, _, bus = line.partition("_")
    if pin in PINS and bus == "L":
        return -x[pin]
    if pin in PINS and bus == "H":
        return 1.0 - x[pin]
    kind, src = line_source(line)
    return float(d[src]) if kind == "D" else -float(d[src])


def f_of(s, x, d):
    """f = -dV (units of VDD / Ctot) for pin levels x and pre-stage decisions d."""
    return -sum(n * step(line, x, d) for line, n in s.units().items())


def evaluate(xa, xb, table=TABLE):
    """f and decision [f > 0] of every stage at pin levels xa, xb (/ VDD).

    Stages are resolved as their pre-stage inputs become known. Raises
    ValueError if a stage's f is zero (no decision) or an input cannot resolve.
    """
    x = {"A": xa, "B": xb}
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
                raise ValueError(f"{s.name} undecided at xA={xa}, xB={xb}")
            f[s.name], d[s.name] = fs, fs > 0
            todo.remove(s)
    return f, d


def bits(xa, xb, table=TABLE):
    """SGN, MAG2, MAG1, MAG0 (0/1) as the stages decide them."""
    f, d = evaluate(xa, xb, table)
    out = []
    for name in MAIN_ORDER:
        s = stage(name, table)
        out.append(int(d[name]) if s.bit == "f>0" else int(not d[name]))
    return tuple(out)


def code(xa, xb, table=TABLE):
    """The decoded code as a string SGN MAG2 MAG1 MAG0, e.g. '1001'."""
    return "".join(str(b) for b in bits(xa, xb, table))


def trit(x):
    """A pin level (/ VDD) read as a trit: 0 -> -1, 0.48..0.52 -> 0, 1 -> +1."""
    if x == 0.0:
        return -1
    if 0.48 <= x <= 0.52:
        return 0
    if x == 1.0:
        return 1
    raise ValueError(f"not a pin level: {x}")


def code_of_value(v):
    """Sign-magnitude code of v = 3A + B: -4 -> '1100', -1 -> '1001', +4 -> '0100'."""
    if not -4 <= v <= 4:
        raise ValueError(v)
    return ("1" if v < 0 else "0") + format(abs(v), "03b")


def pin_states():
    """The sixteen pin states: (ia, ib, xa, xb), ia and ib index LEVELS."""
    return [(ia, ib, xa, xb) for ia, xa in enumerate(LEVELS)
            for ib, xb in enumerate(LEVELS)]


def theta(s):
    """theta of f = sum(w x) + sum(c D) - theta: minus f with every pin and D at 0."""
    zero = {line_source(line)[1]: False for line in s.pre}
    return -f_of(s, {"A": 0.0, "B": 0.0}, zero)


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
    """Least |f| of the stage over the sixteen pin states."""
    return min(abs(evaluate(xa, xb, table)[0][s.name]) for _, _, xa, xb in pin_states())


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
    terms = [f"{pin_weight(s, p)} x{p}" for p in PINS if p in s.pins]
    for src, c in pre_weights(s).items():
        terms.append(f"{'-' if c < 0 else '+'} {abs(c)} D_{src}")
    th = theta(s)
    text = " + ".join(terms[:1]) + "".join(
        (" " + t if t.startswith(("-", "+")) else " + " + t) for t in terms[1:])
    return f"{text} {'-' if th >= 0 else '+'} {abs(th):g}"


def main():
    print("stage  Ctot  theta  worst|f|  ideal margin at 1.62 V  f")
    for s in TABLE:
        print(f"{s.name:5s} {ctot(s):5d} {theta(s):6g} {worst_abs_f(s):9.2f}"
              f" {ideal_margin_v(s) * 1e3:14.1f} mV        {f_text(s)}  bit [{s.bit}]")
    print(f"pin loads: A {pin_load('A')} units, B {pin_load('B')} units;"
          f" {total_units()} units in all")
    print("codes (ia ib):", " ".join(f"{ia}{ib}:{code(xa, xb)}"
                                      for ia, ib, xa, xb in pin_states()))


if __name__ == "__main__":
    main()
