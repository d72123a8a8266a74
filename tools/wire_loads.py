#!/usr/bin/env python3
# ==============================================================================
# wire_loads.py: leaf-bench line loads from the core's extraction
# ==============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ---- inputs and output ---------------------------------------------------------
CORE_CELL = "ls_core"
CORE_IP   = ROOT / "ip" / "ls_core.spice"
EXTRACTED = ROOT / "build" / "extracted"
OUT       = ROOT / "build" / "wire_loads"

PHASES = ["en", "enb", "relb", "smp", "smpb", "az", "azb", "ev", "evb", "lat", "latb", "cp", "cn"]
BUSES  = ["pa_l", "pa_h", "pb_l", "pb_h"]
QS     = ["qb_sgn", "qb_mag2", "q_mag1", "q_mag0"]

# ---- the split table's nets and blocks (--table) ------------------------------
TABLE_NETS = PHASES + BUSES + ["d_u175"] + QS
GROUPS     = [("drivers",  "ls_phase"),
              ("samplers", "ls_sampler"),
              ("MSB path", "ls_msb_path"),
              ("LSB path", "ls_lsb_path"),
              ("latches",  "ls_latch")]
# fF, the cw_ estimates that ls_core carried before it was drawn
ESTIMATE   = {**{n: 35 for n in PHASES}, **{n: 30 for n in BUSES}, "d_u175": 8, **{n: 5 for n in QS}}


@dataclass
class Bench:
    name: str
    leaf: str            # the one cell the bench's configuration extracts
    loads: list          # (bench node, core nets); of several, the largest load


def loads(nodes, **other):
    return [(n, [n]) for n in nodes] + [(n, nets) for n, nets in other.items()]


BENCHES = [
    Bench("sampler_residual", "ls_sampler",  loads(PHASES + BUSES)),
    Bench("phase_skew",       "ls_phase",    loads(PHASES)),
    Bench("latch_hold",       "ls_latch",    loads(["en", "enb", "az", "azb", "ev", "evb", "lat", "latb"],
                                                   q=QS)),
    Bench("msb_margin",       "ls_msb_path", loads(PHASES + BUSES + ["d_u175", "qb_sgn", "qb_mag2", "q_mag1"])),
    Bench("lsb_margin",       "ls_lsb_path", loads(PHASES + BUSES + ["d_u175", "q_mag0"])),
]


class LoadError(Exception):
    pass


# ---- netlists ------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum])?f?$")


def farads(text, where):
    m = NUMBER.match(text.lower())
    if not m:
        raise LoadError(f"{where}: not a capacitance: {text!r}")
    return float(m[1]) * SUFFIX.get(m[2] or "", 1.0)


def cards(text):
    """Lines of a netlist with continuations joined, comments and blanks dropped."""
    out = []
    for raw in text.splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise LoadError(f"continuation with nothing before it: {raw!r}")
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


@dataclass
class Extracted:
    cell: str
    ports: list          # as written
    caps: list           # (a, b, farads), nets in lower case

    def wiring(self, nets):
        """Capacitance from the set of nets to every other net, each capacitor once."""
        s = {n.lower() for n in nets}
        return sum(c for a, b, c in self.caps if (a in s) != (b in s))

    def names(self):
        return {n for a, b, _ in self.caps for n in (a, b)} | {p.lower() for p in self.ports}


def extracted(text, cell, where):
    """The flat extracted subckt CELL: ports and parasitic capacitors; devices skipped."""
    head = re.compile(rf"^\*\s+{re.escape(cell)},\s+extracted by\s+\S+", re.I)
    lead = []
    for raw in text.splitlines():
        if raw.strip() and not raw.strip().startswith("*"):
            break
        lead.append(raw.strip())
    if not any(head.match(ln) for ln in lead):
        raise LoadError(f"{where}: no header '* {cell}, extracted by ...' before its netlist")
    sub, caps = None, []
    for ln in cards(text):
        f = ln.split()
        key = f[0].lower()
        if key == ".subckt":
            if sub is not None:
                raise LoadError(f"{where}: a second subckt {f[1]} in the flat extraction")
            if len(f) < 2 or f[1].lower() != cell.lower():
                raise LoadError(f"{where}: subckt {f[1] if len(f) > 1 else '?'}, not {cell}")
            sub = [p for p in f[2:] if "=" not in p]
        elif key == ".ends":
            if sub is None:
                raise LoadError(f"{where}: .ends outside the subckt")
            return Extracted(cell, sub, caps)
        elif sub is None:
            raise LoadError(f"{where}: line outside the subckt: {ln!r}")
        elif key[0] == "c":
            if len(f) != 4:
                raise LoadError(f"{where}: capacitor not 'name a b value': {ln!r}")
            c = farads(f[3], where)
            if c < 0:
                raise LoadError(f"{where}: negative capacitor: {ln!r}")
            caps.append((f[1].lower(), f[2].lower(), c))
        elif key[0] == "x":
            continue
        else:
            raise LoadError(f"{where}: unparsed line: {ln!r}")
    raise LoadError(f"{where}: subckt {cell} has no .ends")


# ---- the core's nets -------------------------------------------------------------
def subckt_ports(text):
    """Ports of every .subckt line in a netlist, by lower-case name."""
    out = {}
    for ln in cards(text):
        f = ln.split()
        if f[0].lower() == ".subckt":
            out[f[1].lower()] = [p for p in f[2:] if "=" not in p]
    return out


def core_taps(core_text, ports):
    """Each net of the core's schematic: the (instance, cell, port) on it."""
    taps, inside = {}, False
    for ln in cards(core_text):
        f = ln.split()
        key = f[0].lower()
        if key == ".subckt" and f[1].lower() == CORE_CELL:
            inside = True
        elif key == ".ends" and inside:
            return taps
        elif inside and key[0] == "x":
            nodes = [x for x in f[1:] if "=" not in x]
            cell = nodes[-1].lower()
            if cell not in ports:
                raise LoadError(f"{CORE_CELL}: instance {f[0]} of {cell}, whose ports are not given")
            if len(nodes) - 1 != len(ports[cell]):
                raise LoadError(f"{CORE_CELL}: {f[0]} has {len(nodes) - 1} nodes, {cell} {len(ports[cell])} ports")
            for node, port in zip(nodes[:-1], ports[cell]):
                taps.setdefault(node.lower(), []).append((f[0].lower(), cell, port))
    raise LoadError(f"no subckt {CORE_CELL} in the core's schematic")


def core_net(core, net, taps):
    """The extraction's name of a net of the core's schematic.

    signoff names each net of the flat extraction after the schematic net that LVS
    matched it to (pa_l; xmsb_fg_ea inside a child); a net it could not match keeps
    a label's text or its place (net_12_5), and is taken as not found.
    """
    if net not in taps:
        raise LoadError(f"net {net} is not a net of {CORE_CELL}'s schematic")
    found = [n for n in core.names() if n == net.lower()]
    if not found:
        raise LoadError(f"net {net} is not in the core's extraction")
    return found[0]


# ---- benches -----------------------------------------------------------------------
def leaf_taps(deck_text, leaf, ports, where):
    """Each node of a bench: the ports of the extracted leaf's instances on it."""
    taps = {}
    inside = False
    for ln in cards(deck_text):
        key = ln.split()[0].lower()
        if key == ".control":
            inside = True
        elif key == ".endc":
            inside = False
        elif not inside and key[0] == "x":
            nodes = [x for x in ln.split()[1:] if "=" not in x]
            if nodes[-1].lower() != leaf.lower():
                continue
            if len(nodes) - 1 != len(ports):
                raise LoadError(f"{where}: {ln.split()[0]} has {len(nodes) - 1} nodes, {leaf} {len(ports)} ports")
            for node, port in zip(nodes[:-1], ports):
                taps.setdefault((node.lower(), ln.split()[0].lower()), []).append(port)
    if not taps:
        raise LoadError(f"{where}: no instance of {leaf}")
    return taps


@dataclass
class Load:
    node: str
    net: str             # the core's net that sets it
    core: float          # F, its wiring in the core's extraction
    leaf: float          # F, of that, the bench's extracted leaves
    count: int           # leaf ports on the node

    @property
    def farads(self):
        return self.core - self.leaf


def bench_loads(bench, core, taps, leaf, deck_text):
    """One load a node: the core's wiring on its net less the bench's extracted leaf's."""
    lt = leaf_taps(deck_text, bench.leaf, leaf.ports, bench.name)
    out = []
    for node, nets in bench.loads:
        on = [ports for (n, _), ports in lt.items() if n == node]
        for p in (p for ports in on for p in ports):
            if leaf.wiring([p]) <= 0:
                raise LoadError(f"{bench.leaf}: port {p} carries no wiring in its extraction")
        own = sum(leaf.wiring(ports) for ports in on)
        best = None
        for net in nets:
            name = core_net(core, net, taps)
            ld = Load(node, name, core.wiring([name]), own, sum(len(p) for p in on))
            if ld.core <= 0:
                raise LoadError(f"net {name} carries no wiring in the core's extraction")
            if ld.farads < 0:
                raise LoadError(f"{bench.name}: {node} has {ld.leaf * 1e15:.2f} fF in the bench's"
                                f" {bench.leaf}, more than the core's {ld.core * 1e15:.2f} fF")
            if best is None or ld.farads > best.farads:
                best = ld
        out.append(best)
    return out


def include(bench, items, sources):
    pad = max(len(ld.node) for ld in items)
    out = ["* " + "=" * 78,
           f"* {bench.name}.inc: line loads from the core's extraction, generated",
           "* " + "=" * 78,
           f"* tools/wire_loads.py: {', '.join(sources)}",
           f"* a net's wiring in {CORE_CELL} less the bench's extracted {bench.leaf}'s, to VSS"]
    for ld in items:
        less = (f", less {ld.leaf * 1e15:.2f} fF on {ld.count} port{'s' * (ld.count > 1)} of {bench.leaf}"
                if ld.count else "")
        out.append(f"* {ld.net}: {ld.core * 1e15:.2f} fF in {CORE_CELL}{less}")
        out.append(f"cw_{ld.node:{pad}s} {ld.node:{pad}s} 0 {ld.farads * 1e15:.3f}f")
    return "\n".join(out) + "\n"


# ---- the split table -----------------------------------------------------------
@dataclass
class Split:
    net: str             # the extraction's name
    core: float          # F, its wiring in the core's extraction
    own: dict            # F by group, the leaves' own wiring on it

    @property
    def rest(self):
        return self.core - sum(self.own.values())


def split(net, core, taps, leaves, groups=GROUPS):
    """A net's wiring in the core: each group's leaves' own, from their own extractions."""
    name = core_net(core, net, taps)
    total = core.wiring([name])
    if total <= 0:
        raise LoadError(f"net {name} carries no wiring in the core's extraction")
    group = {cell: g for g, cell in groups}
    on = {}
    for inst, cell, port in taps[net]:
        if cell not in group:
            raise LoadError(f"net {net}: {inst} is a {cell}, which no group of the table holds")
        on.setdefault((inst, cell), []).append(port)
    own = {}
    for (inst, cell), ports in on.items():
        lf = leaves[cell]
        for p in ports:
            if p.lower() not in {q.lower() for q in lf.ports}:
                raise LoadError(f"{cell}: port {p} is not a port of its extraction")
            if lf.wiring([p]) <= 0:
                raise LoadError(f"{cell}: port {p} carries no wiring in its extraction")
        own[group[cell]] = own.get(group[cell], 0.0) + lf.wiring(ports)
    s = Split(name, total, own)
    if s.rest < 0:
        raise LoadError(f"net {name}: the leaves' own {sum(own.values()) * 1e15:.2f} fF is more than"
                        f" the core's {total * 1e15:.2f} fF")
    return s


def table(splits, groups=GROUPS, estimate=ESTIMATE):
    """The split as a markdown table, fF."""
    def ff(x):
        return f"{x * 1e15:.1f}"
    names = [g for g, _ in groups]
    out = ["| net | in " + CORE_CELL + " | " + " | ".join(names) + " | rest | estimate before |",
           "|---" * (len(names) + 4) + "|"]
    for s in splits:
        cells = [ff(s.own[g]) if g in s.own else "-" for g in names]
        est = estimate.get(s.net)
        out.append(f"| {s.net} | {ff(s.core)} | " + " | ".join(cells)
                   + f" | {ff(s.rest)} | {est if est is not None else '-'} |")
    return "\n".join(out) + "\n"


def build_table(extracted_dir=EXTRACTED, core_ip=CORE_IP, nets=TABLE_NETS, groups=GROUPS):
    """Each net's split, in the order given."""
    core, taps, _ = core_world(extracted_dir, core_ip)
    leaves = {}
    for _, cell in groups:
        lp = extracted_dir / f"{cell}.spice"
        leaves[cell] = extracted(read(lp), cell, rel(lp))
    return [split(n, core, taps, leaves, groups) for n in nets]


def read(path):
    if not path.is_file():
        raise LoadError(f"{rel(path)}: missing")
    return path.read_text(errors="replace")


def rel(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def core_world(extracted_dir, core_ip):
    """The core's extraction, the taps of its schematic's nets, the extraction's path."""
    core_path = extracted_dir / f"{CORE_CELL}.spice"
    core = extracted(read(core_path), CORE_CELL, rel(core_path))
    schem = read(core_ip)
    ports = {}
    for inc in re.findall(r"^\.include\s+(\S+)", schem, re.M | re.I):
        ports.update(subckt_ports(read(core_ip.parent / inc)))
    return core, core_taps(schem, ports), core_path


def build(extracted_dir=EXTRACTED, benches_dir=ROOT / "benches", core_ip=CORE_IP, benches=BENCHES):
    """Each bench's include text and its loads, by bench name."""
    core, taps, core_path = core_world(extracted_dir, core_ip)
    out = {}
    for b in benches:
        lp = extracted_dir / f"{b.leaf}.spice"
        leaf = extracted(read(lp), b.leaf, rel(lp))
        deck = benches_dir / f"{b.name}.sp"
        items = bench_loads(b, core, taps, leaf, read(deck))
        out[b.name] = (include(b, items, [rel(core_path), rel(lp), rel(deck)]), items)
    return out


def main(argv):
    if argv[1:] == ["--table"]:
        try:
            print(table(build_table()), end="")
        except LoadError as e:
            print(f"wire_loads: {e}", file=sys.stderr)
            return 1
        return 0
    if len(argv) > 1:
        print("usage: wire_loads.py (reads build/extracted, writes build/wire_loads)\n"
              "       wire_loads.py --table (prints each net's split, writes nothing)", file=sys.stderr)
        return 2
    try:
        texts = build()
    except LoadError as e:
        print(f"wire_loads: {e}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    for name, (text, items) in texts.items():
        (OUT / f"{name}.inc").write_text(text)
        print(f"{name}: " + ", ".join(f"{ld.node} {ld.farads * 1e15:.1f}" for ld in items) + " fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
