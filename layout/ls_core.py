# ==============================================================================
# ls_core.py: layout of the core, drawn leaves placed by reference
# ==============================================================================
import sys
from pathlib import Path

import gdstk

from kit import L, WIRES as NEW, draw, label, overlap, subckts, v2, v3
import kit

ROOT = Path(__file__).resolve().parent.parent
TOP  = "ls_core"
OUT  = ROOT / "build" / "gds" / f"{TOP}.gds"
if len(sys.argv) != 1:
    sys.exit("usage: ls_core.py")

# ---- floorplan (um) ----------------------------------------------------------
# LSB path at the origin, MSB path above it; phase drivers right of the
# LSB path under the MSB path's end; latches right of the phase drivers
YM     = 50.3          # MSB origin: three output lines in the gap below it
XP, YP = 197.0, -17.5  # phase drivers
XS     = -37.7         # sampler column, left of the plate buses
YS     = {"xsal": 79.0, "xsah": 65.5, "xsbl": 52.0, "xsbh": 38.5}
XL     = 241.0         # latch column
YL     = {"xlmag1": 50.3, "xlsgn": 60.3, "xlmag2": 70.3, "xlmag0": 80.3}
XE     = 282.5         # right edge: sequencer side and outputs
P3     = 0.9           # m3 track pitch: 0.4 via pads, 0.5 space

# ---- m3 tracks: x of each net's vertical ---------------------------------------
def tracks(x0, nets):
    return {n: x0 + i * P3 for i, n in enumerate(nets) if n}


# phase channel, right of the LSB path; EV between AZ and AZB, a free track each side
V = tracks(180.2, ["cn", "cp", "smp", "smpb", "relb", "VSS", "VDD",
                   "enb", "en", "evb", None, "azb", "ev", "az", None])
# right of the phase drivers: to the MSB top channel and the latches
R = tracks(235.5, ["cp", "lat", "latb", "q_mag0", "qb_sgn", "qb_mag2"])
# left edge: sampler phases, rails, pins
C = tracks(-46.2, ["PA", "PB", "VSS", "VDD", "relb", "evb", "ev", "smpb", "smp"])
# plate buses, VSS between the A pair and the B pair
B = tracks(-5.6, ["pb_h", "pb_l", "VSS", "pa_h", "pa_l"])
XR     = {"VSS": 281.0, "VDD": 281.9}           # right side of the ring

# ---- m2 lines ------------------------------------------------------------------
YB     = {"smp": -11.9, "smpb": -13.1, "relb": -14.9}   # under the LSB path, spread: SMP and SMPB swing apart
YG     = {"q_mag0": 37.2, "qb_sgn": 37.8, "qb_mag2": 38.4}  # gap under the MSB path
XDROP  = {"qb_sgn": 110.0, "qb_mag2": 150.0}    # clear of the MSB path's m3
XM0    = 177.6         # MAG0 riser: LSB right margin, no m3 there
XD175  = 223.6         # D_U175 riser: MSB right margin
RING   = {"VSS": (-24.0, 87.0), "VDD": (-25.5, 88.5)}   # m4, bottom and top
RING_W = 1.0           # ring width: eight straps' return current, low drop
TAP_P  = 20.0          # substrate tap pitch along the VSS ring
SPACE  = {"m2": 0.14, "m3": 0.3, "m4": 0.3}

# ---- leaves --------------------------------------------------------------------
LIB   = gdstk.Library(unit=1e-6, precision=5e-9)
TOPC  = kit.start(TOP)
SCH   = subckts(ROOT / "ip" / f"{TOP}.spice")
INSTS = {i: (nets, model) for i, nets, model, _ in SCH[TOP][1]}
PLACE = {"xlsb": (0.0, 0.0), "xmsb": (0.0, YM), "xph": (XP, YP)}
PLACE.update({i: (XS, y) for i, y in YS.items()})
PLACE.update({i: (XL, y) for i, y in YL.items()})
assert set(PLACE) == set(INSTS), set(PLACE) ^ set(INSTS)

CELLS, PINS, NET, LEAF = {}, {}, {}, {"m2": [], "m3": [], "m4": []}
for inst, (x, y) in PLACE.items():
    nets, model = INSTS[inst]
    if model not in CELLS:
        src = gdstk.read_gds(ROOT / "build" / "gds" / f"{model}.gds").cells
        CELLS[model] = next(c for c in src if c.name == model)
        LIB.add(CELLS[model])
    cell = CELLS[model]
    TOPC.add(gdstk.Reference(cell, (x, y)))
    ports = subckts(ROOT / "ip" / f"{model}.spice")[model][0]
    NET.update({(inst, p): n for p, n in zip(ports, nets)})
    for p in cell.polygons:
        for lay in LEAF:
            if (p.layer, p.datatype) == L[lay]:
                (a, b), (c, d) = p.bounding_box()
                LEAF[lay].append((a + x, b + y, c + x, d + y))
    for lab in cell.labels:                        # a labelled port: its m2 track
        lx, ly = lab.origin
        under = [p.bounding_box() for p in cell.polygons
                 if (p.layer, p.datatype) == L["m2"] and p.contain((lx, ly))]
        (a, b), (c, d) = max(under, key=lambda bb: bb[1][0] - bb[0][0])
        PINS.setdefault((inst, lab.text), []).append((a + x, c + x, (b + d) / 2 + y))

OWN  = {}                                          # leaf tracks a net lands on


def pin(inst, name, k=0):
    x0, x1, y = PINS[inst, name][k]
    OWN.setdefault(NET[inst, name], []).append((x0, y - 0.15, x1, y + 0.15))
    return x0, x1, y


def stub(inst, name, x, k=0, via=True):
    """A leaf's track run on in m2 to x, via2 there; its y."""
    x0, x1, y = pin(inst, name, k)
    net = NET[inst, name]
    if x < x0:
        draw("m2", net, x - 0.2, y - 0.15, x0, y + 0.15)
    elif x > x1:
        draw("m2", net, x1, y - 0.15, x + 0.2, y + 0.15)
    if via:
        v2(net, x, y)
    return y


def riser(net, x, ys):                             # as wide as its via pads: no notches
    draw("m3", net, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)


def trunk(x, ends):
    """One m3 vertical at x joining leaf tracks; ends: (inst, pin[, k])."""
    nets = {NET[e[0], e[1]] for e in ends}
    assert len(nets) == 1, ends
    riser(nets.pop(), x, [stub(*e[:2], x, *e[2:]) for e in ends])


def hline(net, y, x0, x1):
    draw("m2", net, x0 - 0.2, y - 0.15, x1 + 0.2, y + 0.15)
    v2(net, x0, y)
    v2(net, x1, y)


# ---- phase lines: paths, phase drivers ---------------------------------------------
for n in ("az", "ev", "azb", "evb", "en", "enb"):
    p = n.upper()
    trunk(V[n], [("xlsb", p), ("xmsb", p), ("xph", p)])
trunk(V["cn"], [("xlsb", "CN"), ("xph", "CN")])
trunk(V["cp"], [("xlsb", "CP"), ("xph", "CP")])
trunk(R["cp"], [("xmsb", "CP"), ("xph", "CP")])

# ---- sampler phases: under the LSB path to the left edge --------------------------
SMPL = ("xsal", "xsah", "xsbl", "xsbh")
for n in ("smp", "smpb", "relb"):
    p = n.upper()
    hline(n, YB[n], C[n], V[n])
    riser(n, V[n], [YB[n], stub("xph", p, V[n])])
    riser(n, C[n], [YB[n]] + [stub(s, p, C[n]) for s in SMPL])
trunk(C["ev"], [("xlsb", "EV")] + [(s, "RET") for s in SMPL])
trunk(C["evb"], [("xlsb", "EVB")] + [(s, "RETB") for s in SMPL])

# ---- plate buses: each as long as its loads ---------------------------------------------
for n in ("pa_l", "pa_h", "pb_l", "pb_h"):
    ends = [("xlsb", n.upper())] + [(s, "BUS") for s in SMPL if NET[s, "BUS"] == n]
    if ("xmsb", n.upper()) in PINS:
        ends.append(("xmsb", n.upper()))
    trunk(B[n], ends)
for n, pair in (("PA", ("xsal", "xsah")), ("PB", ("xsbl", "xsbh"))):
    trunk(C[n], [(s, "PIN") for s in pair])
    label("m3", n, C[n], PINS[pair[0], "PIN"][0][2])

# ---- decisions: D_U175, main outputs to the latches ----------------------------------
trunk(XD175, [("xlsb", "D_U175"), ("xmsb", "D_U175")])
y = stub("xmsb", "MAG1", PINS["xlmag1", "D"][0][0], via=False)
assert abs(y - stub("xlmag1", "D", PINS["xlmag1", "D"][0][0], via=False)) < 1e-6
for n, src, latch in (("qb_sgn", ("xmsb", "SGN"), "xlsgn"), ("qb_mag2", ("xmsb", "MAG2"), "xlmag2"),
                      ("q_mag0", ("xlsb", "MAG0"), "xlmag0")):
    x = XDROP.get(n, XM0)
    riser(n, x, [stub(*src, x), YG[n]])
    hline(n, YG[n], x, R[n])
    riser(n, R[n], [YG[n], stub(latch, "D", R[n])])

# ---- latch strobes ----------------------------------------------------------------
LATCHES = tuple(YL)
trunk(R["lat"], [("xph", "LAT")] + [(s, "LAT") for s in LATCHES])
trunk(R["latb"], [("xph", "LATB")] + [(s, "LATB") for s in LATCHES])

# ---- ports at the right edge ------------------------------------------------------
for p in ("en_i", "rel_i", "smp_i", "az_i", "ev_i", "lat_i"):
    y = stub("xph", p, XE - 0.2, via=False)
    label("m2", p, XE - 0.3, y)
for s in LATCHES:
    y = stub(s, "Q", XE - 0.2, via=False)
    label("m2", NET[s, "Q"], XE - 0.3, y)

# ---- VDD and VSS: ring, straps to every leaf ------------------------------------------
for n in ("VSS", "VDD"):
    ybot, ytop = RING[n]
    xl, xr = C["VSS"] - 0.5, XR["VDD"] + 0.5
    for yr in (ybot, ytop):
        draw("m4", n, xl, yr - RING_W / 2, xr, yr + RING_W / 2)
    ends = [("xlsb", n)] + [(s, n) for s in SMPL]
    ends += [(s, "RAIL") for s in SMPL if NET[s, "RAIL"] == n]
    riser(n, C[n], [ybot, ytop] + [stub(*e, C[n]) for e in ends])
    riser(n, V[n], [ybot, stub("xlsb", n, V[n]), stub("xmsb", n, V[n])])
    riser(n, XR[n], [ybot, ytop, stub("xph", n, XR[n])] + [stub(s, n, XR[n]) for s in LATCHES])
    for x in (C[n], V[n], XR[n]):
        v3(n, x, ybot)
    for x in (C[n], XR[n]):
        v3(n, x, ytop)
    label("m3", n, XR[n], ybot + 2.0)
# top channels' VSS: to the top ring through the bus channel
k = [i for i, (_, _, yy) in enumerate(PINS["xlsb", "VSS"]) if yy > 0][0]
j = [i for i, (_, _, yy) in enumerate(PINS["xmsb", "VSS"]) if yy > YM][0]
riser("VSS", B["VSS"], [stub("xlsb", "VSS", B["VSS"], k), stub("xmsb", "VSS", B["VSS"], j),
                        RING["VSS"][1]])
v3("VSS", B["VSS"], RING["VSS"][1])


# ---- substrate taps under the bottom VSS ring --------------------------------------
def near(lay, box, d):
    x0, y0, x1, y1 = box
    return [s for s in LEAF[lay] + [t[:4] for t in NEW[lay]]
            if s[0] < x1 + d and s[2] > x0 - d and s[1] < y1 + d and s[3] > y0 - d]


y = RING["VSS"][0]
x = C["VSS"] + TAP_P / 2
while x < XR["VSS"] - 2:
    if not near("m3", (x - 0.2, y - 0.2, x + 0.2, y + 0.2), 0.35):
        kit.tap(x, y - 0.205, False, [], "VSS")
        kit.via1(x, y)
        v2("VSS", x, y)
        v3("VSS", x, y)
        draw("m3", "VSS", x - 0.3, y - 0.3, x + 0.3, y + 0.3)   # m3 least area
    x += TAP_P


# ---- spacing of the new wiring against the leaves and itself ---------------------
def check():
    bad = []
    for lay, d in SPACE.items():
        own = {n: [s for s in LEAF[lay] if any(overlap(s, t, 0) for t in ts)]
               for n, ts in OWN.items()} if lay == "m2" else {}
        for i, a in enumerate(NEW[lay]):
            for s in LEAF[lay]:
                if overlap(a, s, d) and s not in own.get(a[4], []):
                    bad.append(f"{lay} {a[4]} {a[:4]} meets the leaf shape {s}")
            for b in NEW[lay][i + 1:]:
                if a[4] != b[4] and overlap(a, b, d):
                    bad.append(f"{lay} {a[4]} {a[:4]} meets {b[4]} {b[:4]}")
    if bad:
        sys.exit("ls_core: wiring clash\n  " + "\n  ".join(bad[:20]))


check()
LIB.add(TOPC)
OUT.parent.mkdir(parents=True, exist_ok=True)
LIB.write_gds(OUT)
