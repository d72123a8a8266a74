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
INJECT  = BENCHES / "injection.sp"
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


def assemble(deck, header, netlist, cells, vdd, folder, params=None, extra=()):
    """Header, the simulated netlist, the deck less its copies of those cells.

    params: more .param values, after the supply's (the last .param wins).
    extra: element lines written after the deck's own.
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
    return "\n".join([title, f".include {header}", f".include {netlist}", text]
                     + list(extra) + [f".param vdd={vdd}"] + more + [".end", ""])


def run(name, deck, folder, header, netlist, cells, vdd, params=None, extra=()):
    """One ngspice run in its own folder; its log, or an error."""
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / "run.sp"
    sp.write_text(assemble(deck, header, netlist, cells, vdd, folder, params, extra))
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
# The core's wiring in the block run
# ------------------------------------------------------------------------------
#   the block run instantiates the paths' schematics; each FG gets its wiring from
#   the core's extraction at the run's node of the same net, and the phase lines
#   and path outputs their wiring in the core, less that, as a lump to VSS
CORE_IP = ROOT / "ip" / "ls_core.spice"
# deck instance -> (its instance in ls_core, ports whose nets get a lump)
LUMPED  = {"xph": ("xph", ("en", "enb", "relb", "smp", "smpb", "az", "azb", "ev", "evb",
                           "lat", "latb", "cp", "cn")),
           "xl":  ("xlsb", ("d_u175", "mag0")),
           "xm":  ("xmsb", ("sgn", "mag2", "mag1"))}


def top_instances(lines):
    """Instance -> (nodes, subckt) of a deck's top-level X lines."""
    cards = []
    for ln in lines:
        t = ln.strip()
        if t.startswith("+") and cards:
            cards[-1] += " " + t[1:]
        elif t and not t.startswith("*"):
            cards.append(t)
    out, depth = {}, 0
    for card in cards:
        f = card.split()
        key = f[0].lower()
        if key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth -= 1
        elif depth == 0 and key.startswith("x"):
            nodes = [x.lower() for x in f[1:] if "=" not in x]
            out[key] = (nodes[:-1], nodes[-1])
    return out


def inner_nets(sub):
    """Nets of a subckt that are none of its ports."""
    nets = {n for c in sub.caps for n in c[1:3]} | {n for u in sub.units for n in u[1:3]}
    nets |= {n for m in sub.mos for n in m[1:5]} | {n for i in sub.insts for n in i[1]}
    return nets - set(sub.ports)


def inner_node(rest, cell, subs):
    """A flattened net below an instance (xea_xc_vp) as the run's node under it (xea.xc.vp)."""
    sub = subs.get(cell)
    if sub is None:
        raise BenchError(f"{cell} missing from the netlist")
    if rest in inner_nets(sub):
        return rest
    for name, _, child in sub.insts:
        if rest.startswith(name + "_"):
            return f"{name}.{inner_node(rest[len(name) + 1:], child, subs)}"
    raise BenchError(f"no net {rest} in {cell}")


class RunNodes:
    """Nets of the flat core as nodes of the block run, through each path's ports."""

    def __init__(self, deck, subs):
        core = mm.parse_netlist(CORE_IP.read_text()).get(mm.CORE_CELL)
        if core is None:
            raise BenchError(f"{CORE_IP}: no {mm.CORE_CELL}")
        self.core = {name: nodes for name, nodes, _ in core.insts}
        self.deck = top_instances(inline(deck))
        self.subs = subs
        self.ports = {}
        for di, (ci, _) in LUMPED.items():
            if di not in self.deck or ci not in self.core:
                raise BenchError(f"{deck.name}: {di} or ls_core's {ci} missing")
            nodes, cell = self.deck[di]
            sub = subs.get(cell)
            if sub is None or len(sub.ports) != len(nodes) or len(self.core[ci]) != len(nodes):
                raise BenchError(f"{di} ({cell}): ports of the deck, the core and the netlist differ")
            self.ports[di] = (cell, dict(zip(sub.ports, nodes)), dict(zip(sub.ports, self.core[ci])))

    def node(self, net, di):
        """The run's node of a core net, seen from deck instance di."""
        if net == "vss":
            return "0"
        cell, deck_of, core_of = self.ports[di]
        ci = LUMPED[di][0]
        if net.startswith(ci + "_"):
            return f"{di}.{inner_node(net[len(ci) + 1:], cell, self.subs)}"
        hits = {deck_of[p] for p, n in core_of.items() if n == net}
        if len(hits) != 1:
            raise BenchError(f"core net {net}: on {len(hits)} run nodes of {di}, not one")
        return hits.pop()


def block_wiring(caps, subs, deck):
    """Capacitor lines of the core's wiring for the block run."""
    core = mm.flat_core(subs)
    if core is None:
        raise BenchError(f"no flat {mm.CORE_CELL} in the netlist")
    nodes = RunNodes(deck, subs)
    out = ["* ---- wiring of the core's extraction, written by benches/model.py ---------------"]
    attached = {}                                  # (run node, core net) -> farads
    for name, c in caps.items():
        di = mm.PATHS[c.path()][1]
        fg = mm.fg_probe(name)
        for k, (net, f) in enumerate(sorted(c.wire.items())):
            node = nodes.node(net, di)
            out.append(f"cwf_{name.lower()}_{k} {fg} {node} {f:.6g}")
            attached[(node, net)] = attached.get((node, net), 0.0) + f
    for di, (ci, ports) in LUMPED.items():
        for port in ports:
            net = nodes.ports[di][2][port]
            node = nodes.node(net, di)
            total = sum(f for _, a, b, f in core.caps if net in (a, b) and a != b)
            lump = total - attached.get((node, net), 0.0)
            if not lump > 0:
                raise BenchError(f"{net}: no wiring in the core beyond its FGs' ({lump:.3g} F)")
            out.append(f"cwl_{net} {node} 0 {lump:.6g}")
    return out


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
    off = [n for n, c in caps.items() if c.cell != mm.CORE_CELL]
    if off:
        raise BenchError(f"{', '.join(off)}: FG not read from a flat {mm.CORE_CELL};"
                         " the netlist holds no extracted core")
    # the block run's FGs: the paths' schematics, units as in the core, no wiring
    for s in weights.TABLE:
        b = mm.fg_caps(s.name, subs, core=False)
        if b.units != caps[s.name].units or b.wire:
            raise BenchError(f"{s.name}: {b.cell} holds units {b.units} and wiring {b.wire},"
                             f" the core units {caps[s.name].units}")

    # ---- block runs at this corner -------------------------------------------
    ntxt = run("model_noise", NOISE, folder / "noise", header, netlist, cells, vdd)
    if re.search(r"Using KLU", ntxt):
        raise BenchError("model_noise ran on KLU, which breaks .noise")
    cu = mm.parse_unit(ntxt)
    noises = mm.parse_noise(ntxt, {s: mm.noise_paths(c, subs) for s, c in caps.items()},
                            probe=mm.core_probe)
    stxt = run("model_steps", STEPS, folder / "steps", header, netlist, cells, vdd,
               extra=block_wiring(caps, subs, STEPS))
    steps, lines = mm.parse_steps(stxt), mm.parse_lines(stxt)
    measured = {s: mm.block(s, caps[s], cu, vdd, steps[s], lines) for s in caps}
    # injection from the core itself: its drawn phase drivers and lines set the AZ edges
    itxt = run("injection", INJECT, folder / "injection", header, netlist, cells, vdd)
    inj = mm.parse_injection(itxt)
    blocks = {s: mm.with_injection(measured[s], inj[s]) for s in caps}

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
    missing = [c for c in (mm.CORE_CELL,) if c not in dropped]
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
            f"{s.name:5s} {c.cell} ({kind(c)}): units {sum(c.units.values())},"
            f" wiring {c.wire_total() * 1e15:.2f} fF,"
            f" devices {b.cdev['rise'] * 1e15:.2f}/{b.cdev['fall'] * 1e15:.2f} fF (FG rise/fall)")
        out += [f"trip_{k}_v = {b.trip:.4f}",
                f"inj_{k}_mv = {b.inj * 1e3:.3f}",
                f"inj_steps_{k}_mv = {measured[s.name].inj * 1e3:.3f}",
                f"pull_rise_{k}_mv = {b.pull['rise'] * 1e3:.3f}",
                f"pull_fall_{k}_mv = {b.pull['fall'] * 1e3:.3f}",
                f"noise_{k}_uv = {math.sqrt(n.inv_v2) * 1e6:.1f}"]
    out.append("inj_*_mv: benches/injection.sp on the same core, which the model takes;"
               " inj_steps_*_mv: model_steps on the paths' schematics, not taken")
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
        "block runs: model_noise and injection on the same core; model_steps on " + "; ".join(
            f"{cell} {'extracted' if ext else 'schematic'} for {' '.join(st)}"
            for cell, ext, st in step_paths(subs))
        + f", with the wiring of {mm.CORE_CELL} on every FG, phase line and path output",
        f"netlist of the decoder: the same file under benches/margin.sp,"
        f" its own copies of {', '.join(sorted(dropped))} dropped",
    ]
    return out


def kind(caps):
    return "extracted" if caps.extracted() else "schematic"


def step_paths(subs):
    """(path, extracted, stages) of the paths model_steps instantiates, as the netlist holds them."""
    out = []
    for path, (stages, _, _) in mm.PATHS.items():
        sub = subs.get(path)
        if sub is None:
            raise BenchError(f"{path} missing from the netlist: model_steps instantiates it")
        out.append((path, "extracted" in sub.origin.lower(), list(stages)))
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
