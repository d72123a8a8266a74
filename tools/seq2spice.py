#!/usr/bin/env python3
# ==============================================================================
# seq2spice: Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==============================================================================
# usage: python3 tools/seq2spice.py build/ls_seq.json > build/ls_seq.spice
#        python3 tools/seq2spice.py build/ls_seq_routed.json --def FINAL.def \
#                --ports-of build/ls_seq.json > build/ls_seq_routed.spice
import argparse
import json
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER     = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


# ---- inputs --------------------------------------------------------------------
def read_kit_pins(path):
    """Cell name -> pin list, in the kit's .subckt order."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read the kit's SPICE file {path}: {e.strerror}")
    cells, name = {}, None
    for line in lines:
        if line.lower().startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name: {line!r}")
            name = words[1]
            cells[name] = words[2:]
        elif line.startswith("+") and name is not None:
            cells[name] += line[1:].split()
        elif line.strip() and not line.startswith("*"):
            name = None
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def read_kit_devices(path):
    """Names of the kit cells that hold at least one device line."""
    with open(path) as f:
        lines = f.read().splitlines()
    found, name = set(), None
    for line in lines:
        words = line.split()
        if not words or line.startswith(("*", "+")):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1]
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name is not None and words[0][0] in "XxMmRrCcDd":
            found.add(name)
    return found


def read_def_components(path):
    """[(instance, master)] of a DEF's COMPONENTS section."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read the DEF {path}: {e.strerror}")
    m = re.search(r"^COMPONENTS (\d+) ;\s*$(.*?)^END COMPONENTS\s*$", text, re.M | re.S)
    if not m:
        raise NetlistError(f"{path}: no COMPONENTS section")
    comps = re.findall(r"^\s*- (\S+) (\S+)[ ;]", m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise NetlistError(f"{path}: COMPONENTS says {m.group(1)}, {len(comps)} read")
    return [(inst.replace("\\", ""), master) for inst, master in comps]


def read_top(path, top=None):
    """(name, module) of the top module of a Yosys JSON netlist."""
    try:
        with open(path) as f:
            modules = json.load(f)["modules"]
    except OSError as e:
        raise NetlistError(f"cannot read the netlist {path}: {e.strerror}")
    except (ValueError, KeyError, TypeError) as e:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({e})")
    if top is None:
        tops = [n for n, m in modules.items() if "top" in m.get("attributes", {})]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules; name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return top, modules[top]


# ---- nets ----------------------------------------------------------------------
def spice_name(base, bit):
    """SPICE-safe node name: bus bits as name_N_, other characters as '_'."""
    s = base if bit is None else f"{base}_{bit}_"
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


def net_names(module, path):
    """Yosys bit number -> SPICE node, one name a net."""
    names, seen = {}, {}
    for wire, w in module["netnames"].items():
        bits, off = w["bits"], w.get("offset", 0)
        for i, b in enumerate(bits):
            if isinstance(b, str):
                continue
            idx = None if len(bits) == 1 else off + (len(bits) - 1 - i if w.get("upto") else i)
            node = spice_name(wire, idx)
            if b in names:
                raise NetlistError(f"{path}: net {names[b]} also named {node}: "
                                   "insert buffers for aliases (insbuf) first")
            if seen.setdefault(node.lower(), b) != b:
                raise NetlistError(f"{path}: two nets become node {node}")
            if node.upper() in ("VDD", "VSS", "0"):
                raise NetlistError(f"{path}: net {node} clashes with a supply name")
            names[b] = node
    return names


# ---- writer --------------------------------------------------------------------
def port_order(path):
    """Port names of the top module of another Yosys netlist, in its order."""
    _, module = read_top(path)
    return list(module["ports"])


def convert(netlist_path, kit_path, top=None, def_path=None, ports_of=None):
    kit = read_kit_pins(kit_path)
    keep = port_order(ports_of) if ports_of is not None else None
    physical = None
    if def_path is not None:
        physical = (read_def_components(def_path), read_kit_devices(kit_path), def_path)
    try:
        return write(netlist_path, kit, kit_path, top, physical, keep)
    except (KeyError, TypeError, AttributeError) as e:
        raise NetlistError(f"{netlist_path}: garbled Yosys JSON netlist (at {e!r})") from None


def open_output(netlist_path, modules, ctype, pin, inst, taken):
    """A routed netlist leaves some outputs open (CTS dummy loads): one node each."""
    ports = modules.get(ctype, {}).get("ports", {})
    if ports.get(pin, {}).get("direction") != "output":
        raise NetlistError(f"{netlist_path}: pin {pin} of {inst} ({ctype}) is unconnected")
    node = spice_name(f"{inst}_{pin}_open", None)
    if node in taken:
        raise NetlistError(f"{netlist_path}: open output {pin} of {inst}: node {node} is taken")
    taken.add(node)
    return node


def physical_only(physical, kit, cells, netlist_path):
    """DEF instances with power pins alone, which write_verilog leaves out."""
    comps, with_devices, def_path = physical
    logic = [(i, m) for i, m in comps if m not in kit or any(p not in POWER for p in kit[m])]
    if len(logic) != len(cells):
        raise NetlistError(f"{def_path}: {len(logic)} logic instances against "
                           f"{len(cells)} cells in {netlist_path}: not the same run")
    phys = [(i, m) for i, m in comps if (i, m) not in logic]
    return [(i, m) for i, m in phys if m in with_devices], [m for i, m in phys if m not in with_devices]


def write(netlist_path, kit, kit_path, top, physical=None, keep=None):
    mname, module = read_top(netlist_path, top)
    names = net_names(module, netlist_path)
    with open(netlist_path) as f:
        modules = json.load(f)["modules"] if physical is not None else {}

    def node(bits, where):
        if len(bits) != 1:
            raise NetlistError(f"{netlist_path}: {where} is "
                               + ("unconnected" if not bits else f"{len(bits)} bits wide"))
        if isinstance(bits[0], str):
            raise NetlistError(f"{netlist_path}: {where} is tied to the constant {bits[0]}: "
                               "map constants to tie cells (hilomap) first")
        return names[bits[0]]

    ports = module["ports"]
    if keep is not None:
        if sorted(keep) != sorted(ports):
            raise NetlistError(f"{netlist_path}: ports {' '.join(ports)} differ from "
                               f"those whose order to keep, {' '.join(keep)}")
        ports = {p: ports[p] for p in keep}
    header = [node([b], f"port {p}") for p, w in ports.items()
              for b in reversed(w["bits"])]
    out = [f"* {mname}: generated by tools/seq2spice.py from {netlist_path} "
           "(Yosys netlist of sky130_fd_sc_hd cells); do not edit"]
    extra = []
    if physical is not None:
        extra, bare = physical_only(physical, kit, module["cells"], netlist_path)
        kinds = sorted(set(m for _, m in extra))
        out.append(f"* physical-only instances of {physical[2]}: {len(extra)} with devices"
                   + (f" ({', '.join(kinds)})" if kinds else "")
                   + f", {len(bare)} without ({', '.join(sorted(set(bare))) or 'none'}), "
                   "power pins joined by name")
    out.append(f".subckt {mname} {' '.join(header)} VDD VSS")
    insts, taken = set(), set(names.values())
    for inst, cell in module["cells"].items():
        ctype, pins = cell["type"], cell["connections"]
        xname = "X" + spice_name(inst, None)
        if xname.lower() in insts:
            raise NetlistError(f"{netlist_path}: two instances become {xname}")
        insts.add(xname.lower())
        if ctype not in kit:
            raise NetlistError(f"{netlist_path}: cell {ctype} ({inst}) is not in {kit_path}")
        order = kit[ctype]
        for pin in pins:
            if pin in POWER:
                raise NetlistError(f"{netlist_path}: {inst} connects power pin {pin}: "
                                   "write the netlist without power pins")
            if pin not in order:
                raise NetlistError(f"{netlist_path}: {inst} ({ctype}) has no pin {pin}")
        conn = [POWER[pin] if pin in POWER else
                open_output(netlist_path, modules, ctype, pin, inst, taken)
                if physical is not None and not pins.get(pin) else
                node(pins.get(pin, []), f"pin {pin} of {inst} ({ctype})") for pin in order]
        out.append(f"{xname} {' '.join(conn)} {ctype}")
    for inst, ctype in extra:
        xname = "X" + spice_name(inst, None)
        if xname.lower() in insts:
            raise NetlistError(f"{physical[2]}: two instances become {xname}")
        insts.add(xname.lower())
        out.append(f"{xname} {' '.join(POWER[pin] for pin in kit[ctype])} {ctype}")
    out.append(f".ends {mname}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    ap.add_argument("netlist", help="Yosys JSON netlist (build/ls_seq.json)")
    ap.add_argument("--kit-spice", help=f"the kit's cell SPICE file (default $PDK_ROOT/{KIT_SPICE})")
    ap.add_argument("--top", help="module to write (default: the one marked top)")
    ap.add_argument("--def", dest="def_path",
                    help="the routed block's DEF: adds its physical-only instances, allows open outputs")
    ap.add_argument("--ports-of", help="another Yosys JSON netlist whose port order to keep")
    args = ap.parse_args(argv)
    kit = args.kit_spice
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("seq2spice: error: PDK_ROOT is not set and no --kit-spice given", file=sys.stderr)
            return 1
        kit = os.path.join(root, KIT_SPICE)
    try:
        text = convert(args.netlist, kit, args.top, args.def_path, args.ports_of)
    except NetlistError as e:
        print(f"seq2spice: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
