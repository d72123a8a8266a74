#!/usr/bin/env python3
# ==============================================================================
# margin.py: floating-gate margins of the sixteen pin states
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
    t, en = data["time"], data["en"]
    level = EN_LEVEL * vdd
    starts = [i for i in range(1, len(t)) if en[i - 1] < level <= en[i]]
    count = len(weights.pin_states())
    if len(starts) != count:
        raise MarginError(f"{path}: {len(starts)} decodes (rises of en), not {count}")
    ends = starts[1:] + [len(t)]
    return [{name: column[a - 1:b] for name, column in data.items()} for a, b in zip(starts, ends)]


def measure(data, path, vdd, xa, xb):
    """(margins in mV by stage, lowest FG, highest FG) of one decode.

    An extreme is (volts, stage, phase), phase "EV" or "power-down".
    """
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

    f, _ = weights.evaluate(xa, xb)
    margins = {}
    lo, hi = (math.inf, None, None), (-math.inf, None, None)
    for s, name in zip(weights.TABLE, FGS):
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


def run():
    vdd = supply()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MarginError("SIGNOFF_DIR is not set")
    worst = {s.name: (math.inf, None) for s in weights.TABLE}
    lo, hi = (math.inf, None, None, None), (-math.inf, None, None, None)
    path = Path(folder) / DATA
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
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        out = run()
    except MarginError as e:
        print(f"margin: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
