# ==============================================================================
# ls_leaf.py: layout of a row leaf, sampler or latch
# ==============================================================================
import sys
from pathlib import Path

from kit import label, rect, row, via1
import kit

ROOT   = Path(__file__).resolve().parent.parent
LEAVES = ("ls_sampler", "ls_latch")

# ---- pitches (um) ------------------------------------------------------------
TRK_Y   = -1.3         # first m2 track under the row
TRK_P   = 0.6          # m2 track pitch


# ---- floor plan: n row, p row in its well, m2 tracks under both ---------------
def build(ports, devs):
    nd = [d for d in devs if "nfet" in d["model"]]
    pd = [d for d in devs if "pfet" in d["model"]]
    assert all(d["b"] == "VSS" for d in nd) and all(d["b"] == "VDD" for d in pd)
    pins = []
    xw, x = row(0.0, 0, nd, pd, pins)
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
            label("m2", n, min(xs), ty[n])


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in LEAVES:
        sys.exit(f"usage: ls_leaf.py {{{'|'.join(LEAVES)}}}")
    top = sys.argv[1]
    kit.start(top)
    build(*kit.devices_of(ROOT / "ip" / f"{top}.spice", top))
    kit.save(ROOT / "build" / "gds" / f"{top}.gds")
