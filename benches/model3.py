#!/usr/bin/env python3
# ==============================================================================
# model3.py: three-pin block runs, margin model, decoder comparison
# ==============================================================================

import importlib.util
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin as mm  # noqa: E402
from model import weights       # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
base = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(base)

TABLE    = weights.TABLE3
BENCHES  = ROOT / "benches"
STEPS    = BENCHES / "model3_steps.sp"
NOISE    = BENCHES / "model3_noise.sp"
DECODER  = BENCHES / "margin3.sp"
POST     = BENCHES / "margin.py"
# one stage of each circuit in both block decks
MEASURED = ("B025", "ABC075", "SGN", "MAG3", "MAG2", "MAG0")
RUNS_IA  = (0, 1, 2, 3)            # pin A's level index, sixteen states a run
CORE     = "ls_core3"
FG_CELLS = ("ls_fginv_core", "ls_fginv_pre", "ls_fginv_main")
BenchError = base.BenchError


# ------------------------------------------------------------------------------
# The whole decoder
# ------------------------------------------------------------------------------
WORST_AT = re.compile(r"^worst at stage (\S+), pins (\d) (\d) (\d)$", re.M)


def read_decoder(text, ia):
    """One run's worst margins by stage and its worst state, from margin.py's print.

    Every stage's worst_<stage>_mv must be there and finite, and the worst
    state's pin A must be the run's.
    """
    got = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    out = {}
    for s in TABLE:
        key = f"worst_{s.name.lower()}_mv"
        if key not in got:
            raise BenchError(f"margin.py printed no {key} (pin A at level {ia})")
        try:
            v = float(got[key])
        except ValueError:
            raise BenchError(f"margin.py: {key} not a number: {got[key]!r}") from None
        if not math.isfinite(v):
            raise BenchError(f"margin.py: {key} not finite: {got[key]}")
        out[s.name] = v
    where = WORST_AT.findall(text)
    if len(where) != 1:
        raise BenchError(f"margin.py printed its worst state {len(where)} times, not once")
    stage, a, b, c = where[0]
    if stage.upper() not in out or int(a) != ia:
        raise BenchError(f"margin.py: worst at stage {stage}, pins {a} {b} {c},"
                         f" not a stage of pin A at level {ia}")
    return out, (stage.upper(), (int(a), int(b), int(c)))


def decoder_worst(runs):
    """Over the runs: stage -> (worst mV, run), and the overall (mV, stage, state).

    runs: list of (per-stage worst, (stage, state)) as read_decoder gives them;
    of equal figures the first run wins.
    """
    if not runs:
        raise BenchError("no decoder runs")
    by_stage = {}
    for k, (per, _) in enumerate(runs):
        for name, v in per.items():
            if name not in by_stage or v < by_stage[name][0]:
                by_stage[name] = (v, k)
    best = None
    for name in (s.name for s in TABLE):
        v, k = by_stage[name]
        if best is None or v < best[0]:
            best = (v, name, k)
    v, name, k = best
    stage, state = runs[k][1]
    if stage != name:
        raise BenchError(f"run {k}: worst stage {stage} printed, {name} by its figures")
    return by_stage, (v, name, state)


def decoder_run(folder, header, netlist, cells, vdd, ia):
    """One sixteen-state run with pin A at level ia, read by margin.py."""
    dfold = folder / f"decoder_ia{ia}"
    base.run(f"margin3 ia={ia}", DECODER, dfold, header, netlist, cells, vdd, {"ia": ia})
    penv = dict(os.environ, SIGNOFF_DIR=str(dfold))
    p = subprocess.run([sys.executable, str(POST), "--pins", "3"], cwd=ROOT, env=penv,
                       capture_output=True, text=True)
    (dfold / "post.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"margin.py failed (pin A at level {ia}): {p.stderr.strip()}")
    return read_decoder(p.stdout, ia)


def decoder(folder, header, netlist, cells, vdd):
    """The four sixteen-state runs side by side, in the order of RUNS_IA.

    All four end before the first error, if any, is raised.
    """
    with ThreadPoolExecutor(len(RUNS_IA)) as pool:
        futures = [pool.submit(decoder_run, folder, header, netlist, cells, vdd, ia)
                   for ia in RUNS_IA]
    return [f.result() for f in futures]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        out = bench()
    except (BenchError, mm.ModelError, ValueError, OSError) as e:
        print(f"model3: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


def stage_blocks(caps, mblocks, mnoises, cu):
    """Every stage's block and noise: its own where measured, else its circuit's."""
    reps = mm.representatives(caps, list(mblocks), cu)
    blocks, noises = {}, {}
    for name, r in reps.items():
        if r == name:
            blocks[name], noises[name] = mblocks[name], mnoises[name]
        else:
            blocks[name] = mm.shared_block(mblocks[r], mm.net_total(caps[name], cu))
            noises[name] = mm.shared_noise(mnoises[r], mblocks[r], blocks[name])
    return reps, blocks, noises


def ideal_v(s, vdd):
    """The table's own margin at this supply: least |f| / Ctot * VDD."""
    return weights.worst_abs_f(s, TABLE) / weights.ctot(s) * vdd


def pins_text(state):
    return " ".join(str(i) for i in state)


def bench():
    folder = Path(base.env("SIGNOFF_DIR"))
    header, netlist = base.env("SIGNOFF_HEADER"), base.env("SIGNOFF_NETLIST")
    vdd, temp = float(base.env("SIGNOFF_VDD")), float(base.env("SIGNOFF_TEMP"))
    corner = base.env("SIGNOFF_CORNER")
    subs = mm.parse_netlist(Path(netlist).read_text())
    cells = set(subs)
    if CORE in cells:
        raise BenchError(f"the netlist holds {CORE}: the model reads the FGs of its leaves only")

    # ---- netlist: capacitance on every FG ------------------------------------
    caps = {s.name: mm.fg_caps(s.name, subs, TABLE) for s in TABLE}

    # ---- block runs at this corner -------------------------------------------
    ntxt = base.run("model3_noise", NOISE, folder / "noise", header, netlist, cells, vdd)
    if re.search(r"Using KLU", ntxt):
        raise BenchError("model3_noise ran on KLU, which breaks .noise")
    cu = mm.parse_unit(ntxt)
    mnoises = mm.parse_noise(ntxt, {s: mm.noise_paths(caps[s], subs) for s in MEASURED}, TABLE)
    stxt = base.run("model3_steps", STEPS, folder / "steps", header, netlist, cells, vdd)
    steps = mm.parse_steps(stxt, MEASURED, TABLE, mm.DECODES3)
    lines = mm.parse_lines(stxt, mm.DECODES3)
    mblocks = {s: mm.block(s, caps[s], cu, vdd, steps[s], lines) for s in MEASURED}
    reps, blocks, noises = stage_blocks(caps, mblocks, mnoises, cu)

    # ---- the model -----------------------------------------------------------
    ms = mm.margins(caps, blocks, noises, cu, vdd, temp, TABLE)
    nom = mm.worst(ms, lambda m: m.mean)
    low = mm.worst(ms, lambda m: m.low)
    (folder / "model_margins.csv").write_text(
        "stage,ia,ib,ic,mean_mv,sigma_mv\n" + "".join(
            f"{m.stage},{m.state[0]},{m.state[1]},{m.state[2]},"
            f"{m.mean * 1e3:.3f},{m.sigma * 1e3:.4f}\n" for m in ms))

    # ---- the whole decoder, no mismatch --------------------------------------
    dropped = cells & base.defined(DECODER)
    missing = sorted({c.cell for c in caps.values()} | set(FG_CELLS))
    missing = [c for c in missing if c not in dropped]
    if missing:
        raise BenchError(f"benches/margin3.sp defines no {', '.join(missing)} to take from the netlist")
    by_stage, (dec_mv, dec_stage, dec_state) = decoder_worst(
        decoder(folder, header, netlist, cells, vdd))

    # ---- report --------------------------------------------------------------
    out = [f"model3 at {corner}, {vdd} V, {temp:g} C; unit {cu * 1e15:.3f} fF (block run)"]
    for s in TABLE:
        c, b, n = caps[s.name], blocks[s.name], noises[s.name]
        k = s.name.lower()
        r = reps[s.name]
        if r == s.name:
            src = "its block run"
        elif abs(mm.net_total(c, cu) - mm.net_total(caps[r], cu)) < 1e-18:
            src = f"{r}'s block run, the same FG capacitance"
        else:
            src = (f"{r}'s block run moved onto its own FG,"
                   f" {mm.net_total(c, cu) * 1e15:.2f} fF of netlist against {r}'s"
                   f" {mm.net_total(caps[r], cu) * 1e15:.2f} fF")
        out.append(
            f"{s.name:6s} {c.cell} ({'extracted' if c.extracted() else 'schematic'}):"
            f" units {sum(c.units.values())}, wiring {c.wire_total() * 1e15:.2f} fF,"
            f" devices {b.cdev['rise'] * 1e15:.2f}/{b.cdev['fall'] * 1e15:.2f} fF"
            f" (FG rise/fall), from {src}")
        out += [f"trip_{k}_v = {b.trip:.4f}",
                f"inj_{k}_mv = {b.inj * 1e3:.3f}",
                f"pull_rise_{k}_mv = {b.pull['rise'] * 1e3:.3f}",
                f"pull_fall_{k}_mv = {b.pull['fall'] * 1e3:.3f}",
                f"noise_{k}_uv = {math.sqrt(n.inv_v2) * 1e6:.1f}"]
    out.append("noise_*_uv: the inverter's two devices at the FG in the AZ loop,"
               " 398 kHz to 10 GHz, an estimate from .noise (ngspice has no periodic noise);"
               " the model adds kT/C of the FG to it")
    out.append(f"ideal_*_mv: the weight table's least |f| / Ctot at {vdd} V, no parasitics;"
               " model_*_mv: the model's worst mean, model_*_low_mv its worst mean - 3 sigma;"
               " decoder_*_mv: the whole decoder's worst, no mismatch")
    for s in TABLE:
        k = s.name.lower()
        mine = [m for m in ms if m.stage == s.name]
        w = mm.worst(mine, lambda m: m.mean)
        wl = mm.worst(mine, lambda m: m.low)
        d_mv = by_stage[s.name][0]
        out += [f"ideal_{k}_mv = {ideal_v(s, vdd) * 1e3:.3f}",
                f"model_{k}_mv = {w.mean * 1e3:.3f}",
                f"model_{k}_low_mv = {wl.low * 1e3:.3f}",
                f"decoder_{k}_mv = {d_mv:.3f}",
                f"{s.name:6s} ideal {ideal_v(s, vdd) * 1e3:7.2f} mV, model {w.mean * 1e3:7.2f} mV"
                f" at pins {pins_text(w.state)}, mean - 3 sigma {wl.low * 1e3:7.2f} mV,"
                f" decoder {d_mv:7.2f} mV, model - decoder {w.mean * 1e3 - d_mv:+.2f} mV"]
    out += [
        f"model_worst_mv = {nom.mean * 1e3:.3f}",
        f"model_sigma_mv = {nom.sigma * 1e3:.3f}",
        f"model_low_mv = {low.low * 1e3:.3f}",
        f"decoder_worst_mv = {dec_mv:.3f}",
        f"error_mv = {abs(nom.mean * 1e3 - dec_mv):.3f}",
        f"model worst at stage {nom.stage}, pins {pins_text(nom.state)}:"
        f" {nom.mean * 1e3:.2f} mV, sigma {nom.sigma * 1e3:.3f} mV"
        f" (mismatch {nom.sigma_mm * 1e3:.3f}, noise {nom.sigma_n * 1e3:.3f})",
        f"model worst mean - 3 sigma at stage {low.stage}, pins {pins_text(low.state)}",
        f"decoder worst at stage {dec_stage}, pins {pins_text(dec_state)} (no mismatch,"
        f" {len(RUNS_IA)} runs of sixteen pin states)",
        f"block runs: {', '.join(MEASURED)}; "
        + "; ".join(f"{r} for {' '.join(n for n in reps if reps[n] == r and n != r)}"
                    for r in MEASURED if any(reps[n] == r and n != r for n in reps)),
        f"netlist of the model: {netlist}; " + "; ".join(
            f"{how}: {', '.join(c.cell for c in caps.values() if c.extracted() == ext)}"
            for ext, how in ((True, "extracted"), (False, "schematic"))
            if any(c.extracted() == ext for c in caps.values())),
        "netlist of the decoder: the same file under benches/margin3.sp,"
        f" its own copies of {', '.join(sorted(dropped))} dropped",
    ]
    return out


if __name__ == "__main__":
    sys.exit(main())
