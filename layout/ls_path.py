# ==============================================================================
# ls_path.py: layout of a floating-gate path, common-centroid arrays
# ==============================================================================
import math
import sys
from pathlib import Path

from kit import device, label, rect, row, sq, subckts, via1, via2, via3
import kit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import weights  # noqa: E402

PATHS = ("ls_lsb_path", "ls_msb_path")
if len(sys.argv) != 2 or sys.argv[1] not in PATHS:
    sys.exit(f"usage: ls_path.py {{{'|'.join(PATHS)}}}")
TOP = sys.argv[1]
OUT = ROOT / "build" / "gds" / f"{TOP}.gds"

# ---- pitches (um) ------------------------------------------------------------
PX, PY  = 4.2, 4.6     # unit pitch, every array
CAP     = 2.0          # capm side, w = l = 2
PLATE_B = -1.11        # met3 plate bottom: bus room under the plate
STRIP   = 0.64         # plate's left strip, via2 landing
BUS_P   = 0.45         # band bus pitch under a row
TRK_P   = 0.6          # channel track pitch
TRUNK_P = 0.9          # met3 trunk pitch
FG_Y    = 2.3          # FG met1 line over the device row
ARR_Y   = 5.4          # bottom ring row origin over the device row
RISER_X = 2.65         # FG riser in a column gap, from the unit's left edge

kit.start(TOP)


# ---- netlists ----------------------------------------------------------------
LIB = {}
for f in [TOP, "ls_fginv_core", "ls_fginv_pre", "ls_fginv_main"]:
    LIB.update(subckts(ROOT / "ip" / f"{f}.spice"))
for f in (ROOT / "ip" / "arrays").glob("ls_arr_*.spice"):
    LIB.update(subckts(f))


def flatten(name, nets, prefix):
    """MOS devices of subcircuit `name`, nets mapped to the level above."""
    ports, insts = LIB[name]
    conn = dict(zip(ports, nets))
    devs = []
    for inst, pos, model, par in insts:
        mapped = [conn.get(n, f"{prefix}{n}") for n in pos]
        if model in LIB:
            devs += flatten(model, mapped, f"{prefix}{inst}.")
        else:
            devs.append(device(prefix + inst, mapped, model, par))
    return devs


PORTS, TOP_INSTS = LIB[TOP]
STAGES = []                                    # one per floating gate
for inst, pos, model, _ in TOP_INSTS:
    if model.startswith("ls_arr_"):
        st = weights.stage(model[len("ls_arr_"):].upper())
        aports = LIB[model][0]
        amap = dict(zip(aports, pos))
        units = {amap[line]: n for line, n in st.units().items()}
        gate = next(i for i in TOP_INSTS if i[1][0] == pos[0] and not i[2].startswith("ls_arr_"))
        devs = flatten(gate[2], gate[1], f"{gate[0]}.")
        STAGES.append(dict(name=st.name, fg=pos[0], units=units, devs=devs))

TOPCH = []                                     # plate and decision lines, top channel
for s in STAGES:
    for n in s["units"]:
        if n not in TOPCH:
            TOPCH.append(n)
count = {}
for s in STAGES:
    for n in {d[k] for d in s["devs"] for k in "dgsb"}:
        count[n] = count.get(n, 0) + 1
GLOBAL = [p for p in PORTS if p not in TOPCH and (count.get(p, 0) > 1 or p not in count)]
if "VSS" not in GLOBAL:
    GLOBAL.append("VSS")
SPLIT = {"AZB": "EV"}                          # opposite edges apart: a quiet line between
SPLIT_WIDE = ("AZ", "AZB")                     # the reset switches' edges: least load
for n, quiet in SPLIT.items():
    if n in GLOBAL and quiet in GLOBAL:
        GLOBAL.remove(quiet)
        GLOBAL.insert(GLOBAL.index(n), quiet)


# ---- common-centroid assignment ------------------------------------------------
def assign(units, rows=3):
    """(r, c) -> net or None (dummy), point symmetric pairs about the centre."""
    n = sum(units.values())
    cols = math.ceil(n / rows)
    if (rows * cols - n) % 2:
        cols += 1
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    slots = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, p))
    centre = [p for p in slots if p == (cr, cc)]
    pairs, seen = [], set(centre)
    for p in slots:
        q = (rows - 1 - p[0], cols - 1 - p[1])
        if p not in seen:
            pairs.append((p, q))
            seen |= {p, q}
    grid = {}
    left = {k: v for k, v in units.items()}
    odd = [k for k, v in left.items() if v % 2]
    ctrl = [k for k in odd if units[k] == 1] or odd
    if centre:
        grid[centre[0]] = ctrl[0]
        left[ctrl[0]] -= 1
        odd.remove(ctrl[0])
    for a, b in zip(odd[0::2], odd[1::2]):     # leftover units share a pair
        p, q = pairs.pop(0)
        grid[p], grid[q] = a, b
        left[a] -= 1
        left[b] -= 1
    keep = sum(v // 2 for v in left.values())
    for p, q in pairs[keep:]:                  # farthest pairs stay dummies
        grid[p] = grid[q] = None
    if keep < len(pairs):                      # ballast beside them: VSS meets VSS
        while left.get("VSS", 0) >= 2:
            p, q = pairs.pop(keep - 1)
            keep -= 1
            grid[p] = grid[q] = "VSS"
            left["VSS"] -= 2
    pairs = pairs[:keep]
    while any(left.values()):                  # round robin, nearest first
        for k in units:
            if left[k] >= 2:
                p, q = pairs.pop(0)
                grid[p] = grid[q] = k
                left[k] -= 2
    return grid, rows, cols


# ---- MIM unit ----------------------------------------------------------------
def unit(x, y, active):
    """One cap_mim_m3_1 2 x 2 at (x, y); its plate strip is at the left."""
    rect("capm", x, y, x + CAP, y + CAP)
    rect("m3", x - STRIP, y + PLATE_B, x + CAP + 0.14, y + CAP + 0.14)
    for vx in (0.6, 1.4):
        for vy in (0.6, 1.4):
            sq("via3", x + vx, y + vy, 0.2)
    if active:                                 # top plate; stubs to its plate's edges:
                                               # the same own-line fringe on every unit
        rect("m4", x, y, x + CAP, y + CAP)
        rect("m4", x - STRIP, y + 0.8, x + CAP + 0.14, y + 1.2)
        rect("m4", x + 0.8, y + PLATE_B, x + 1.2, y + CAP + 0.14)
    else:                                      # dummy: top plate tied to its plate
        sq("via3", x + 1.0, y - 0.6, 0.2)
        rect("m4", x, y - 0.77, x + CAP, y + CAP)


def grid_of(s):
    """Common-centroid grid of stage s, assigned once."""
    if "grid" not in s:
        s["grid"], s["rows"], s["cols"] = assign(s["units"])
    return s["grid"], s["rows"], s["cols"]


def exit_gap(s, xa, x_fg):
    """Column gap (right of column c, -1 for the ring's) whose riser lands nearest x_fg."""
    grid, rows, cols = grid_of(s)
    ok = [c for c in range(-1, cols) if grid.get((0, c)) or grid.get((0, c + 1))]
    return min(ok, key=lambda c: (abs(xa + c * PX + RISER_X + 0.2 - x_fg), c))


def fg_ties(grid, rows, cols):
    """Unit pairs whose top plates join: along rows, then across near the centre column."""
    act = [p for p in grid if grid[p]]
    root = {p: p for p in act}

    def find(p):
        while root[p] != p:
            p = root[p]
        return p
    ties = []
    cands = [((r, c), (r, c + 1)) for r in range(rows) for c in range(cols - 1)]
    mid = (cols - 1) / 2
    cands += sorted((((r, c), (r + 1, c)) for r in range(rows - 1) for c in range(cols)),
                    key=lambda e: (abs(e[0][1] - mid), e))
    for a, b in cands:
        if grid.get(a) and grid.get(b) and find(a) != find(b):
            root[find(a)] = find(b)
            ties.append((a, b))
    assert len({find(p) for p in act}) == 1, "active units not joined"
    return ties


def array(s, xa, ya, trunk_x, gap):
    """Array of stage s, unit (0, 0) at (xa, ya); FG riser in column gap `gap`."""
    grid, rows, cols = grid_of(s)
    ux = lambda c: xa + c * PX
    uy = lambda r: ya + r * PY
    for r in range(-1, rows + 1):              # ring and interior
        for c in range(-1, cols + 1):
            unit(ux(c), uy(r), grid.get((r, c)) is not None)
    # ring ties, top plates of the ring joined on met4 (open under the FG exit)
    ring = [(r, c) for r in range(-1, rows + 1) for c in range(-1, cols + 1)
            if r in (-1, rows) or c in (-1, cols)]
    for r, c in ring:
        if (r, c + 1) in ring and r in (-1, rows) and not (r == -1 and c == gap):
            rect("m4", ux(c) + CAP - 0.1, uy(r) + 0.8, ux(c + 1) + 0.1, uy(r) + 1.2)
        if (r + 1, c) in ring and c in (-1, cols):
            rect("m4", ux(c) + 0.8, uy(r) + CAP - 0.1, ux(c) + 1.2, uy(r + 1) - 0.67)
    # buses under each row, one per net in the row, to the trunks on the left
    tx = {n: trunk_x - i * TRUNK_P for i, n in enumerate(["VSS"] + [n for n in s["units"] if n != "VSS"])}
    low = {}
    for r in range(rows):
        nets = []
        for c in range(cols):
            n = grid[(r, c)] or "VSS"
            if n not in nets:
                nets.append(n)
        assert len(nets) <= 7, "more nets in a row than bus room"
        for k, n in enumerate(nets):
            yb = uy(r) + CAP - 0.05 - k * BUS_P
            cs = [c for c in range(cols) if (grid[(r, c)] or "VSS") == n]
            rect("m2", tx[n] - 0.2, yb - 0.15, ux(max(cs)) - STRIP / 2 + 0.2, yb + 0.15)
            for c in cs:
                via2(ux(c) - STRIP / 2 - 0.07, yb)
            via2(tx[n], yb)
            low[n] = min(low.get(n, yb), yb)
    # FG: top plates joined plate to plate, one riser down a column gap
    for (r, c), (r2, c2) in fg_ties(grid, rows, cols):
        if r == r2:
            rect("m4", ux(c) + CAP - 0.1, uy(r) + 0.8, ux(c2) + 0.1, uy(r) + 1.2)
        else:
            rect("m4", ux(c) + 0.8, uy(r) + CAP - 0.1, ux(c) + 1.2, uy(r2) + 0.1)
    xs = ux(gap) + RISER_X
    if grid.get((0, gap)):
        rect("m4", ux(gap) + CAP - 0.1, uy(0) + 0.8, xs + 0.4, uy(0) + 1.2)
    else:
        rect("m4", xs, uy(0) + 0.8, ux(gap + 1) + 0.1, uy(0) + 1.2)
    rect("m4", xs, FG_Y - 0.2, xs + 0.4, uy(0) + 1.2)
    # ring to the VSS trunk
    rect("m4", tx["VSS"] - 0.2, uy(0) + 0.8, ux(-1) + 0.1, uy(0) + 1.2)
    via3(tx["VSS"], uy(0) + 1.0)
    low["VSS"] = min(low.get("VSS", uy(0)), uy(0))
    s["trunks"] = {n: (x, low[n]) for n, x in tx.items()}
    s["fgx"] = xs
    return xs


# ---- device row --------------------------------------------------------------
def devices(s, x, ych):
    """Device row of stage s from x; pins to the channel below, FG pins up."""
    fg = s["fg"]
    fgk = lambda d: fg in (d["d"], d["g"], d["s"])
    nd = sorted((d for d in s["devs"] if "nfet" in d["model"]), key=lambda d: (fgk(d), d["name"]))
    pd = sorted((d for d in s["devs"] if "pfet" in d["model"]),
                key=lambda d: (not fgk(d), "lvt" not in d["model"], d["name"]))
    assert all(d["b"] == "VSS" for d in nd) and all(d["b"] == "VDD" for d in pd)
    pins = []
    xw, x = row(x, 0, nd, pd, pins, up=lambda d: d["g"] == fg)
    rect("nwell", xw, -0.6, x + 0.8, max(d["w"] for d in pd) + 0.6)
    # pins: FG up to its line, the rest down to their tracks
    fgx = [px for px, _, n in pins if n == fg]
    for px, py, n in pins:
        if n == fg:
            rect("m1", px - 0.15, py, px + 0.15, FG_Y + 0.2)
        else:
            ty = ych[n]
            rect("m1", px - 0.15, ty - 0.16, px + 0.15, py)
            via1(px, ty)
    return x + 1.2, pins, fgx


# ---- floor plan ----------------------------------------------------------------
def build():
    n_loc = max(len({d[k] for d in s["devs"] for k in "dgs"} - set(GLOBAL) - {s["fg"]}) for s in STAGES)
    ych, y = {}, -1.3 - TRK_P * n_loc
    for n in GLOBAL:                                     # AZ, AZB: a free track each side
        y -= TRK_P if n in SPLIT_WIDE else 0
        ych[n] = y
        y -= TRK_P * (2 if n in SPLIT_WIDE else 1)
    y_top = ARR_Y + 5 * PY + 2.5
    ytop = {n: y_top + i * TRK_P for i, n in enumerate(TOPCH)}
    x, links = 0.0, []
    for s in STAGES:
        local = sorted({d[k] for d in s["devs"] for k in "dgs"} - set(GLOBAL) - {s["fg"]})
        yl = {n: -1.3 - TRK_P * i for i, n in enumerate(local)}
        export = [n for n in local if n in TOPCH]
        xl = x + 0.5                                     # D trunk, VSS link
        x_tr = xl + 2 * TRUNK_P + (len(s["units"]) + 1) * TRUNK_P
        xa = x_tr + 1.5 + 0.64 + 1.4 + PX                # column 0 of the array
        xend, pins, fgx = devices(s, xl + 2 * TRUNK_P + 0.6, {**ych, **yl})
        gap = exit_gap(s, xa, (min(fgx) + max(fgx)) / 2)
        xs = array(s, xa, ARR_Y + PY, x_tr, gap)
        # FG: riser foot down to the met1 line over the device row
        via3(xs + 0.2, FG_Y + 0.1)
        rect("m3", xs + 0.2, FG_Y - 0.1, xs + 0.9, FG_Y + 0.3)
        via2(xs + 0.7, FG_Y + 0.1)
        rect("m2", xs + 0.7, FG_Y - 0.05, xs + 1.4, FG_Y + 0.25)
        via1(xs + 1.2, FG_Y + 0.1)
        rect("m1", min(fgx) - 0.15, FG_Y - 0.1, max(max(fgx), xs + 1.2) + 0.15, FG_Y + 0.3)
        # local tracks
        for n, ty in yl.items():
            xs_n = [px for px, _, pn in pins if pn == n]
            x0 = xl if n in export else min(xs_n)
            rect("m2", x0 - 0.2, ty - 0.15, max(xs_n) + 0.2, ty + 0.15)
            if n in export:                              # decision line up to its bus
                via2(xl, ty)
                rect("m3", xl - 0.2, ty, xl + 0.2, ytop[n])
                via2(xl, ytop[n])
            if n in PORTS and n not in export:
                label("m2", n, max(xs_n), ty)
        # VSS link between the channels
        xv = xl + TRUNK_P
        via2(xv, ych["VSS"])
        rect("m3", xv - 0.2, ych["VSS"], xv + 0.2, ytop["VSS"])
        via2(xv, ytop["VSS"])
        # array trunks to the top channel
        for n, (tx, lo) in s["trunks"].items():
            rect("m3", tx - 0.2, lo - 0.2, tx + 0.2, ytop[n] + 0.2)
            via2(tx, ytop[n])
        x = max(xend, xs + 2.0, xa + (max(c for _, c in s["grid"]) + 2) * PX) + 2.0
    # channels across the block
    for n, ty in ych.items():
        rect("m2", -0.5, ty - 0.15, x, ty + 0.15)
        label("m2", n, -0.3, ty)
    for n, ty in ytop.items():
        rect("m2", -0.5, ty - 0.15, x, ty + 0.15)
        if n in PORTS:
            label("m2", n, -0.3, ty)


build()
kit.save(OUT)
