#!/usr/bin/env python3
"""Post script of the margin bench: floating-gate margins of the sixteen pin states.

Reads $SIGNOFF_DIR/fg.data, one continuous run of sixteen decodes in the order
of model.weights.pin_states() (ia outer, ib inner; ia, ib = 0..3 index the pin
levels 0, 0.48, 0.52, 1 VDD of pins A and B), written by ngspice `wrdata`
under `set wr_singlescale` and `set wr_vecnames`: a header of names, then rows.
Columns, found by name (`az` or `v(az)`): time en az ev lat fg_<stage>. VDD is
$SIGNOFF_VDD. The run is cut into decodes at the rising edges of en through
0.5 VDD (the decoder wakes); there must be exactly sixteen.

For each decode and stage:
  t_az   first fall of az through 0.9 VDD (the reset switch starts to open;
         FG there is the auto-zeroed trip point)
  t_lat  first fall of lat through 0.5 VDD after its first rise (latch closes)
  margin s * (FG(t_az) - FG(t_lat)), s = +1 where the stage's expected f > 0
         (its FG must fall), -1 where f < 0 (model/weights.py); in mV,
         negative when the stage decides wrong. Linear interpolation.
FG range: lowest and highest FG of any stage from the first rise of ev through
0.5 VDD to the next wake (EV and power-down); a decode must reach past ev's
fall after LAT (the start of power-down).

Prints worst_mv, worst_<stage>_mv, fg_min_v, fg_max_v, fg_over_vdd_v as
'name = number', and 'worst at stage S, pins ia ib'. On any fault of the input
it prints only a message naming the file (and the decode) to stderr and exits 1.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import weights  # noqa: E402

AZ_LEVEL = 0.9     # of VDD: az falling, the reset switch starts to open
LAT_LEVEL = 0.5    # of VDD: lat falling, the latch closes
EV_LEVEL = 0.5     # of VDD: ev rising, start of the FG range window
PHASES = ("en", "az", "ev", "lat")
EN_LEVEL = 0.5     # of VDD: en rising, the decoder wakes: a decode starts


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


FGS = tuple(f"fg_{s.name.lower()}" for s in weights.TABLE)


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
    """(margins in mV by stage, FG min, FG max over EV and power-down) of one decode."""
    fgs = FGS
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
    if crossing(t, data["ev"], EV_LEVEL * vdd, rising=False, after=t_lat) is None:
        raise MarginError(f"{path}: ends before power-down (ev does not fall after lat);"
                          " truncated run")

    f, _ = weights.evaluate(xa, xb)
    margins, lo, hi = {}, math.inf, -math.inf
    for s, name in zip(weights.TABLE, fgs):
        v = data[name]
        sgn = 1.0 if f[s.name] > 0 else -1.0
        margins[s.name] = sgn * (value_at(t, v, t_az) - value_at(t, v, t_lat)) * 1e3
        window = [value_at(t, v, t_ev)] + [x for tt, x in zip(t, v) if tt >= t_ev]
        lo, hi = min(lo, min(window)), max(hi, max(window))
    return margins, lo, hi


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
    lo, hi = math.inf, -math.inf
    path = Path(folder) / "fg.data"
    for (ia, ib, xa, xb), data in zip(weights.pin_states(), decodes(path, vdd)):
        margins, flo, fhi = measure(data, f"{path}: decode at pins {ia} {ib}", vdd, xa, xb)
        for name, m in margins.items():
            if m < worst[name][0]:
                worst[name] = (m, (ia, ib))
        lo, hi = min(lo, flo), max(hi, fhi)
    order = [s.name for s in weights.TABLE]
    stage = min(order, key=lambda n: worst[n][0])
    out = [f"worst_mv = {worst[stage][0]:.3f}"]
    out += [f"worst_{n.lower()}_mv = {worst[n][0]:.3f}" for n in order]
    out += [f"fg_min_v = {lo:.4f}", f"fg_max_v = {hi:.4f}", f"fg_over_vdd_v = {hi - vdd:.4f}"]
    ia, ib = worst[stage][1]
    out.append(f"worst at stage {stage}, pins {ia} {ib}")
    return out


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
