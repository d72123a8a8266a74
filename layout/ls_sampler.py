# ==============================================================================
# ls_sampler.py: layout of the pin sampler
# ==============================================================================
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "ls_sampler"
OUT = ROOT / "build" / "gds" / f"{TOP}.gds"

# ---- kit layers (GDS layer, datatype) ----------------------------------------
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
         licon=(66, 44), npc=(95, 20), nsdm=(93, 44), psdm=(94, 20),
         lvtn=(125, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
         via1=(68, 44), m2=(69, 20))
LABEL = {"m2": (69, 5)}
PIN = {"m2": (69, 16)}

# ---- pitches (um) ------------------------------------------------------------
COL     = 0.6          # least contact-to-gate column pitch
DEV_GAP = 1.4          # source column to next drain column
TRK_Y   = -1.3         # first m2 track under the row
TRK_P   = 0.6          # m2 track pitch

cell = gdstk.Cell(TOP)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=L[layer][0], datatype=L[layer][1]))


def sq(layer, x, y, a):
    rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def label(text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LABEL["m2"][0], texttype=LABEL["m2"][1]))
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1),
                             layer=PIN["m2"][0], datatype=PIN["m2"][1]))


def via1(x, y):          # met1 -> met2, pads both sides
    sq("via1", x, y, 0.15)
    rect("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    rect("m2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def contact(x, y):       # licon, li, mcon, met1 pad
    sq("licon", x, y, 0.17)
    sq("li", x, y, 0.33)
    sq("mcon", x, y, 0.17)
    rect("m1", x - 0.15, y - 0.175, x + 0.15, y + 0.175)


# ---- netlist -----------------------------------------------------------------
def devices_of(path, name):
    """MOS devices of subcircuit `name`: ports and dicts of d g s b model w l."""
    lines, ports, devs, cur = [], [], [], False
    for raw in Path(path).read_text().splitlines():
        s = raw.split("*")[0].strip() if not raw.lstrip().startswith("*") else ""
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s:
            lines.append(s)
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt":
            cur = tok[1] == name
            ports = tok[2:] if cur else ports
        elif tok[0].lower().startswith(".ends"):
            cur = False
        elif cur and tok[0][0] in "xX":
            par = dict(t.split("=") for t in tok[1:] if "=" in t)
            d, g, s_, b, model = [t for t in tok[1:] if "=" not in t]
            devs.append(dict(name=tok[0], d=d, g=g, s=s_, b=b, model=model,
                             w=float(par["w"]), l=float(par["l"])))
    if not devs:
        raise ValueError(f"{path}: no MOS device in subcircuit {name}")
    return ports, devs


# ---- MOS devices -------------------------------------------------------------
def mos(x0, d, pins):
    """Device d: drain column x0, gate contact under the diffusion, source right."""
    w, l = d["w"], d["l"]
    p = "pfet" in d["model"]
    a = max(COL, l / 2 + 0.3)                  # poly clear of the contacts
    xg, xs = x0 + a, x0 + 2 * a
    rect("diff", x0 - 0.2, 0, xs + 0.2, w)
    rect("psdm" if p else "nsdm", x0 - 0.325, -0.125, xs + 0.325, w + 0.125)
    if "lvt" in d["model"]:
        rect("lvtn", x0 - 0.45, -0.25, xs + 0.45, w + 0.25)
    yp = -0.365
    rect("poly", xg - l / 2, yp, xg + l / 2, w + 0.13)
    rect("poly", xg - max(l, 0.27) / 2, yp - 0.165, xg + max(l, 0.27) / 2, yp + 0.165)
    rect("npc", xg - 0.185, yp - 0.185, xg + 0.185, yp + 0.185)
    contact(xg, yp)
    pins.append((xg, yp, d["g"]))
    for x, net in ((x0, d["d"]), (xs, d["s"])):
        n = max(1, int((w - 0.14 + 0.17) / 0.34))
        for i in range(n):
            sq("licon", x, w / 2 + (i - (n - 1) / 2) * 0.34, 0.17)
        rect("li", x - 0.165, w / 2 - (n - 1) * 0.17 - 0.165, x + 0.165, w / 2 + (n - 1) * 0.17 + 0.165)
        sq("mcon", x, w / 2, 0.17)
        rect("m1", x - 0.15, w / 2 - 0.175, x + 0.15, w / 2 + 0.175)
        pins.append((x, w / 2, net))
    return xs + 0.2


def tap(x, well, pins, net):
    rect("tap", x - 0.205, 0, x + 0.205, 0.41)
    rect("nsdm" if well else "psdm", x - 0.33, -0.125, x + 0.33, 0.535)
    contact(x, 0.205)
    pins.append((x, 0.205, net))


# ---- floor plan: n row, p row in its well, m2 tracks under both ---------------
def build(ports, devs):
    nd = [d for d in devs if "nfet" in d["model"]]
    pd = [d for d in devs if "pfet" in d["model"]]
    assert all(d["b"] == "VSS" for d in nd) and all(d["b"] == "VDD" for d in pd)
    pins, x = [], 0.0
    tap(x, False, pins, "VSS")
    x += 1.2
    for d in nd:
        x = mos(x + 0.2, d, pins) + DEV_GAP - 0.4
    tap(x + 0.2, False, pins, "VSS")           # taps at both ends: latch-up
    x += 2.8
    xw = x - 0.4
    tap(x + 0.2, True, pins, "VDD")
    x += 1.2
    for d in pd:
        x = mos(x + 0.2, d, pins) + DEV_GAP - 0.4
    tap(x + 0.2, True, pins, "VDD")
    rect("nwell", xw, -0.9, x + 0.8, max(d["w"] for d in pd) + 0.6)
    # one m2 track a net: ports in their order, inner nets after
    nets = ports + sorted({n for _, _, n in pins} - set(ports))
    ty = {n: TRK_Y - TRK_P * i for i, n in enumerate(nets)}
    for px, py, n in pins:
        rect("m1", px - 0.15, ty[n] - 0.16, px + 0.15, py)
        via1(px, ty[n])
    for n in nets:
        xs = [px for px, _, pn in pins if pn == n]
        assert xs, f"net {n} has no device"
        rect("m2", min(xs) - 0.2, ty[n] - 0.15, max(xs) + 0.2, ty[n] + 0.15)
        if n in ports:
            label(n, min(xs), ty[n])


if __name__ == "__main__":
    build(*devices_of(ROOT / "ip" / f"{TOP}.spice", TOP))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(OUT)
    sys.exit(0)
