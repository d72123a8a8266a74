# ==============================================================================
# kit.py: SKY130 layers and shapes of the drawn blocks
# ==============================================================================
from pathlib import Path

import gdstk

# ---- kit layers (GDS layer, datatype) ----------------------------------------
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
         licon=(66, 44), npc=(95, 20), nsdm=(93, 44), psdm=(94, 20),
         lvtn=(125, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
         via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
         via3=(70, 44), m4=(71, 20), capm=(89, 44))
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
PIN   = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}

# ---- MOS pitches (um) --------------------------------------------------------
COL     = 0.6          # least contact-to-gate column pitch
LICON_P = 0.34         # licon pitch down a column

cell = None


def start(top):
    """New top cell; every shape below goes into it."""
    global cell
    cell = gdstk.Cell(top)
    return cell


def save(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(path)


# ---- shapes ------------------------------------------------------------------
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


def via3(x, y):          # met3 -> met4, outside capm
    sq("via3", x, y, 0.2)
    rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact(x, y):       # licon, li, mcon, met1 pad
    sq("licon", x, y, 0.17)
    sq("li", x, y, 0.33)
    sq("mcon", x, y, 0.17)
    rect("m1", x - 0.15, y - 0.175, x + 0.15, y + 0.175)


def tap(x, y0, well, pins, net):
    rect("tap", x - 0.205, y0, x + 0.205, y0 + 0.41)
    rect("nsdm" if well else "psdm", x - 0.33, y0 - 0.125, x + 0.33, y0 + 0.535)
    contact(x, y0 + 0.205)
    pins.append((x, y0 + 0.205, net))


def mos(x0, y0, d, pins, up=False):
    """Device d: drain column x0, gate, source right; diff from y0, gate pad below or above."""
    w, l = d["w"], d["l"]
    p = "pfet" in d["model"]
    a = max(COL, l / 2 + 0.3)                  # poly clear of the contacts
    xg, xs = x0 + a, x0 + 2 * a
    rect("diff", x0 - 0.2, y0, xs + 0.2, y0 + w)
    rect("psdm" if p else "nsdm", x0 - 0.325, y0 - 0.125, xs + 0.325, y0 + w + 0.125)
    if "lvt" in d["model"]:
        rect("lvtn", x0 - 0.45, y0 - 0.25, xs + 0.45, y0 + w + 0.25)
    yp = y0 + w + 0.365 if up else y0 - 0.365
    rect("poly", xg - l / 2, min(yp, y0 - 0.13), xg + l / 2, max(yp, y0 + w + 0.13))
    rect("poly", xg - max(l, 0.27) / 2, yp - 0.165, xg + max(l, 0.27) / 2, yp + 0.165)
    rect("npc", xg - 0.185, yp - 0.185, xg + 0.185, yp + 0.185)
    contact(xg, yp)
    pins.append((xg, yp, d["g"]))
    yc = y0 + w / 2
    for x, net in ((x0, d["d"]), (xs, d["s"])):
        n = max(1, int((w - 0.14 + 0.17) / LICON_P))
        for i in range(n):
            sq("licon", x, yc + (i - (n - 1) / 2) * LICON_P, 0.17)
        rect("li", x - 0.165, yc - (n - 1) * 0.17 - 0.165, x + 0.165, yc + (n - 1) * 0.17 + 0.165)
        sq("mcon", x, yc, 0.17)
        rect("m1", x - 0.15, yc - 0.175, x + 0.15, yc + 0.175)
        pins.append((x, yc, net))
    return xs + 0.2


# ---- top-level wiring, each shape kept with its net -------------------------
WIRES = {"m2": [], "m3": [], "m4": []}       # (x0, y0, x1, y1, net)


def draw(lay, net, x0, y0, x1, y1):
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    rect(lay, x0, y0, x1, y1)
    WIRES[lay].append((x0, y0, x1, y1, net))


def v2(net, x, y):
    via2(x, y)
    WIRES["m2"].append((x - 0.2, y - 0.15, x + 0.2, y + 0.15, net))
    WIRES["m3"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))


def v3(net, x, y):
    via3(x, y)
    WIRES["m3"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))
    WIRES["m4"].append((x - 0.2, y - 0.2, x + 0.2, y + 0.2, net))


def overlap(a, b, d):
    """Boxes a and b closer than d."""
    return a[0] < b[2] + d and b[0] < a[2] + d and a[1] < b[3] + d and b[1] < a[3] + d


# ---- device row --------------------------------------------------------------
DEV_GAP = 1.4          # source column to next drain column


def row(x, y0, nd, pd, pins, up=lambda d: False):
    """VSS tap, n devices, VSS tap, then VDD tap, p devices, VDD tap.

    Taps at both ends of each group (latch-up). Returns the n-well's left
    edge and the x of the last VDD tap less 0.2.
    """
    tap(x, y0, False, pins, "VSS")
    x += 1.2
    for d in nd:
        x = mos(x + 0.2, y0, d, pins, up=up(d)) + DEV_GAP - 0.4
    tap(x + 0.2, y0, False, pins, "VSS")
    x += 2.8
    xw = x - 0.4
    tap(x + 0.2, y0, True, pins, "VDD")
    x += 1.2
    for d in pd:
        x = mos(x + 0.2, y0, d, pins, up=up(d)) + DEV_GAP - 0.4
    tap(x + 0.2, y0, True, pins, "VDD")
    return xw, x


# ---- netlists ----------------------------------------------------------------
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


def device(name, nets, model, par):
    """MOS dict: d g s b model w l."""
    d, g, s, b = nets
    return dict(name=name, d=d, g=g, s=s, b=b, model=model,
                w=float(par["w"]), l=float(par["l"]))


def devices_of(path, name):
    """Ports and MOS devices of subcircuit `name`, no hierarchy."""
    ports, insts = subckts(path).get(name, ([], []))
    devs = [device(*i) for i in insts]
    if not devs:
        raise ValueError(f"{path}: no MOS device in subcircuit {name}")
    return ports, devs
