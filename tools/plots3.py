#!/usr/bin/env python3
# ==============================================================================
# plots3: three-pin margin of every stage, 64 states
# ==============================================================================
# usage: python3 tools/plots3.py [RUN]   (default build/signoff/lockstrap3)

import importlib.util
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import weights  # noqa: E402

# the margin bench's own reader
_spec = importlib.util.spec_from_file_location("margin", ROOT / "benches" / "margin.py")
margin = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(margin)

DOC     = ROOT / "doc"
CORNER  = "ss_cold"
VDD     = 1.62
LIMIT   = 30.0                                     # mV
STATES  = [st[:3] for st in weights.pin_states(weights.TABLE3)]
LEVEL   = ("0", ".48", ".52", "1")


class PlotError(Exception):
    pass


def source(run):
    """'schematic', or the cells that the run simulated extracted."""
    nets = sorted((run / "netlists").glob("*.spice"))
    if not nets:
        raise PlotError(f"{run}/netlists: no netlist, so the source cannot be named")
    drawn = [p.name[:-len(".spice")] for p in nets if not p.name.endswith(".schematic.spice")]
    return "schematic" if not drawn else ", ".join(drawn) + " extracted"


def run_margins(path, vdd):
    """state -> stage -> margin (mV) of one margin3 run."""
    data = margin.read_data(path, ("time",) + margin.PHASES + (margin.COUNT3,)
                            + tuple(margin.STRAPS3.values()) + margin.FGS3)
    out = {}
    for k, dec in enumerate(margin.split(data, path, vdd, margin.count3(data, path)), start=1):
        where = f"{path}: decode {k}"
        st = margin.state3(dec, where, vdd, margin.phase_times(dec, where, vdd)[0])
        if st in out:
            raise PlotError(f"{where}: pins {st} a second time")
        levels = tuple(weights.LEVELS[i] for i in st)
        out[st] = margin.measure(dec, where, vdd, *levels, table=weights.TABLE3)[0]
    return out


def state_margins(run):
    """stage -> 64 margins (mV) in pin_states() order, from the four runs of pin A."""
    got = {}
    paths = sorted((run / "spec" / "margin3").glob(f"{CORNER}_ia_*/{margin.DATA}"))
    if len(paths) != len(weights.LEVELS):
        raise PlotError(f"{run}/spec/margin3: {len(paths)} runs at {CORNER}, not one for each"
                        f" level of pin A (run `signoff run signoff/lockstrap3.toml` first)")
    for path in paths:
        for st, m in run_margins(path, VDD).items():
            if st in got:
                raise PlotError(f"{path}: pins {st} also in another run")
            got[st] = m
    missing = [st for st in STATES if st not in got]
    if missing:
        raise PlotError(f"{run}: {len(missing)} of the 64 pin states not run, first {missing[0]}")
    return {s.name: [got[st][s.name] for st in STATES] for s in weights.TABLE3}


def margin_plot(run, src):
    mv = state_margins(run)
    x = np.arange(len(STATES))
    fig, axes = plt.subplots(6, 3, figsize=(10, 11), sharex=True)
    for ax, s in zip(axes.flat, weights.TABLE3):
        ax.bar(x, mv[s.name], 0.7)
        ax.axhline(LIMIT, color="r", lw=0.7, ls="--")
        low = min(mv[s.name])
        ax.set_title(f"{s.name}: least {low:.1f} mV", fontsize=8)
        ax.tick_params(labelsize=6)
        ax.set_ylim(0, None)
    axes.flat[-1].axis("off")
    ticks = x[::4]
    for ax in axes[-1][:2]:
        ax.set_xticks(ticks, [f"{LEVEL[STATES[i][0]]}/{LEVEL[STATES[i][1]]}" for i in ticks],
                      rotation=90, fontsize=5)
    axes[-2][2].set_xticks(ticks, [f"{LEVEL[STATES[i][0]]}/{LEVEL[STATES[i][1]]}" for i in ticks],
                           rotation=90, fontsize=5)
    axes[-2][2].tick_params(labelbottom=True)
    fig.suptitle(f"three-pin floating-gate margins at {CORNER}, no mismatch, {src}: 64 pin states"
                 " (pin C steps fastest)", fontsize=9)
    fig.supylabel("margin (mV)", fontsize=8)
    fig.supxlabel("pin A / pin B level (of VDD), pin C 0, .48, .52, 1 within each group", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "margins3.png", dpi=80)
    plt.close(fig)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "lockstrap3"
    try:
        margin_plot(run, source(run))
    except (PlotError, margin.MarginError) as e:
        print(f"plots3: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
