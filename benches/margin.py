#!/usr/bin/env python3
# ==============================================================================
# margin.py: floating-gate margins over every pin state
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import weights  # noqa: E402

# ------------------------------------------------------------------------------
# Levels and columns
# ------------------------------------------------------------------------------
AZ_LEVEL  = 0.9    # of VDD: az falls, reset switch opens
LAT_LEVEL = 0.5    # of VDD: lat falls, latch closes
EV_LEVEL  = 0.5    # of VDD: ev rises, FG range opens
EN_LEVEL  = 0.5    # of VDD: en rises, a decode starts
PHASES    = ("en", "az", "ev", "lat")
FGS       = tuple(f"fg_{s.name.lower()}" for s in weights.TABLE)
DATA      = "fg.data"  # wrdata, wr_singlescale and wr_vecnames

# three pins: the deck names each decode's state and their count
FGS3      = tuple(f"fg_{s.name.lower()}" for s in weights.TABLE3)
STRAPS3   = {"A": "pin_a", "B": "pin_b", "C": "pin_c"}   # strap sources
BUSES3    = {"A": ("bus_a_l", "bus_a_h"), "B": ("bus_b_l", "bus_b_h"),
             "C": ("bus_c_l", "bus_c_h")}
COUNT3    = "ndec"  # decodes in the run, a constant
LEVEL_TOL = 0.002   # of VDD: a strap source at a pin level
SETTLED   = (3, 3, 3)  # every pin at VDD, buses from VSS: the settling residual


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------
class MarginError(Exception):
    pass


def column_name(name):
    n = name.strip().lower()
    if n.startswith("v(") and n.endswith(")"):
        n = n[2:-1]
    return n


def read_data(path, needed):
    """Columns of a wrdata file as name -> list of floats; all of `needed` present."""
    if not path.is_file():
        raise MarginError(f"{path}: missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise MarginError(f"{path}: empty")
    names = [column_name(n) for n in lines[0].split()]
    if len(set(names)) != len(names):
        raise MarginError(f"{path}: repeated column names in the header")
    missing = [n for n in needed if n not in names]
    if missing:
        raise MarginError(f"{path}: missing column(s) {', '.join(missing)}")
    if len(lines) < 3:
        raise MarginError(f"{path}: no data rows (truncated)")
    cols = [[] for _ in names]
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise MarginError(f"{path}: line {k} has {len(fields)} fields,"
                              f" the header {len(names)} (truncated)")
        for c, text in zip(cols, fields):
            try:
                v = float(text)
            except ValueError:
                raise MarginError(f"{path}: line {k}: not a number: {text!r}") from None
            if not math.isfinite(v):
                raise MarginError(f"{path}: line {k}: not a finite number: {text!r}")
            c.append(v)
    data = dict(zip(names, cols))
    t = data["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MarginError(f"{path}: time goes backwards")
    if t[-1] <= t[0]:
        raise MarginError(f"{path}: no time span")
    return data


# ------------------------------------------------------------------------------
# One decode
# ------------------------------------------------------------------------------
def crossing(t, v, level, rising, after=None):
    """First time v crosses level (rising or falling) after time `after`; None if never."""
    for i in range(1, len(t)):
        if after is not None and t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        hit = (a < level <= b) if rising else (a > level >= b)
        if hit:
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if after is None or tc > after:
                return tc
    return None


def value_at(t, v, tx):
    """v at time tx, linear between samples."""
    for i in range(1, len(t)):
        if t[i] >= tx:
            if t[i] == t[i - 1]:
                return v[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (tx - t[i - 1]) / (t[i] - t[i - 1])
    raise MarginError(f"time {tx} outside the file")


def decodes(path, vdd):
    """The run cut at each rising edge of en: a list of column dicts, one a decode."""
    data = read_data(path, ("time",) + PHASES + FGS)
    return split(data, path, vdd, len(weights.pin_states()))


def split(data, path, vdd, count):
    """The run cut at each rising edge of en into `count` decodes."""
    t, en = data["time"], data["en"]
    level = EN_LEVEL * vdd
    starts = [i for i in range(1, len(t)) if en[i - 1] < level <= en[i]]
    if len(starts) != count:
        raise MarginError(f"{path}: {len(starts)} decodes (rises of en), not {count}")
    ends = starts[1:] + [len(t)]
    return [{name: column[a - 1:b] for name, column in data.items()} for a, b in zip(starts, ends)]


def phase_times(data, path, vdd):
    """(AZ open, LAT closed, EV on, power-down) of one decode, s."""
    t = data["time"]
    t_az = crossing(t, data["az"], AZ_LEVEL * vdd, rising=False)
    if t_az is None:
        raise MarginError(f"{path}: az never falls through {AZ_LEVEL} VDD")
    t_lat_rise = crossing(t, data["lat"], LAT_LEVEL * vdd, rising=True)
    if t_lat_rise is None:
        raise MarginError(f"{path}: lat never rises through {LAT_LEVEL} VDD")
    t_lat = crossing(t, data["lat"], LAT_LEVEL * vdd, rising=False, after=t_lat_rise)
    if t_lat is None:
        raise MarginError(f"{path}: lat never falls through {LAT_LEVEL} VDD after rising")
    if t_lat <= t_az:
        raise MarginError(f"{path}: lat falls at {t_lat:.4g} s, before az falls at {t_az:.4g} s")
    t_ev = crossing(t, data["ev"], EV_LEVEL * vdd, rising=True)
    if t_ev is None:
        raise MarginError(f"{path}: ev never rises through {EV_LEVEL} VDD")
    t_pd = crossing(t, data["ev"], EV_LEVEL * vdd, rising=False, after=t_lat)
    if t_pd is None:
        raise MarginError(f"{path}: ends before power-down (ev does not fall after lat);"
                          " truncated run")
    return t_az, t_lat, t_ev, t_pd


def measure(data, path, vdd, *levels, table=weights.TABLE):
    """(margins in mV by stage, lowest FG, highest FG) of one decode.

    levels: the pins' levels (/ VDD) in the table's pin order. An extreme is
    (volts, stage, phase), phase "EV" or "power-down".
    """
    t = data["time"]
    t_az, t_lat, t_ev, t_pd = phase_times(data, path, vdd)
    f, _ = weights.evaluate(*levels, table=table)
    margins = {}
    lo, hi = (math.inf, None, None), (-math.inf, None, None)
    for s in table:
        name = f"fg_{s.name.lower()}"
        v = data[name]
        sgn = 1.0 if f[s.name] > 0 else -1.0             # FG must fall where f > 0
        margins[s.name] = sgn * (value_at(t, v, t_az) - value_at(t, v, t_lat)) * 1e3
        window = [(t_ev, value_at(t, v, t_ev))] + [(tt, x) for tt, x in zip(t, v) if tt >= t_ev]
        t_lo, v_lo = min(window, key=lambda p: p[1])
        t_hi, v_hi = max(window, key=lambda p: p[1])
        if v_lo < lo[0]:
            lo = (v_lo, s.name, "EV" if t_lo < t_pd else "power-down")
        if v_hi > hi[0]:
            hi = (v_hi, s.name, "EV" if t_hi < t_pd else "power-down")
    return margins, lo, hi


# ------------------------------------------------------------------------------
# Sixteen decodes
# ------------------------------------------------------------------------------
def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MarginError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MarginError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MarginError(f"SIGNOFF_VDD is not a positive supply: {text!r}")
    return vdd


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MarginError("SIGNOFF_DIR is not set")
    return Path(name)


def run2():
    vdd = supply()
    worst = {s.name: (math.inf, None) for s in weights.TABLE}
    lo, hi = (math.inf, None, None, None), (-math.inf, None, None, None)
    path = folder() / DATA
    for (ia, ib, xa, xb), data in zip(weights.pin_states(), decodes(path, vdd)):
        margins, flo, fhi = measure(data, f"{path}: decode at pins {ia} {ib}", vdd, xa, xb)
        for name, m in margins.items():
            if m < worst[name][0]:
                worst[name] = (m, (ia, ib))
        if flo[0] < lo[0]:
            lo = flo + ((ia, ib),)
        if fhi[0] > hi[0]:
            hi = fhi + ((ia, ib),)
    order = [s.name for s in weights.TABLE]
    stage = min(order, key=lambda n: worst[n][0])
    out = [f"worst_mv = {worst[stage][0]:.3f}"]
    out += [f"worst_{n.lower()}_mv = {worst[n][0]:.3f}" for n in order]
    out += [f"fg_min_v = {lo[0]:.4f}", f"fg_max_v = {hi[0]:.4f}",
            f"fg_over_vdd_v = {hi[0] - vdd:.4f}"]
    ia, ib = worst[stage][1]
    out.append(f"worst at stage {stage}, pins {ia} {ib}")
    for label, (_, name, phase, (ia, ib)) in (("fg_min", lo), ("fg_max", hi)):
        out.append(f"{label} at stage {name}, pins {ia} {ib}, {phase}")
    return out


# ------------------------------------------------------------------------------
# Three pins: the states the deck names
# ------------------------------------------------------------------------------
def count3(data, path):
    """Decodes the deck runs, from its constant column."""
    v = data[COUNT3]
    n = round(v[0])
    if n < 1 or any(abs(x - n) > 1e-6 for x in v):
        raise MarginError(f"{path}: {COUNT3} is not one positive whole number")
    return n


def state3(data, path, vdd, t_az):
    """Level indices of the three straps when AZ opens."""
    idx = []
    for pin, name in STRAPS3.items():
        x = value_at(data["time"], data[name], t_az) / vdd
        hit = [i for i, lv in enumerate(weights.LEVELS) if abs(x - lv) <= LEVEL_TOL]
        if not hit:
            raise MarginError(f"{path}: pin {pin} at {x:.4f} VDD, not a pin level")
        idx.append(hit[0])
    return tuple(idx)


def residual3(data, vdd, t_az):
    """Pin -> (mV, bus): the bus farthest from its strap when AZ opens."""
    t = data["time"]
    out = {}
    for pin, buses in BUSES3.items():
        src = value_at(t, data[STRAPS3[pin]], t_az)
        out[pin] = max((abs(src - value_at(t, data[b], t_az)) * 1e3, b) for b in buses)
    return out


def run3():
    vdd = supply()
    path = folder() / DATA
    buses = tuple(b for pair in BUSES3.values() for b in pair)
    data = read_data(path, ("time",) + PHASES + (COUNT3,) + tuple(STRAPS3.values())
                     + buses + FGS3)
    worst = {s.name: (math.inf, None) for s in weights.TABLE3}
    lo, hi = (math.inf, None, None, None), (-math.inf, None, None, None)
    seen, res = set(), None
    for k, dec in enumerate(split(data, path, vdd, count3(data, path)), start=1):
        where = f"{path}: decode {k}"
        t_az = phase_times(dec, where, vdd)[0]
        st = state3(dec, where, vdd, t_az)
        if st in seen:
            raise MarginError(f"{where}: pins {' '.join(map(str, st))} a second time")
        seen.add(st)
        where = f"{where} at pins {' '.join(map(str, st))}"
        levels = tuple(weights.LEVELS[i] for i in st)
        margins, flo, fhi = measure(dec, where, vdd, *levels, table=weights.TABLE3)
        for name, m in margins.items():
            if m < worst[name][0]:
                worst[name] = (m, st)
        if flo[0] < lo[0]:
            lo = flo + (st,)
        if fhi[0] > hi[0]:
            hi = fhi + (st,)
        if st == SETTLED:
            res = residual3(dec, vdd, t_az)
    order = [s.name for s in weights.TABLE3]
    stage = min(order, key=lambda n: worst[n][0])
    pins = lambda st: " ".join(map(str, st))  # noqa: E731
    out = [f"worst_mv = {worst[stage][0]:.3f}"]
    out += [f"worst_{n.lower()}_mv = {worst[n][0]:.3f}" for n in order]
    out += [f"fg_min_v = {lo[0]:.4f}", f"fg_max_v = {hi[0]:.4f}",
            f"fg_over_vdd_v = {hi[0] - vdd:.4f}"]
    if res is not None:
        out += [f"res_{p.lower()}_mv = {res[p][0]:.3f}" for p in BUSES3]
        out.append(f"res_mv = {max(r[0] for r in res.values()):.3f}")
    out.append(f"worst at stage {stage}, pins {pins(worst[stage][1])}")
    out += [f"worst_{n.lower()} at pins {pins(worst[n][1])}" for n in order]
    for label, (_, name, phase, st) in (("fg_min", lo), ("fg_max", hi)):
        out.append(f"{label} at stage {name}, pins {pins(st)}, {phase}")
    if res is not None:
        out += [f"res_{p.lower()} on bus {res[p][1]}, pins {pins(SETTLED)}, AZ open"
                for p in BUSES3]
    return out


def run(args=()):
    if not args:
        return run2()
    if list(args) == ["--pins", "3"]:
        return run3()
    raise MarginError(f"arguments {' '.join(args)}: none for two pins, --pins 3 for three")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        out = run(sys.argv[1:])
    except MarginError as e:
        print(f"margin: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
