# ==============================================================================
# ls_phase.py: layout of the phase-line drivers
# ==============================================================================
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP  = "ls_phase"
OUT  = ROOT / "build" / "gds" / f"{TOP}.gds"
if len(sys.argv) != 1:
    sys.exit("usage: ls_phase.py")

# ---- kit layers (GDS layer, datatype) ----------------------------------------
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
         licon=(66, 44), npc=(95, 20), nsdm=(93, 44), psdm=(94, 20),
         li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20),
         via2=(69, 44), m3=(70, 20))
LABEL = {"m2": (69, 5), "m3": (70, 5)}
PIN   = {"m2": (69, 16), "m3": (70, 16)}

# ---- pitches (um) ------------------------------------------------------------
COL     = 0.6          # MOS pin column pitch
DEV_GAP = 1.4          # pin column gap between devices
TRK_P   = 0.6          # track pitch under a row
TRK_Y   = -1.3         # first track under the diffusion
ROW_P   = 8.4          # row pitch: a pair a row
TRUNK_P = 0.9          # met3 trunk pitch, left of the rows
NW_X    = 1.4          # VSS tap to VDD tap, beyond the taps' own pitch

cell = gdstk.Cell(TOP)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=L[layer][0], datatype=L[layer][1]))


def sq(layer, x, y, a):
    rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1),
                             layer=PIN[layer][0], datatype=PIN[layer][1]))


def via1(x, y):          # met1 -> met2, pads both sides
    sq("via1", x, y, 0.15)
    rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    rect("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(x, y):          # met2 -> met3
    sq("via2", x, y, 0.2)
    rect("m2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ---- netlist -----------------------------------------------------------------
def subckts(path):
    """name -> (ports, [(inst, nets, model, params)]) of one SPICE file."""
    out, cur, lines = {}, None, []
    for raw in Path(path).read_text().splitlines():
        s = raw.split("*")[0].strip() if not raw.lstrip().startswith("*") else ""
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s:
            lines.append(s)
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = out[tok[1]] = (tok[2:], [])
        elif tok[0].lower().startswith(".ends"):
            cur = None
        elif cur is not None and tok[0][0] in "xX":
            par = dict(t.split("=") for t in tok[1:] if "=" in t)
            pos = [t for t in tok[1:] if "=" not in t]
            cur[1].append((tok[0], pos[:-1], pos[-1], par))
    return out


LIB = subckts(ROOT / "ip" / f"{TOP}.spice")
PORTS, PAIRS = LIB[TOP]
PAIR_PORTS, PAIR_DEVS = LIB["ls_phase_pair"]


def pair_devices(nets, prefix):
    """MOS devices of one ls_phase_pair, nets mapped to the top; n side first."""
    conn = dict(zip(PAIR_PORTS, nets))
    devs = []
    for inst, pos, model, par in PAIR_DEVS:
        d, g, s, b = [conn.get(n, f"{prefix}{n}") for n in pos]
        devs.append(dict(name=prefix + inst, d=d, g=g, s=s, b=b, model=model,
                         w=float(par["w"]), l=float(par["l"])))
    nd = [d for d in devs if "nfet" in d["model"]]
    pd = [d for d in devs if "pfet" in d["model"]]
    assert all(d["b"] == "VSS" for d in nd) and all(d["b"] == "VDD" for d in pd)
    return nd, pd


# ---- MOS devices -------------------------------------------------------------
def contact(x, y):       # licon, li, mcon, met1 pad
    sq("licon", x, y, 0.17)
    sq("li", x, y, 0.33)
    sq("mcon", x, y, 0.17)
    rect("m1", x - 0.15, y - 0.175, x + 0.15, y + 0.175)


def mos(x0, y0, d, pins):
    """Device d with drain column x0, gate x0+COL, source x0+2 COL; diff from y0."""
    w, l = d["w"], d["l"]
    p = "pfet" in d["model"]
    xg, xs = x0 + COL, x0 + 2 * COL
    rect("diff", x0 - 0.2, y0, xs + 0.2, y0 + w)
    rect("psdm" if p else "nsdm", x0 - 0.325, y0 - 0.125, xs + 0.325, y0 + w + 0.125)
    yp = y0 - 0.365
    rect("poly", xg - l / 2, yp, xg + l / 2, y0 + w + 0.13)
    rect("poly", xg - max(l, 0.27) / 2, yp - 0.165, xg + max(l, 0.27) / 2, yp + 0.165)
    rect("npc", xg - 0.185, yp - 0.185, xg + 0.185, yp + 0.185)
    contact(xg, yp)
    pins.append((xg, yp, d["g"]))
    for x, net in ((x0, d["d"]), (xs, d["s"])):
        n = max(1, int((w - 0.14 + 0.17) / 0.34))
        for i in range(n):
            sq("licon", x, y0 + w / 2 + (i - (n - 1) / 2) * 0.34, 0.17)
        rect("li", x - 0.165, y0 + w / 2 - (n - 1) * 0.17 - 0.165,
             x + 0.165, y0 + w / 2 + (n - 1) * 0.17 + 0.165)
        sq("mcon", x, y0 + w / 2, 0.17)
        rect("m1", x - 0.15, y0 + w / 2 - 0.175, x + 0.15, y0 + w / 2 + 0.175)
        pins.append((x, y0 + w / 2, net))
    return xs + 0.2


def tap(x, y0, well, pins, net):
    rect("tap", x - 0.205, y0, x + 0.205, y0 + 0.41)
    rect("nsdm" if well else "psdm", x - 0.33, y0 - 0.125, x + 0.33, y0 + 0.535)
    contact(x, y0 + 0.205)
    pins.append((x, y0 + 0.205, net))


def row(nd, pd, y0):
    """One pair: VSS tap, n devices, VSS tap | VDD tap, p devices, VDD tap."""
    pins, x = [], 0.0
    tap(x, y0, False, pins, "VSS")
    x += 1.2
    for d in nd:
        x = mos(x + 0.2, y0, d, pins) + DEV_GAP - 0.4
    tap(x + 0.2, y0, False, pins, "VSS")
    x += NW_X + 1.4
    xw = x - 0.4
    tap(x + 0.2, y0, True, pins, "VDD")
    x += 1.2
    for d in pd:
        x = mos(x + 0.2, y0, d, pins) + DEV_GAP - 0.4
    tap(x + 0.2, y0, True, pins, "VDD")
    return pins, xw, x + 0.8


# ---- floor plan ----------------------------------------------------------------
def build():
    trunks = {"VSS": -1.0, "VDD": -1.0 - TRUNK_P}
    shared = {}                                    # inputs of more than one pair
    for _, nets, _, _ in PAIRS:
        shared[nets[0]] = shared.get(nets[0], 0) + 1
    for n in [n for n, k in shared.items() if k > 1]:
        trunks[n] = min(trunks.values()) - TRUNK_P
    labelled, xw, xe, span = set(), None, 0.0, {}
    for r, (inst, nets, model, _) in enumerate(PAIRS):
        assert model == "ls_phase_pair"
        y0 = r * ROW_P
        nd, pd = pair_devices(nets, f"{inst}.")
        pins, xw, xr = row(nd, pd, y0)
        xe = max(xe, xr)
        order = list(dict.fromkeys(["VSS", "VDD"] + [n for _, _, n in pins]))
        ty = {n: y0 + TRK_Y - i * TRK_P for i, n in enumerate(order)}
        for px, py, n in pins:                     # pins down to their tracks
            rect("m1", px - 0.15, ty[n] - 0.16, px + 0.15, py)
            via1(px, ty[n])
        for n, y in ty.items():
            xs_n = [px for px, _, pn in pins if pn == n]
            x0 = trunks[n] if n in trunks else min(xs_n)
            rect("m2", x0 - 0.2, y - 0.15, max(xs_n) + 0.2, y + 0.15)
            if n in trunks:
                via2(trunks[n], y)
                span.setdefault(n, []).append(y)
            if n in PORTS and n not in labelled:
                label("m2", n, max(xs_n) + 0.05, y)
                labelled.add(n)
    for n, x in trunks.items():                    # rails and shared inputs
        rect("m3", x - 0.2, min(span[n]) - 0.2, x + 0.2, max(span[n]) + 0.2)
    rect("nwell", xw, -0.6, xe, (len(PAIRS) - 1) * ROW_P + 2.6)
    missing = set(PORTS) - labelled
    assert not missing, f"ports not labelled: {missing}"


build()
OUT.parent.mkdir(parents=True, exist_ok=True)
lib = gdstk.Library(unit=1e-6, precision=5e-9)
lib.add(cell)
lib.write_gds(OUT)
