#!/usr/bin/env python3
# ==============================================================================
# model.py: block runs, margin model, whole-decoder comparison
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin as mm  # noqa: E402
from model import weights       # noqa: E402

BENCHES = ROOT / "benches"
STEPS   = BENCHES / "model_steps.sp"
NOISE   = BENCHES / "model_noise.sp"
DECODER = BENCHES / "margin.sp"
POST    = BENCHES / "margin.py"
VVP     = ROOT / "build" / "ls_seq.vvp"
ERRORS  = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|"
                     r"failed|singular matrix|timestep too small", re.I | re.M)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def inline(path, seen=()):
    """A deck's lines with every .include read in, relative to its file."""
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    out = []
    for ln in path.read_text().splitlines():
        f = ln.split()
        if f and f[0].lower() == ".include":
            out += inline((path.parent / f[1].strip("\"'")).resolve(), seen + (path,))
        else:
            out.append(ln)
    return out


def drop_subckts(lines, names):
    """Lines less the .subckt blocks of the given names (the netlist's own)."""
    out, skip = [], False
    for ln in lines:
        f = ln.split()
        key = f[0].lower() if f else ""
        if key == ".subckt" and f[1].lower() in names:
            skip = True
            continue
        if skip:
            if key == ".ends":
                skip = False
            continue
        out.append(ln)
    return out


def defined(deck):
    """Subcircuit names a deck defines, its includes read in."""
    return {ln.split()[1].lower() for ln in inline(deck)
            if ln.split() and ln.split()[0].lower() == ".subckt"}


def assemble(deck, header, netlist, cells, vdd, folder, params=None):
    """Header, the simulated netlist, the deck less its copies of those cells.

    params: more .param values, after the supply's (the last .param wins).
    """
    lines = inline(deck)
    title, body = lines[0], lines[1:]
    body = drop_subckts(body, cells)
    body = [ln for ln in body if ln.strip().lower() != ".end"]
    text = "\n".join(body)
    if "$ROOT" in text:
        link = folder / "ls_seq.vvp"
        if not VVP.is_file():
            raise BenchError(f"{VVP}: missing (make seq)")
        if not link.exists():
            link.symlink_to(VVP)
        text = text.replace("$ROOT/build/ls_seq.vvp", "./ls_seq.vvp")
        if "$ROOT" in text:
            raise BenchError(f"{deck}: $ROOT other than the sequencer's vvp")
    more = [f".param {k}={v}" for k, v in (params or {}).items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", text,
                      f".param vdd={vdd}"] + more + [".end", ""])


def run(name, deck, folder, header, netlist, cells, vdd, params=None):
    """One ngspice run in its own folder; its log, or an error."""
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / "run.sp"
    sp.write_text(assemble(deck, header, netlist, cells, vdd, folder, params))
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", str(sp)], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = ERRORS.search(text)
    if rc != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit {rc}"
        raise BenchError(f"{name}: ngspice failed ({why}); log {folder / 'run.log'}")
    return text


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        out = bench()
    except (BenchError, mm.ModelError, ValueError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("\n".join(out))
    return 0


def bench():
    folder = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    corner = env("SIGNOFF_CORNER")
    ntext = Path(netlist).read_text()
    subs = mm.parse_netlist(ntext)
    cells = set(subs)

    # ---- netlist: capacitance on every FG ------------------------------------
    caps = {s.name: mm.fg_caps(s.name, subs) for s in weights.TABLE}

    # ---- block runs at this corner -------------------------------------------
    ntxt = run("model_noise", NOISE, folder / "noise", header, netlist, cells, vdd)
    if re.search(r"Using KLU", ntxt):
        raise BenchError("model_noise ran on KLU, which breaks .noise")
    cu = mm.parse_unit(ntxt)
    noises = mm.parse_noise(ntxt, {s: mm.noise_paths(c, subs) for s, c in caps.items()})
    stxt = run("model_steps", STEPS, folder / "steps", header, netlist, cells, vdd)
    steps, lines = mm.parse_steps(stxt), mm.parse_lines(stxt)
    blocks = {s: mm.block(s, caps[s], cu, vdd, steps[s], lines) for s in caps}

    # ---- the model -----------------------------------------------------------
    ms = mm.margins(caps, blocks, noises, cu, vdd, temp)
    nom = mm.worst(ms, lambda m: m.mean)
    low = mm.worst(ms, lambda m: m.low)
    (folder / "model_margins.csv").write_text(
        "stage,ia,ib,mean_mv,sigma_mv\n" + "".join(
            f"{m.stage},{m.state[0]},{m.state[1]},{m.mean * 1e3:.3f},{m.sigma * 1e3:.4f}\n"
            for m in ms))

    # ---- the whole decoder, no mismatch --------------------------------------
    dfold = folder / "decoder"
    run("margin", DECODER, dfold, header, netlist, cells, vdd)
    dropped = cells & defined(DECODER)
    missing = [c for c in mm.PATHS if c not in dropped]
    if missing:
        raise BenchError(f"benches/margin.sp defines no {', '.join(missing)} to take from the netlist")
    penv = dict(os.environ, SIGNOFF_DIR=str(dfold))
    p = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=penv,
                       capture_output=True, text=True)
    (dfold / "post.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"margin.py failed: {p.stderr.strip()}")
    dec = dict(re.findall(r"^(\w+) = (\S+)$", p.stdout, re.M))
    where = re.search(r"^worst at stage (\S+), pins (\d) (\d)$", p.stdout, re.M)
    if "worst_mv" not in dec or where is None:
        raise BenchError("margin.py printed no worst_mv and its stage")
    dec_mv = float(dec["worst_mv"])
    if not math.isfinite(dec_mv):
        raise BenchError(f"margin.py: worst_mv not finite: {dec['worst_mv']}")

    # ---- report --------------------------------------------------------------
    out = [f"model at {corner}, {vdd} V, {temp:g} C; unit {cu * 1e15:.3f} fF (block run)"]
    for s in weights.TABLE:
        c, b, n = caps[s.name], blocks[s.name], noises[s.name]
        k = s.name.lower()
        out.append(
            f"{s.name:5s} {c.cell} ({'extracted' if c.extracted() else 'schematic'}):"
            f" units {sum(c.units.values())}, wiring {c.wire_total() * 1e15:.2f} fF,"
            f" devices {b.cdev['rise'] * 1e15:.2f}/{b.cdev['fall'] * 1e15:.2f} fF (FG rise/fall)")
        out += [f"trip_{k}_v = {b.trip:.4f}",
                f"inj_{k}_mv = {b.inj * 1e3:.3f}",
                f"pull_rise_{k}_mv = {b.pull['rise'] * 1e3:.3f}",
                f"pull_fall_{k}_mv = {b.pull['fall'] * 1e3:.3f}",
                f"noise_{k}_uv = {math.sqrt(n.inv_v2) * 1e6:.1f}"]
    out.append("noise_*_uv: the inverter's two devices at the FG in the AZ loop,"
               " 398 kHz to 10 GHz, an estimate from .noise (ngspice has no periodic noise);"
               " the model adds kT/C of the FG to it")
    for s in weights.TABLE:
        k = s.name.lower()
        mine = [m for m in ms if m.stage == s.name]
        w = mm.worst(mine, lambda m: m.mean)
        wl = mm.worst(mine, lambda m: m.low)
        out += [f"model_{k}_mv = {w.mean * 1e3:.3f}",
                f"model_{k}_low_mv = {wl.low * 1e3:.3f}"]
        if f"worst_{k}_mv" in dec:
            out.append(f"{s.name:5s} worst: model {w.mean * 1e3:.2f} mV at pins {w.state[0]} {w.state[1]},"
                       f" decoder {float(dec[f'worst_{k}_mv']):.2f} mV")
    out += [
        f"model_worst_mv = {nom.mean * 1e3:.3f}",
        f"model_sigma_mv = {nom.sigma * 1e3:.3f}",
        f"model_low_mv = {low.low * 1e3:.3f}",
        f"decoder_worst_mv = {dec_mv:.3f}",
        f"error_mv = {abs(nom.mean * 1e3 - dec_mv):.3f}",
        f"model worst at stage {nom.stage}, pins {nom.state[0]} {nom.state[1]}:"
        f" {nom.mean * 1e3:.2f} mV, sigma {nom.sigma * 1e3:.3f} mV"
        f" (mismatch {nom.sigma_mm * 1e3:.3f}, noise {nom.sigma_n * 1e3:.3f})",
        f"model worst mean - 3 sigma at stage {low.stage}, pins {low.state[0]} {low.state[1]}",
        f"decoder worst at stage {where.group(1)}, pins {where.group(2)} {where.group(3)}"
        " (no mismatch)",
        f"netlist of the model: {netlist}; " + "; ".join(
            f"{cell} {'extracted' if ext else 'schematic'} for {' '.join(st)}"
            for cell, ext, st in groups(caps)),
        f"netlist of the decoder: the same file under benches/margin.sp,"
        f" its own copies of {', '.join(sorted(dropped))} dropped",
    ]
    return out


def groups(caps):
    """(cell, extracted, stages) of the cells the FGs were read from, in table order."""
    out = []
    for s in weights.TABLE:
        c = caps[s.name]
        for g in out:
            if g[0] == c.cell:
                g[2].append(s.name)
                break
        else:
            out.append((c.cell, c.extracted(), [s.name]))
    return out


if __name__ == "__main__":
    sys.exit(main())
