#!/usr/bin/env python3
# ==============================================================================
# fg_wiring.py: extracted floating-gate wiring, own-line fringe and the rest
# ==============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin as mm   # noqa: E402
from model import weights        # noqa: E402

# ---- limits and figures --------------------------------------------------------
UNIT_F      = 9.2e-15    # F, one unit, nominal
DEVICE_F    = 2.8e-15    # F, inverter gates and switch on the FG (block runs)
BUDGET      = 0.12       # of the unit sum: rest plus devices
REST_AIM_F  = 8e-15      # F, the rest
SHARE_TOL   = 1.0        # percentage points, a line's fringe share less its unit share


@dataclass
class Split:
    stage: str
    units: int           # every unit on the FG, ballast included
    per_unit: float      # F, own-line fringe a unit
    own: float           # F, part (a): fringe to the stage's own lines
    rest: float          # F, part (b): everything else
    rest_vss: float      # F, of the rest: VSS outside the ballast units
    rest_lines: float    # F, of the rest: other stages' input lines
    rest_other: float    # F, of the rest: devices, rails, phases, route
    shares: dict         # line -> (fringe share %, unit share %)

    def share_error(self, line):
        got, want = self.shares[line]
        return got - want

    def worst_line(self):
        """The line whose share is farthest from its unit share; of equal ones the first."""
        if not self.shares:
            raise mm.ModelError(f"{self.stage}: no input line with units")
        best = None
        for line in self.shares:
            if best is None or abs(self.share_error(line)) > abs(self.share_error(best)):
                best = line
        return best

    def budget(self):
        """Rest plus devices over the unit sum."""
        return (self.rest + DEVICE_F) / (self.units * UNIT_F)


def split(caps):
    """Own-line fringe and the rest of one stage's FG wiring."""
    lines = [ln for ln in caps.units if ln != "VSS"]
    n_lines = sum(caps.units[ln] for ln in lines)
    fringe = {ln: caps.wire.get(mm.net_of(ln), 0.0) for ln in lines}
    total = sum(fringe.values())
    if n_lines == 0 or total <= 0.0:
        raise mm.ModelError(f"{caps.stage}: no fringe to its own input lines")
    per_unit = total / n_lines
    ballast = caps.units.get("VSS", 0)
    own = total + per_unit * ballast
    rest = caps.wire_total() - own
    rest_vss = caps.wire.get("vss", 0.0) - per_unit * ballast
    inputs = {mm.net_of(ln) for ln in weights.LINE_ORDER} - {"vss"}
    rest_lines = sum(c for n, c in caps.wire.items() if n in inputs and n not in
                     {mm.net_of(ln) for ln in lines})
    shares = {ln: (100.0 * fringe[ln] / total, 100.0 * caps.units[ln] / n_lines)
              for ln in lines}
    return Split(caps.stage, sum(caps.units.values()), per_unit, own, rest, rest_vss,
                 rest_lines, rest - rest_vss - rest_lines, shares)


def splits(text):
    """Split of every stage whose FG the flat extracted netlist holds."""
    subs = mm.parse_netlist(text)
    paths = [c for c in mm.PATHS if c in subs]
    if not paths:
        raise mm.ModelError("no drawn path in the netlist")
    out = []
    for s in weights.TABLE:
        fg = f"fg_{s.name.lower()}"
        if any(fg in (u[1], u[2]) for c in paths for u in subs[c].units):
            caps = mm.fg_caps(s.name, subs)
            if caps.units != s.units():
                raise mm.ModelError(f"{s.name}: units {caps.units} on the FG,"
                                    f" the weight table {s.units()}")
            out.append(split(caps))
    if not out:
        raise mm.ModelError("no floating gate with units in the netlist")
    return out


def worst_rest(items):
    """The split of largest rest; of equal ones the first."""
    if not items:
        raise mm.ModelError("no stages")
    best = items[0]
    for it in items[1:]:
        if it.rest > best.rest:
            best = it
    return best


def report(items):
    fmt = lambda c: f"{c * 1e15:6.2f}"
    out = ["stage units fringe/unit own(a) rest(b) b:vss b:lines b:other"
           " budget  worst line share (fringe/units, pp)"]
    for sp in items:
        ln = sp.worst_line()
        got, want = sp.shares[ln]
        out.append(f"{sp.stage:5s} {sp.units:5d}     {fmt(sp.per_unit)} {fmt(sp.own)} {fmt(sp.rest)}"
                   f"  {fmt(sp.rest_vss)}  {fmt(sp.rest_lines)}  {fmt(sp.rest_other)}"
                   f"  {100 * sp.budget():5.1f}%  {ln} {got:.2f}/{want:.2f}"
                   f" ({sp.share_error(ln):+.2f})")
    for sp in items:
        out.append(f"{sp.stage}: shares " + ", ".join(
            f"{ln} {g:.2f}/{w:.2f}" for ln, (g, w) in sp.shares.items()))
    w = worst_rest(items)
    off = [sp.stage for sp in items if abs(sp.share_error(sp.worst_line())) > SHARE_TOL]
    over = [sp.stage for sp in items if sp.rest > REST_AIM_F]
    out += [f"fg_rest_max_ff = {w.rest * 1e15:.2f} ({w.stage})",
            f"fg_budget_max_pct = {100 * max(sp.budget() for sp in items):.1f}"
            f" (rest plus {DEVICE_F * 1e15:.1f} fF of devices, of the unit sum at"
            f" {UNIT_F * 1e15:.1f} fF; limit {100 * BUDGET:.0f})",
            f"share error over {SHARE_TOL} pp: {', '.join(off) or 'none'}",
            f"rest over {REST_AIM_F * 1e15:.0f} fF: {', '.join(over) or 'none'}"]
    return out


def main(argv):
    if len(argv) < 2:
        print("usage: fg_wiring.py EXTRACTED.spice [...]", file=sys.stderr)
        return 2
    items = []
    try:
        for name in argv[1:]:
            path = Path(name)
            if not path.is_file():
                raise mm.ModelError(f"{path}: missing")
            items += splits(path.read_text())
    except mm.ModelError as e:
        print(f"fg_wiring: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(items)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
