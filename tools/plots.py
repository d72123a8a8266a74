#!/usr/bin/env python3
# ==============================================================================
# plots: datasheet curves from one sign-off run
# ==============================================================================
# usage: python3 tools/plots.py [RUN]   (default build/signoff/lockstrap)

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import importlib.util  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import weights  # noqa: E402

# the margin bench's own reader (benches/ also holds model.py)
_spec = importlib.util.spec_from_file_location("margin", ROOT / "benches" / "margin.py")
margin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margin)

DOC    = ROOT / "doc"
VDD_TT = 1.8
STATES = weights.pin_states()
LEVEL  = ("0", ".48", ".52", "1")


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing (run `signoff run signoff/lockstrap.toml` first)")
    return path


LEAVES = ("ls_lsb_path", "ls_msb_path", "ls_sampler", "ls_latch", "ls_phase")


def source(run):
    """The drawn core or leaves the run simulated extracted, from its netlists."""
    nets = sorted((run / "netlists").glob("*.spice"))
    if not nets:
        raise PlotError(f"{run}/netlists: no netlist, so the source cannot be named")
    if any(p.name == "ls_core.spice" for p in nets):
        return "core extracted"
    drawn = [c for c in LEAVES if any(p.name == f"{c}.spice" for p in nets)]
    if not drawn:
        return "schematic"
    if len(drawn) == len(LEAVES):
        return "every leaf extracted"
    return ", ".join(drawn) + " extracted"


# ---- one decode: phases and the LSB path's floating gates ----------------------
def decode_plot(run, src):
    runs = margin.decodes(need(run / "spec" / "margin" / "tt" / "fg.data"), VDD_TT)
    k = [i for i, (ia, ib, _, _) in enumerate(STATES) if (ia, ib) == (3, 1)][0]
    d = {n: np.array(v) for n, v in runs[k].items()}
    t = (d["time"] - d["time"][0]) * 1e6
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                               gridspec_kw={"height_ratios": [1, 2.2]})
    for n, off in (("en", 3), ("az", 2), ("ev", 1), ("lat", 0)):
        a.plot(t, d[n] / VDD_TT * 0.8 + off, lw=1)
        a.text(-0.05, off + 0.3, n.upper(), ha="right", fontsize=8)
    a.set_yticks([])
    a.set_title(f"one decode at tt, pin A at VDD, pin B at 0.48 VDD (v = +3): {src}", fontsize=9)
    for n in ("fg_u075", "fg_u125", "fg_u175", "fg_mag0"):
        b.plot(t, d[n], lw=1, label=n[3:].upper())
    b.set_ylabel("floating gate (V)")
    b.set_xlabel("time from wake (us)")
    b.legend(fontsize=8, loc="upper left")
    b.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "decode_fg.png", dpi=90)
    plt.close(fig)


# ---- margins: every stage over the sixteen pin states ---------------------------
def state_margins(path, vdd):
    """stage -> sixteen margins (mV), in pin_states() order."""
    out = {s.name: [] for s in weights.TABLE}
    for (ia, ib, xa, xb), data in zip(STATES, margin.decodes(path, vdd)):
        m, _, _ = margin.measure(data, f"{path}: pins {ia} {ib}", vdd, xa, xb)
        for name, v in m.items():
            out[name].append(v)
    return out


def model_margins(path):
    """stage -> sixteen model margins (mV) from the model bench's table."""
    rows = {}
    for ln in need(path).read_text().splitlines():
        f = ln.split(",")
        if f[0] == "stage" or not ln.strip():
            continue
        if len(f) < 4:
            raise PlotError(f"{path}: garbled line {ln!r}")
        rows.setdefault(f[0], {})[(int(f[1]), int(f[2]))] = float(f[3])
    out = {}
    for s in weights.TABLE:
        got = rows.get(s.name, {})
        if len(got) != len(STATES):
            raise PlotError(f"{path}: {len(got)} pin states of {s.name}, not {len(STATES)}")
        out[s.name] = [got[(ia, ib)] for ia, ib, _, _ in STATES]
    return out


def margin_plot(run, src):
    here = run / "spec" / "model" / "tt"
    tr = state_margins(need(here / "decoder" / "fg.data"), VDD_TT)
    md = model_margins(here / "model_margins.csv")
    x = np.arange(len(STATES))
    labels = [f"{LEVEL[ia]}/{LEVEL[ib]}" for ia, ib, _, _ in STATES]
    fig, axes = plt.subplots(3, 3, figsize=(9, 6.5), sharex=True)
    for ax, s in zip(axes.flat, weights.TABLE):
        ax.bar(x, tr[s.name], 0.7, label=f"transistors, {src}")
        ax.plot(x, md[s.name], "k.", ms=5, label="model, same netlist")
        ax.axhline(30, color="r", lw=0.7, ls="--")
        ax.set_title(s.name, fontsize=8)
        ax.tick_params(labelsize=6)
        ax.set_ylim(0, None)
    for ax in axes[-1]:
        ax.set_xticks(x, labels, rotation=90, fontsize=5)
    axes[0][0].legend(fontsize=6, loc="lower left")
    fig.supylabel("margin at tt (mV)", fontsize=8)
    fig.supxlabel("pin A / pin B level (of VDD)", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "margins.png", dpi=90)
    plt.close(fig)


# ---- supply current over one decode ---------------------------------------------
def supply_plot(run, src):
    path = need(run / "spec" / "current" / "tt" / "supply_ib0")
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 6:
        raise PlotError(f"{path}: not three columns of time and value")
    t, idd, lat, st = d[:, 0] * 1e6, d[:, 1] * 1e6, d[:, 3], d[:, 5]
    fig, ax = plt.subplots(figsize=(7, 3))
    ax.plot(t, idd, lw=0.8, label="VDD current")
    ax.plot(t, st / VDD_TT * max(idd) * 0.2, lw=0.8, label="START (scaled)")
    ax.plot(t, lat / VDD_TT * max(idd) * 0.3, lw=0.8, label="LAT (scaled)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("supply current (uA)")
    ax.set_title(f"one decode at tt, pin A at mid, pin B at ground: {src}, sequencer as kit cells",
                 fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "supply.png", dpi=90)
    plt.close(fig)


# ---- mismatch: worst margin of each sample ----------------------------------------
def sample_margins(run):
    """Worst margin (mV) of each mismatch sample at ss_cold."""
    logs = sorted((run / "spec" / "margin").glob("ss_cold_sample_*/post.log"))
    if len(logs) < 2:
        raise PlotError(f"{run}/spec/margin: fewer than two mismatch samples")
    w = []
    for p in logs:
        m = re.search(r"^worst_mv = (\S+)$", p.read_text(), re.M)
        if not m:
            raise PlotError(f"{p}: no worst_mv line")
        try:
            w.append(float(m.group(1)))
        except ValueError:
            raise PlotError(f"{p}: worst_mv is not a number: {m.group(1)!r}") from None
    return np.array(w)


def mismatch_plot(run, src):
    w = sample_margins(run)
    mu, sd = w.mean(), w.std(ddof=1)
    fig, ax = plt.subplots(figsize=(6, 3))
    ax.hist(w, bins=12)
    ax.axvline(mu - 3 * sd, color="r", ls="--", lw=0.8)
    ax.set_xlabel("worst margin of the sample (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"{len(w)} mismatch samples at ss_cold, {src}:\nmean {mu:.1f} mV,"
                 f" sigma {sd:.2f} mV, mean - 3 sigma {mu - 3 * sd:.1f} mV", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "mismatch.png", dpi=90)
    plt.close(fig)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "lockstrap"
    try:
        src = source(run)
        decode_plot(run, src)
        margin_plot(run, src)
        supply_plot(run, src)
        mismatch_plot(run, src)
    except (PlotError, margin.MarginError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
