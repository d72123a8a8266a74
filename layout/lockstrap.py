# ==============================================================================
# lockstrap.py: layout of the macro, core and routed sequencer
# ==============================================================================
import argparse
import os
import re
import sys
from math import pi
from pathlib import Path

import gdstk

from kit import L, WIRES as NEW, draw, label, overlap, v2, v3
import kit

ROOT  = Path(__file__).resolve().parent.parent
TOP   = "lockstrap"
OUT   = ROOT / "build" / "gds" / f"{TOP}.gds"
STAGE = "results/sky130hd/ls_seq/base/6_final"
KIT   = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KITP  = "sky130_fd_sc_hd__"

ap = argparse.ArgumentParser(description="Draw the macro: ls_core and the routed ls_seq.")
ap.add_argument("--flow", default="build/flow", help="the flow's run folder (tools/flow.py)")
ap.add_argument("--core", default="build/gds/ls_core.gds", help="the core's GDS")
ARGS = ap.parse_args()

# ---- floorplan (um) ----------------------------------------------------------
# sequencer turned half a turn: its output side faces the core, and its
# margin with no metal lies under the core's bottom ring lines
YQ     = -29.5         # sequencer's lower edge
P3     = 0.9           # m3 track pitch: 0.4 via pads, 0.5 space
EDGE   = 1.0           # channel and macro edge clearance
# channel verticals, core side first: each outer one turns higher over the block
CHAN   = ["rst_n", "en", "rel", "lat", "smp", "az", "ev"]
OVER   = ["start", "valid", "clk", "rel", "en", "rst_n"]
OUTS   = {"clk": "CLK", "start": "START", "valid": "VALID", "rst_n": "RST_N"}
PHASES = ("en", "rel", "smp", "az", "ev", "lat")
MARGIN = 9.9           # block's edge to its first metal, upper side
SPACE  = {"m2": 0.14, "m3": 0.3, "m4": 0.3}


# ---- inputs ------------------------------------------------------------------
def top_of(path, name):
    if not path.is_file():
        sys.exit(f"lockstrap: no {path}")
    cells = {c.name: c for c in gdstk.read_gds(path).cells}
    if name not in cells:
        sys.exit(f"lockstrap: {path} has no cell {name}")
    return cells[name], list(cells.values())


def boxes(cell, lay):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L[lay]]


def straps(path):
    """[(net, x, y0, y1, w)] of the m4 stripes of a DEF's SPECIALNETS, um."""
    text = path.read_text()
    sec = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S)
    unit = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not sec or not unit:
        sys.exit(f"lockstrap: {path}: no SPECIALNETS or UNITS")
    out, net = [], None
    for line in sec.group(1).splitlines():
        head = re.match(r"\s*- (\S+) ", line)
        net = head.group(1) if head else net
        s = re.search(r"met4 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( (\d+|\*) (\d+|\*) \)", line)
        if s:
            um = [None if v == "*" else int(v) / int(unit.group(1)) for v in s.groups()]
            w, x0, y0 = um[:3]
            x1 = x0 if um[3] is None else um[3]
            y1 = y0 if um[4] is None else um[4]
            if x0 != x1:
                sys.exit(f"lockstrap: {path}: an m4 stripe that is not vertical: {line.strip()}")
            out.append((net, x0, min(y0, y1), max(y0, y1), w))
    return out


CORE, CORE_CELLS = top_of(ROOT / ARGS.core, "ls_core")
SEQ, SEQ_CELLS = top_of(ROOT / ARGS.flow / f"{STAGE}.gds", "ls_seq")
STRAPS = straps(ROOT / ARGS.flow / f"{STAGE}.def")
(_, _), (XE, _) = CORE.bounding_box()
(sx, sy), (SW, SH) = SEQ.bounding_box()
assert (sx, sy) == (0, 0), (sx, sy)
CPORT = {lab.text: lab.origin for lab in CORE.labels}

# ---- kit cells: the kit's own layouts for the platform's copies -------------------
pdk = os.environ.get("PDK_ROOT")
if not pdk:
    sys.exit("lockstrap: PDK_ROOT is not set")
KITC = {c.name: c for c in gdstk.read_gds(Path(pdk) / KIT).cells}
for ref in [r for r in SEQ.references if r.cell_name.startswith(KITP)]:
    if ref.cell_name not in KITC:
        sys.exit(f"lockstrap: {ref.cell_name} is not in the kit's GDS")
    new = gdstk.Reference(KITC[ref.cell_name], ref.origin, ref.rotation,
                          ref.magnification, ref.x_reflection)
    new.repetition = ref.repetition
    SEQ.remove(ref)
    SEQ.add(new)
USED = {r.cell_name for r in SEQ.references}
assert not any(KITC[n].references for n in USED if n.startswith(KITP))
SEQ_CELLS = [SEQ] + [c for c in SEQ_CELLS if c.name in USED and not c.name.startswith(KITP)] \
    + [KITC[n] for n in sorted(USED) if n.startswith(KITP)]

# ---- sequencer pins: shape and label, block's frame ---------------------------
SPIN = {}
for lab in SEQ.labels:
    for lay in ("m2", "m3"):
        if (lab.layer, lab.texttype) == kit.LABEL[lay]:
            hit = [p.bounding_box() for p in SEQ.polygons
                   if (p.layer, p.datatype) == kit.PIN[lay] and p.contain(lab.origin)]
            if len(hit) != 1:
                sys.exit(f"lockstrap: sequencer pin {lab.text}: {len(hit)} pin shapes")
            SPIN[lab.text] = (lay, hit[0])
assert set(SPIN) == set(CHAN + OVER), set(SPIN) ^ set(CHAN + OVER)

# ---- placement -------------------------------------------------------------------
X0 = XE + EDGE                                     # first channel vertical
V  = {n: X0 + i * P3 for i, n in enumerate(CHAN)}
XS = X0 + len(CHAN) * P3 + EDGE                    # sequencer's left edge
XR = XS + SW + EDGE                                # macro's right edge
YT = YQ + SH                                       # sequencer's upper edge
T  = {n: YT + 0.8 + i * P3 for i, n in enumerate(OVER)}


def turned(x, y):
    """Block's frame to the macro's: half a turn."""
    return XS + SW - x, YQ + SH - y


LIB  = gdstk.Library(unit=1e-6, precision=1e-9)
TOPC = kit.start(TOP)
for c in CORE_CELLS + SEQ_CELLS:
    if c.name not in {x.name for x in LIB.cells}:
        LIB.add(c)
TOPC.add(gdstk.Reference(CORE, (0, 0)))
TOPC.add(gdstk.Reference(SEQ, (XS + SW, YQ + SH), rotation=pi))
# block's substrate its own node: a dropped ground joint fails LVS
TOPC.add(gdstk.rectangle((XS, YQ), (XS + SW, YT), layer=81, datatype=53))

def core_port(name, edge=True):
    if name not in CPORT:
        sys.exit(f"lockstrap: the core has no label {name}")
    x, y = CPORT[name]
    if edge and abs(x - XE) > 0.5:
        sys.exit(f"lockstrap: the core's {name} is not at its right edge")
    return x, y


# ---- sequencer pins out of the block ---------------------------------------------------
def side_pin(net):
    """m3 pin of the side facing the core: m3 out, via2, m2 to the channel; its y."""
    lay, ((a, b), (c, d)) = SPIN[net]
    assert lay == "m3" and abs(c - SW) < 1e-3, net
    xi, y = turned(a, (b + d) / 2)                 # pin's inner end
    draw("m3", net, XS - 0.8, y - 0.15, xi, y + 0.15)
    v2(net, XS - 0.6, y)
    draw("m2", net, V[net], y - 0.15, XS - 0.6, y + 0.15)
    v2(net, V[net], y)
    return y


def top_pin(net):
    """m2 pin of the upper side: m2 up to the net's track, via2; its x."""
    lay, ((a, b), (c, d)) = SPIN[net]
    assert lay == "m2" and abs(b) < 1e-3, net
    x, yi = turned((a + c) / 2, d)                 # pin's inner end
    draw("m2", net, x - (c - a) / 2, yi, x + (c - a) / 2, T[net] + 0.15)
    v2(net, x, T[net])
    return x


# ---- phase lines: core stub, channel vertical, sequencer pin -------------------------
for n in PHASES:
    _, yc = core_port(f"{n}_i")
    draw("m2", n, XE - 0.2, yc - 0.15, V[n], yc + 0.15)
    v2(n, V[n], yc)
    if SPIN[n][0] == "m3":
        ys = side_pin(n)
        draw("m3", n, V[n] - 0.15, min(yc, ys), V[n] + 0.15, max(yc, ys))
    else:
        xp = top_pin(n)
        draw("m3", n, V[n] - 0.15, yc, V[n] + 0.15, T[n] + 0.15)
        draw("m3", n, V[n] - 0.15, T[n] - 0.15, xp, T[n] + 0.15)

# ---- CLK, START, VALID, RST_N: over the block to the right edge ----------------------
for n, port in OUTS.items():
    if SPIN[n][0] == "m3":
        ys = side_pin(n)
        draw("m3", n, V[n] - 0.15, ys, V[n] + 0.15, T[n] + 0.15)
        x0 = V[n] - 0.15
    else:
        x0 = top_pin(n) - 0.2
    draw("m3", n, x0, T[n] - 0.15, XR, T[n] + 0.15)
    label("m3", port, XR - 0.3, T[n])

# ---- code outputs: core stubs on to the right edge ------------------------------------
for port in ("SGN", "MAG2", "MAG1", "MAG0"):
    _, y = core_port(port)
    if y < max(T.values()) + 1.0:
        sys.exit(f"lockstrap: the core's {port} meets the tracks over the block")
    draw("m2", port, XE - 0.2, y - 0.15, XR, y + 0.15)
    label("m2", port, XR - 0.3, y)

# ---- pins at the left edge, supplies: the core's places -------------------------------
for port in ("PA", "PB", "VDD", "VSS"):
    label("m3", port, *core_port(port, edge=False))


# ---- VDD and VSS: the core's bottom ring lines on under the block ------------------
def ring_line(net):
    """(y0, y1, right end) of the core's lowest m4 line joined to the net's riser."""
    xr, _ = core_port(net, edge=False)
    vias = [(b + d) / 2 for (a, b), (c, d) in boxes(CORE, "via3") if abs((a + c) / 2 - xr) < 0.05]
    lines = [(b, d, c) for (a, b), (c, d) in boxes(CORE, "m4")
             if a < xr < c and d < 0 and any(b < vy < d for vy in vias)]
    if not lines:
        sys.exit(f"lockstrap: no m4 ring line of {net} under the core")
    return min(lines)


RING = {n: ring_line(n) for n in ("VSS", "VDD")}
for n, (b, d, c) in RING.items():
    if not YQ < b < d < YQ + MARGIN - 1.0:
        sys.exit(f"lockstrap: the core's {n} ring line misses the block's empty margin")
    draw("m4", n, c - 0.5, b, XR, d)

# block's m4 straps, turned: VSS straps down onto the VSS line, the VDD strap
# under it in m3 to the VDD line
if {n for n, *_ in STRAPS} != {"VDD", "VSS"}:
    sys.exit(f"lockstrap: the block's m4 straps are of {sorted({n for n, *_ in STRAPS})}")
yvss, yvss_top, _ = RING["VSS"]
yvdd = (RING["VDD"][0] + RING["VDD"][1]) / 2
for net, x, y0, y1, w in STRAPS:
    xm, ylo = turned(x, y1)                        # lower end, turned
    if net == "VSS":
        draw("m4", net, xm - w / 2, yvss, xm + w / 2, ylo + 0.5)
        continue
    yh = yvss_top + 1.5                            # hop, clear of the VSS line
    draw("m4", net, xm - w / 2, yh - 0.3, xm + w / 2, ylo + 0.5)
    draw("m3", net, xm - w / 2, yvdd - 0.3, xm + w / 2, yh + 0.3)
    for dx in (-0.5, 0.0, 0.5):
        v3(net, xm + dx, yh)
        v3(net, xm + dx, yvdd)


# ---- spacing of the new wiring ---------------------------------------------------------
bad = [f"{lay} {a[4]} {a[:4]} meets {b[4]} {b[:4]}"
       for lay, d in SPACE.items() for i, a in enumerate(NEW[lay])
       for b in NEW[lay][i + 1:] if a[4] != b[4] and overlap(a, b, d)]
if bad:
    sys.exit("lockstrap: wiring clash\n  " + "\n  ".join(bad[:20]))

LIB.add(TOPC)
OUT.parent.mkdir(parents=True, exist_ok=True)
LIB.write_gds(OUT)
