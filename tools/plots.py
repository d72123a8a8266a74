#!/usr/bin/env python3
# ==============================================================================
# plots: datasheet curves from margin runs
# ==============================================================================
# usage: python3 tools/plots.py RUN_DIR_TT RUN_DIR_SS_COLD

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import weights  # noqa: E402
import margin  # noqa: E402


def decode_plot(folder, out):
    vdd = 1.8
    runs = margin.decodes(Path(folder) / "fg.data", vdd)
    k = [i for i, (ia, ib, _, _) in enumerate(weights.pin_states()) if (ia, ib) == (3, 1)][0]
    d = {n: np.array(v) for n, v in runs[k].items()}
    t = (d["time"] - d["time"][0]) * 1e6
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True, gridspec_kw={"height_ratios": [1, 2.2]})
    for n, off in (("en", 3), ("az", 2), ("ev", 1), ("lat", 0)):
        a.plot(t, d[n] / vdd * 0.8 + off, lw=1)
        a.text(-0.05, off + 0.3, n.upper(), ha="right", fontsize=8)
    a.set_yticks([])
    a.set_title("one decode at tt, pin A at VDD, pin B at 0.48 VDD (v = +3): schematic", fontsize=9)
    for n in ("fg_u075", "fg_u125", "fg_u175", "fg_mag0"):
        b.plot(t, d[n], lw=1, label=n[3:].upper())
    b.set_ylabel("floating gate (V)")
    b.set_xlabel("time from wake (us)")
    b.legend(fontsize=8, loc="upper left")
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def margin_plot(folder, out):
    text = (Path(folder) / "post.log").read_text()
    got = {m[1].upper(): float(m[2]) for m in re.finditer(r"worst_(\w+?)_mv = (\S+)", text)}
    names = [s.name for s in weights.TABLE]
    if sorted(got) != sorted(names):
        sys.exit(f"plots: {folder}/post.log has margins of {sorted(got)}, not of every stage")
    ideal = [weights.ideal_margin_v(s) * 1e3 for s in weights.TABLE]
    x = np.arange(len(names))
    fig, ax = plt.subplots(figsize=(7, 3.2))
    ax.bar(x - 0.2, ideal, 0.4, label="ideal, weight table (model)")
    ax.bar(x + 0.2, [got[n] for n in names], 0.4, label="ss_cold, schematic, no mismatch")
    ax.axhline(30, color="k", lw=0.8, ls="--")
    ax.text(len(names) - 0.5, 33, "limit 30 mV (mean - 3 sigma)", ha="right", fontsize=8)
    ax.set_xticks(x, names, fontsize=8)
    ax.set_ylabel("worst margin (mV)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tools/plots.py RUN_DIR_TT RUN_DIR_SS_COLD")
    decode_plot(sys.argv[1], ROOT / "doc" / "decode_fg.png")
    margin_plot(sys.argv[2], ROOT / "doc" / "margins.png")
