# ==============================================================================
# ls_phase.py: layout of the phase-line drivers
# ==============================================================================
import sys
from pathlib import Path

from kit import device, label, rect, subckts, via1, via2
import kit

ROOT = Path(__file__).resolve().parent.parent
TOP  = "ls_phase"
OUT  = ROOT / "build" / "gds" / f"{TOP}.gds"
if len(sys.argv) != 1:
    sys.exit("usage: ls_phase.py")

# ---- pitches (um) ------------------------------------------------------------
TRK_P   = 0.6          # track pitch under a row
TRK_Y   = -1.3         # first track under the diffusion
ROW_P   = 8.4          # row pitch: a pair a row
TRUNK_P = 0.9          # met3 trunk pitch, left of the rows

# ---- netlist -----------------------------------------------------------------
LIB = subckts(ROOT / "ip" / f"{TOP}.spice")
PORTS, PAIRS = LIB[TOP]


def pair_devices(pair, nets, prefix):
    """MOS devices of one pair, nets mapped to the top; n side first."""
    ports, insts = LIB[pair]
    conn = dict(zip(ports, nets))
    devs = [device(prefix + inst, [conn.get(n, f"{prefix}{n}") for n in pos], model, par)
            for inst, pos, model, par in insts]
    nd = [d for d in devs if "nfet" in d["model"]]
    pd = [d for d in devs if "pfet" in d["model"]]
    assert all(d["b"] == "VSS" for d in nd) and all(d["b"] == "VDD" for d in pd)
    return nd, pd


# ---- one pair a row ----------------------------------------------------------
def row(nd, pd, y0):
    """One pair: VSS tap, n devices, VSS tap | VDD tap, p devices, VDD tap."""
    pins = []
    xw, x = kit.row(0.0, y0, nd, pd, pins)
    return pins, xw, x + 0.8


# ---- floor plan ----------------------------------------------------------------
def build():
    trunks = {"VSS": -1.0, "VDD": -1.0 - TRUNK_P}
    shared = {}                                    # inputs of more than one pair
    for _, nets, _, _ in PAIRS:
        shared[nets[0]] = shared.get(nets[0], 0) + 1
    for n in [n for n, k in shared.items() if k > 1]:
        trunks[n] = min(trunks.values()) - TRUNK_P
    labelled, span = set(), {}
    for r, (inst, nets, model, _) in enumerate(PAIRS):
        assert model.startswith("ls_phase_pair")
        y0 = r * ROW_P
        nd, pd = pair_devices(model, nets, f"{inst}.")
        pins, xw, xr = row(nd, pd, y0)
        rect("nwell", xw, y0 - 0.6, xr, y0 + 2.6)   # a well a row: rows differ in length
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
    missing = set(PORTS) - labelled
    assert not missing, f"ports not labelled: {missing}"


kit.start(TOP)
build()
kit.save(OUT)
