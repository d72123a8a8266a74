# ==============================================================================
# margin: floating-gate margins from weights, netlist and block runs
# ==============================================================================

import math
import re
from dataclasses import dataclass, field

import numpy as np

from model import weights

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
K_B         = 1.380649e-23   # J/K
MIM_PCT_UM  = 0.47           # % sqrt(um2), one instance
MIM_GROW_UM = 0.15           # um, the kit adds it to w and l
UNIT_MODEL  = "sky130_fd_pr__cap_mim_m3_1"
LSB_CELL    = "ls_lsb_path"
LSB_STAGES  = ("U075", "U125", "U175", "MAG0")
MSB_CELL    = "ls_msb_path"
MSB_STAGES  = ("EA", "U025", "SGN", "MAG2", "MAG1")
# path -> (its stages, its instance in the block decks, prefix of its drives there)
PATHS       = {LSB_CELL: (LSB_STAGES, "xl", ""),
               MSB_CELL: (MSB_STAGES, "xm", "m")}
CORE_CELL   = "ls_core"
CORE_INST   = {LSB_CELL: "xlsb", MSB_CELL: "xmsb"}   # the paths in ls_core
CORE_DECK   = "xcore"                                # the core in the block decks
EVAL        = {"ev": 1.0, "evb": -1.0}   # step in EV, / VDD
PIN_NAMES   = weights.PINS3               # pins of either decoder

# ---- block run: decodes of benches/model_steps.sp -------------------------------
RISE_PAIR  = (0, 1)
FALL_PAIR  = {"MAG0": (4, 5), "MAG1": (4, 5)}   # others (2, 3)
DECODES    = 6

# ---- block run of three pins: decodes of benches/model3_steps.sp ----------------
DECODES3   = 4                                  # rise (0, 1), fall (2, 3)


class ModelError(Exception):
    pass


def two_pin(table):
    """True for the two-pin table, False for the three-pin one."""
    if table is weights.TABLE:
        return True
    if table is weights.TABLE3:
        return False
    raise ModelError("a weight table of neither decoder")


def array_cell(stage, table=weights.TABLE):
    """A stage's unit array: ls_arr_mag0 of two pins, ls3_arr_mag0 of three."""
    return f"{'ls_arr' if two_pin(table) else 'ls3_arr'}_{stage.lower()}"


def paths(table=weights.TABLE):
    """Drawn path cells of the table's decoder: cell -> (stages, instance, drive prefix)."""
    return PATHS if two_pin(table) else {}


def line_order(table=weights.TABLE):
    return weights.LINE_ORDER if two_pin(table) else weights.line_order(table)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgta])?[a-z]*$")


def spice_value(text):
    """A SPICE number with its scale suffix: '9.2f' -> 9.2e-15."""
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


@dataclass
class Subckt:
    name: str
    ports: list
    origin: str                                  # comment line before it
    caps: list = field(default_factory=list)     # (name, a, b, farads)
    units: list = field(default_factory=list)    # (name, a, b, w, l)
    mos: list = field(default_factory=list)      # (name, d, g, s, b, model)
    insts: list = field(default_factory=list)    # (name, nodes, subckt)


def parse_netlist(text):
    """Subcircuits of a SPICE netlist by name (lower case); the first of a name wins."""
    lines, origin = [], ""
    for raw in text.splitlines():
        ln = raw.strip()
        if ln.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + ln[1:], lines[-1][1])
        elif ln:
            lines.append((ln, origin))
        if ln.startswith("*"):
            origin = ln.lstrip("* ").strip()
    subs, cur = {}, None
    for ln, origin in lines:
        if ln.startswith("*"):
            continue
        f = ln.split()
        key = f[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise ModelError(f"subckt {f[1]} opens inside {cur.name}")
            ports = [p.lower() for p in f[2:] if "=" not in p]
            cur = Subckt(f[1].lower(), ports, origin)
            continue
        if key == ".ends":
            if cur is None:
                raise ModelError(".ends outside a subckt")
            subs.setdefault(cur.name, cur)
            cur = None
            continue
        if cur is None or key.startswith("."):
            continue
        nodes = [x.lower() for x in f[1:] if "=" not in x]
        params = dict(x.lower().split("=", 1) for x in f[1:] if "=" in x)
        if key[0] == "c":
            if len(nodes) < 3:
                raise ModelError(f"{cur.name}: capacitor without a value: {ln!r}")
            cur.caps.append((f[0].lower(), nodes[0], nodes[1], spice_value(nodes[2])))
        elif key[0] == "x" and nodes and nodes[-1] == UNIT_MODEL:
            if len(nodes) != 3 or "w" not in params or "l" not in params:
                raise ModelError(f"{cur.name}: unit without two plates, w and l: {ln!r}")
            cur.units.append((f[0].lower(), nodes[0], nodes[1],
                              spice_value(params["w"]), spice_value(params["l"])))
        elif key[0] == "x" and nodes and "fet" in nodes[-1]:
            if len(nodes) != 5:
                raise ModelError(f"{cur.name}: MOS without four terminals: {ln!r}")
            cur.mos.append((f[0].lower(),) + tuple(nodes))
        elif key[0] == "x":
            cur.insts.append((f[0].lower(), nodes[:-1], nodes[-1]))
    if cur is not None:
        raise ModelError(f"subckt {cur.name} has no .ends")
    return subs


def net_of(line):
    """A weight-table line's net in ls_core and ls_lsb_path: A_L -> pa_l, D_U075 -> d_u075."""
    pin, _, bus = line.partition("_")
    if pin in PIN_NAMES and bus in ("L", "H"):
        return f"p{pin.lower()}_{bus.lower()}"
    return line.lower()


def line_of_net(net, lines):
    for line in lines:
        if net_of(line) == net or line.lower() == net:
            return line
    return None


def line_at(net, nets, table=weights.TABLE):
    """The line on a net: by the cell's own map (line -> net) where it has one."""
    if nets:
        return next((ln for ln, n in nets.items() if n == net), None)
    return line_of_net(net, line_order(table))


@dataclass
class FgCaps:
    stage: str
    cell: str            # subckt the FG was read from
    origin: str          # its netlist's note: extracted or schematic
    fg: str              # FG net in that subckt
    units: dict          # line -> unit count
    unit_wl: tuple       # (w, l) um, every unit
    wire: dict           # net -> farads between FG and that net
    gates: list          # MOS instances whose gate is the FG
    table: tuple = weights.TABLE
    nets: dict = None    # line -> its net in the cell; None: net_of or the line's name

    def net(self, line):
        return self.nets[line] if self.nets else net_of(line)

    def line_of(self, net):
        return line_at(net, self.nets, self.table)

    def wire_total(self):
        return sum(self.wire.values())

    def lines(self):
        """Input lines that reach the FG through units or wiring, in the table's line order.

        A pre-stage line counts only as the stage's input; wiring to its own
        output lines moves with its own decision, which the pull-back holds.
        """
        order = line_order(self.table)
        inputs = set(weights.stage(self.stage, self.table).units()) | set(self.units)
        ok = lambda ln: ln in inputs or not ln.startswith("D")
        have = set(self.units) | {self.line_of(n) for n in self.wire}
        return [ln for ln in order if ln in have and ok(ln)]

    def line_cap(self, line, cu):
        """Units and wiring between the FG and one input line."""
        return self.units.get(line, 0) * cu + self.wire.get(self.net(line), 0.0)

    def extracted(self):
        return "extracted" in self.origin.lower()

    def path(self):
        """The path cell that holds the stage, or None for a stage on its own."""
        return path_of(self.stage, self.table)


def path_of(stage, table=weights.TABLE):
    return next((c for c, (st, _, _) in paths(table).items() if stage in st), None)


def core_nets(table=weights.TABLE):
    """Line -> its net in the flat core: a pre-stage line that stays inside one path
    carries that path's instance (D_EA -> xmsb_d_ea), every other line the core's name."""
    out = {}
    for line in line_order(table):
        net = net_of(line)
        if line.startswith("D"):
            src = weights.line_source(line)[1]
            users = {path_of(s.name, table) for s in table if line in s.pre}
            home = path_of(src, table)
            if users == {home}:
                net = f"{CORE_INST[home]}_{net}"
        out[line] = net
    return out


def core_fg(stage, table=weights.TABLE):
    """A stage's FG net in the flat core: xmsb_fg_ea."""
    return f"{CORE_INST[path_of(stage, table)]}_fg_{stage.lower()}"


def flat_core(subs, table=weights.TABLE):
    """The core's extraction, flat (it holds units of its own), or None."""
    core = subs.get(CORE_CELL) if two_pin(table) else None
    return core if core is not None and core.units else None


def fg_caps(stage, subs, table=weights.TABLE, core=True):
    """Units and parasitics on one stage's FG: from the flat core where the netlist
    holds it (core=False: never), else from a drawn path or the stage's array."""
    weights.stage(stage, table)
    flat = flat_core(subs, table) if core else None
    nets = None
    if flat is not None:
        cell, sub, fg, nets = CORE_CELL, flat, core_fg(stage, table), core_nets(table)
        if not any(fg in (u[1], u[2]) for u in sub.units):
            raise ModelError(f"{stage}: no unit on {fg} in the flat {CORE_CELL}")
        gates = [m[0] for m in sub.mos if m[2] == fg]
    else:
        fg = f"fg_{stage.lower()}"
        drawn = [c for c in paths(table)
                 if c in subs and any(fg in (u[1], u[2]) for u in subs[c].units)]
        if drawn:
            cell = drawn[0]
            sub = subs[cell]
            gates = [m[0] for m in sub.mos if m[2] == fg]
        else:
            cell = array_cell(stage, table)
            sub = subs.get(cell)
            if sub is None:
                raise ModelError(f"{stage}: neither the flat core, a drawn path nor {cell}"
                                 " holds its FG")
            fg = sub.ports[0]
            core_cell = subs.get("ls_fginv_core")
            if core_cell is None:
                raise ModelError(f"{stage}: ls_fginv_core missing from the netlist")
            gates = [m[0] for m in core_cell.mos if m[2] == core_cell.ports[0]]
    units, wl, wire = {}, set(), {}
    for name, a, b, w, l in sub.units:
        if fg not in (a, b) or a == b:
            continue
        other = b if a == fg else a
        line = line_at(other, nets, table)
        if line is None:
            raise ModelError(f"{stage}: unit {name} from the FG to {other}, no input line")
        units[line] = units.get(line, 0) + 1
        wl.add((w, l))
    for name, a, b, c in sub.caps:
        if fg in (a, b) and a != b:
            other = b if a == fg else a
            wire[other] = wire.get(other, 0.0) + c
    if not units:
        raise ModelError(f"{stage}: no unit on {fg} in {cell}")
    if len(wl) != 1:
        raise ModelError(f"{stage}: units of more than one size: {sorted(wl)}")
    if len(gates) != 2:
        raise ModelError(f"{stage}: {len(gates)} MOS gates on the FG, not the inverter's two")
    return FgCaps(stage, cell, sub.origin, fg, units, wl.pop(), wire, gates, table, nets)


def deck_prefix(stage, table=weights.TABLE):
    """Path instance of the stage in the block decks, with its dot ('xl.'), or ''."""
    for stages, inst, _ in paths(table).values():
        if stage in stages:
            return inst + "."
    return ""


def noise_paths(caps, subs):
    """ngspice paths of the FG's two gate devices in the noise deck."""
    if caps.cell == CORE_CELL:
        return [f"m.{CORE_DECK}.{g}" for g in caps.gates]
    top = deck_prefix(caps.stage, caps.table)
    if caps.cell in paths(caps.table):
        return [f"m.{top}{g}" for g in caps.gates]
    s = weights.stage(caps.stage, caps.table)
    wrap = subs.get(f"ls_fginv_{s.kind}")
    if wrap is None:
        raise ModelError(f"{caps.stage}: ls_fginv_{s.kind} missing from the netlist")
    core = [i[0] for i in wrap.insts if i[2] == "ls_fginv_core"]
    if len(core) != 1:
        raise ModelError(f"ls_fginv_{s.kind}: {len(core)} cores, not one")
    return [f"m.{top}x{caps.stage.lower()}.{core[0]}.{g}" for g in caps.gates]


def unit_sigma_rel(w, l):
    """Relative sigma of one MIM unit: 0.47 % / sqrt(area), area grown by the kit."""
    return MIM_PCT_UM * 1e-2 / math.sqrt((w + MIM_GROW_UM) * (l + MIM_GROW_UM))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
@dataclass
class Block:
    trip: float          # V, FG at the end of AZ
    inj: float           # V, FG step when AZ opens
    csum: dict           # "rise"/"fall" -> farads on the FG, devices included
    pull: dict           # "rise"/"fall" -> V, FG step of the output's swing
    cdev: dict           # "rise"/"fall" -> farads the netlist lacks (devices)


@dataclass
class Noise:
    inv_v2: float        # V2 at FG from the inverter's own two devices
    total_v2: float      # V2 at FG, every device of the loop


STEP_LINE = re.compile(r"^step\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def fg_probe(stage, table=weights.TABLE):
    """FG as the block decks name it: the LSB path is their instance xl, the MSB path xm."""
    return deck_prefix(stage, table) + f"fg_{stage.lower()}"


def core_probe(stage, table=weights.TABLE):
    """FG as a deck around the flat core names it: xcore.xmsb_fg_ea."""
    return f"{CORE_DECK}.{core_fg(stage, table)}"


def parse_steps(text, stages=None, table=weights.TABLE, decodes=DECODES):
    """'step FG K vb va ve' lines -> {stage: array (decodes, 3)}; every one present, finite.

    stages: those the run holds (by default every stage of the table).
    """
    names = [s.name for s in table] if stages is None else list(stages)
    by_probe = {fg_probe(n, table): n for n in names}
    got = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln.startswith("step "):
            continue
        m = STEP_LINE.match(ln)
        if not m:
            raise ModelError(f"garbled step line: {ln!r}")
        probe, k = m.group(1).lower(), int(m.group(2))
        if probe not in by_probe or not 0 <= k < decodes:
            raise ModelError(f"step line of no stage or decode: {ln!r}")
        try:
            v = [float(m.group(i)) for i in (3, 4, 5)]
        except ValueError:
            raise ModelError(f"step line not numeric: {ln!r}") from None
        if not all(math.isfinite(x) for x in v):
            raise ModelError(f"step line not finite: {ln!r}")
        key = (by_probe[probe], k)
        if key in got:
            raise ModelError(f"step line repeated: {ln!r}")
        got[key] = v
    out = {}
    for name in names:
        missing = [k for k in range(decodes) if (name, k) not in got]
        if missing:
            raise ModelError(f"block run: {name} lacks decode(s) {missing}")
        out[name] = np.array([got[(name, k)] for k in range(decodes)])
    return out


def drive_node(stage, caps, line):
    """Bench node that drives an input line of the stage in its block deck.

    benches/model_steps.sp names them by path, benches/model3_steps.sp by stage
    and line (mag0_c_l).
    """
    if not two_pin(caps.table):
        return f"{stage.lower()}_{line.lower()}"
    path = caps.path()
    if path is None:
        return f"p_{stage.lower()}"
    return PATHS[path][2] + net_of(line)


def block_steps(stage, caps, cu, lines):
    """Charge moved onto the FG per decode of the block run (C V), from the lines' steps.

    Every pin line has a drive there; a control or pre-stage line counts where the
    run drives it, and is otherwise held at its reset level.
    """
    if not lines:
        raise ModelError("block run: no line steps")
    q = np.zeros(len(next(iter(lines.values()))))
    for line in caps.lines():
        node = drive_node(stage, caps, line)
        if node not in lines:
            if line.partition("_")[0] in PIN_NAMES:
                raise ModelError(f"block run: no steps of {node}, which drives {stage}'s {line}")
            continue
        q += caps.line_cap(line, cu) * (lines[node][:, 1] - lines[node][:, 0])
    return q


def ev_charge(caps, vdd):
    """Charge onto the FG from the EV lines' own wiring."""
    return sum(caps.wire.get(n, 0.0) * k * vdd for n, k in EVAL.items())


#   two decodes i, j of one way, dV less its injection:
#   C_sum = (q_j - q_i) / (dV_j - dV_i);  pull = dV_i - (q_i + q_ev) / C_sum
def block(stage, caps, cu, vdd, steps, lines):
    """Trip, injection, and per direction the FG's whole capacitance and pull-back."""
    if len(steps) != len(next(iter(lines.values()), ())):
        raise ModelError(f"block run: {stage} has {len(steps)} decodes, its lines not as many")
    fall_pair = FALL_PAIR.get(stage, (2, 3)) if two_pin(caps.table) else (2, 3)
    vb, va, ve = steps[:, 0], steps[:, 1], steps[:, 2]
    inj = va - vb
    dv = ve - vb - inj
    q = block_steps(stage, caps, cu, lines)
    qev = ev_charge(caps, vdd)
    cnet = net_total(caps, cu)
    csum, pull, cdev = {}, {}, {}
    for d, (i, j) in (("rise", RISE_PAIR), ("fall", fall_pair)):
        want = 1.0 if d == "rise" else -1.0
        if not (np.sign(q[i]) == want and np.sign(q[j]) == want
                and np.sign(dv[i]) == want and np.sign(dv[j]) == want):
            raise ModelError(f"block run: {stage} does not {d} in decodes {i}, {j}")
        if dv[j] == dv[i]:
            raise ModelError(f"block run: {stage} steps equal in decodes {i}, {j}")
        c = (q[j] - q[i]) / (dv[j] - dv[i])
        if not c > cnet:
            raise ModelError(f"block run: {stage} {d}: {c * 1e15:.2f} fF on the FG,"
                             f" less than the netlist's {cnet * 1e15:.2f} fF")
        csum[d] = c
        cdev[d] = c - cnet
        pull[d] = dv[i] - (q[i] + qev) / c
    return Block(float(np.mean(vb)), float(np.mean(inj)), csum, pull, cdev)


LINE_LINE = re.compile(r"^line\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_lines(text, decodes=DECODES):
    """'line NODE K vb ve' lines -> {node: array (decodes, 2)}; each node complete, finite."""
    got = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln.startswith("line "):
            continue
        m = LINE_LINE.match(ln)
        if not m or not 0 <= int(m.group(2)) < decodes:
            raise ModelError(f"garbled line step: {ln!r}")
        try:
            v = [float(m.group(3)), float(m.group(4))]
        except ValueError:
            raise ModelError(f"line step not numeric: {ln!r}") from None
        if not all(math.isfinite(x) for x in v):
            raise ModelError(f"line step not finite: {ln!r}")
        key = (m.group(1).lower(), int(m.group(2)))
        if key in got:
            raise ModelError(f"line step repeated: {ln!r}")
        got[key] = v
    out = {}
    for node in sorted({k[0] for k in got}):
        missing = [k for k in range(decodes) if (node, k) not in got]
        if missing:
            raise ModelError(f"block run: line {node} lacks decode(s) {missing}")
        out[node] = np.array([got[(node, k)] for k in range(decodes)])
    if not out:
        raise ModelError("block run: no line steps")
    return out


INJ_LINE = re.compile(r"^inj\s+(\S+)\s*=\s*(\S+)\s+mV\b")


def parse_injection(text, table=weights.TABLE, probe=core_probe):
    """'inj FG = X mV' lines of the core's injection run -> {stage: V}; each stage once, finite."""
    by_probe = {probe(s.name, table): s.name for s in table}
    got = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln.startswith("inj "):
            continue
        m = INJ_LINE.match(ln)
        if not m or m.group(1).lower() not in by_probe:
            raise ModelError(f"garbled injection line: {ln!r}")
        name = by_probe[m.group(1).lower()]
        try:
            v = float(m.group(2)) * 1e-3
        except ValueError:
            raise ModelError(f"injection line not numeric: {ln!r}") from None
        if not math.isfinite(v):
            raise ModelError(f"injection line not finite: {ln!r}")
        if name in got:
            raise ModelError(f"injection line repeated: {ln!r}")
        got[name] = v
    missing = [s.name for s in table if s.name not in got]
    if missing:
        raise ModelError(f"injection run: no step of {', '.join(missing)}")
    return got


def with_injection(blk, inj):
    """A block whose injection comes from another run."""
    return Block(blk.trip, inj, dict(blk.csum), dict(blk.pull), dict(blk.cdev))


NOISE_RUN = re.compile(r"^noise_run\s+(\S+)\s*$")
NOISE_ITEM = re.compile(r"^onoise_total(?:\.(\S+))?\s*=\s*(\S+)\s*$")


def parse_noise(text, gates, table=weights.TABLE, probe=fg_probe):
    """Per stage: V2 of its inverter (gates: stage -> device paths) and of the whole loop.

    probe names each stage's run (fg_probe, or core_probe for the core's deck).
    ngspice prints each integrated noise as V rms; powers add.
    """
    runs, cur = {}, None
    for ln in text.splitlines():
        ln = ln.strip()
        m = NOISE_RUN.match(ln)
        if m:
            cur = m.group(1).lower()
            runs[cur] = {}
            continue
        m = NOISE_ITEM.match(ln.lower())
        if m and cur is not None:
            try:
                v = float(m.group(2).split(",")[0])
            except ValueError:
                raise ModelError(f"noise line not numeric: {ln!r}") from None
            if not math.isfinite(v) or v < 0:
                raise ModelError(f"noise line not a finite rms: {ln!r}")
            runs[cur][m.group(1) or ""] = v * v
    if not gates:
        raise ModelError("noise run: no stage asked for")
    out = {}
    for name, devices in gates.items():
        r = runs.get(probe(name, table))
        if not r or "" not in r:
            raise ModelError(f"noise run: {name} has no onoise_total")
        inv = 0.0
        for path in devices:
            hits = [v for k, v in r.items() if k.startswith(path + ".") and k.count(".") == path.count(".") + 1]
            if len(hits) != 1:
                raise ModelError(f"noise run: {name}: device {path} found {len(hits)} times")
            inv += hits[0]
        out[name] = Noise(inv, r[""])
    return out


def parse_unit(text):
    m = re.findall(r"^unit_cap_f\s*=\s*(\S+)\s*$", text, re.M)
    if len(m) != 1:
        raise ModelError(f"unit capacitance printed {len(m)} times, not once")
    c = spice_value(m[0])
    if not 1e-15 < c < 1e-13:
        raise ModelError(f"unit capacitance {c} F out of range")
    return c


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
#   q      = sum_j C_j dV_j + (C_ev - C_evb) VDD          charge onto FG in EV
#   dV     = inj + q / C_sum(way) + pull(way)              FG, AZ open to LAT
#   margin = -sign(f) dV                                   f > 0: FG must fall
#   var_mm = sum_units (sigma_u (dV_j - q / C_sum) / C_sum)^2
#   var_n  = k T / C_sum + v_inv^2
def net_total(caps, cu):
    """Netlist capacitance on the FG: units and every parasitic."""
    return sum(caps.units.values()) * cu + caps.wire_total()


@dataclass
class Margin:
    stage: str
    state: tuple         # level indices (ia, ib) or (ia, ib, ic)
    mean: float          # V
    sigma: float         # V
    sigma_mm: float      # V, unit mismatch
    sigma_n: float       # V, reset and inverter noise
    dv: float            # V, FG step AZ to LAT

    @property
    def low(self):
        return self.mean - 3.0 * self.sigma


def line_steps(caps, x, d, vdd):
    """V step on every input line of the stage for pin levels x and decisions d."""
    return {line: weights.step(line, x, d) * vdd for line in caps.lines()}


def stage_margin(stage, caps, blk, noise, cu, vdd, temp_c, x, d, f_sign):
    """One stage at one pin state: mean, sigmas, FG step."""
    dvl = line_steps(caps, x, d, vdd)
    q = sum(caps.line_cap(line, cu) * dvl[line] for line in dvl)
    q += ev_charge(caps, vdd)
    way = "fall" if q < 0 else "rise"
    c = blk.csum[way]
    dv = blk.inj + q / c + blk.pull[way]
    mean = -f_sign * dv
    lin = q / c
    sig_u = cu * unit_sigma_rel(*caps.unit_wl)
    var_mm = sum(n * (sig_u * (dvl[line] - lin) / c) ** 2 for line, n in caps.units.items())
    c_reset = 0.5 * (blk.csum["rise"] + blk.csum["fall"])
    var_n = K_B * (temp_c + 273.15) / c_reset + noise.inv_v2
    return mean, math.sqrt(var_mm), math.sqrt(var_n), dv


def margins(caps, blocks, noises, cu, vdd, temp_c, table=weights.TABLE):
    """Every stage at every pin state; pre-stage decisions as the model predicts them."""
    pins = weights.table_pins(table)
    out = []
    for st in weights.pin_states(table):
        idx, levels = st[:len(pins)], st[len(pins):]
        x = dict(zip(pins, levels))
        f, _ = weights.evaluate(*levels, table=table)
        d, todo = {}, list(table)
        while todo:
            ready = [s for s in todo if all(weights.line_source(ln)[1] in d for ln in s.pre)]
            if not ready:
                raise ModelError("pre-stage inputs do not resolve")
            for s in ready:
                sg = 1.0 if f[s.name] > 0 else -1.0
                mean, smm, sn, dv = stage_margin(s.name, caps[s.name], blocks[s.name],
                                                 noises[s.name], cu, vdd, temp_c, x, d, sg)
                d[s.name] = dv < 0                         # FG falls: decides 1
                out.append(Margin(s.name, idx, mean, math.hypot(smm, sn), smm, sn, dv))
                todo.remove(s)
    return out


# ------------------------------------------------------------------------------
# Shared blocks
# ------------------------------------------------------------------------------
#   one circuit on another FG: C_dev, Q_inj and Q_pull stay, so
#   C_sum' = C_net' + C_dev;  inj' = inj C_sum / C_sum';  pull' = pull C_sum / C_sum'
#   v_inv^2' = v_inv^2 C_sum / C_sum'                  (kT/C-like loop noise)
def c_reset(blk):
    """FG capacitance while AZ opens: the mean of both ways."""
    return 0.5 * (blk.csum["rise"] + blk.csum["fall"])


def shared_block(blk, cnet):
    """A measured block moved onto an FG of netlist capacitance cnet."""
    if not cnet > 0:
        raise ModelError(f"no netlist capacitance on the FG: {cnet}")
    csum = {d: cnet + blk.cdev[d] for d in blk.csum}
    c0 = c_reset(blk)
    c1 = 0.5 * (csum["rise"] + csum["fall"])
    pull = {d: blk.pull[d] * blk.csum[d] / csum[d] for d in blk.csum}
    return Block(blk.trip, blk.inj * c0 / c1, csum, pull, dict(blk.cdev))


def shared_noise(noise, blk, moved):
    """Loop noise of a measured block moved onto another FG (blk, moved: before, after)."""
    k = c_reset(blk) / c_reset(moved)
    return Noise(noise.inv_v2 * k, noise.total_v2 * k)


def representatives(caps, measured, cu):
    """Stage -> the measured stage whose block stands for it.

    The same kind of stage, the nearest netlist capacitance on the FG; of
    equal ones the first measured. A measured stage stands for itself.
    """
    out = {}
    for name, c in caps.items():
        kind = weights.stage(name, c.table).kind
        mine = [m for m in measured if weights.stage(m, caps[m].table).kind == kind]
        if not mine:
            raise ModelError(f"{name}: no {kind} stage in the block run")
        if name in mine:
            out[name] = name
            continue
        cn = net_total(c, cu)
        best = mine[0]
        for m in mine[1:]:
            if abs(net_total(caps[m], cu) - cn) < abs(net_total(caps[best], cu) - cn):
                best = m
        out[name] = best
    return out


def worst(items, key):
    """The item of least key; of equal ones the first."""
    if not items:
        raise ModelError("no margins to pick from")
    best = items[0]
    for it in items[1:]:
        if key(it) < key(best):
            best = it
    return best
