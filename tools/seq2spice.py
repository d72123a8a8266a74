#!/usr/bin/env python3
# ==============================================================================
# seq2spice: Yosys cell netlist to a SPICE subcircuit
# ==============================================================================
# usage: python3 tools/seq2spice.py build/ls_seq.v > build/ls_seq.spice
import argparse
import os
import re
import sys

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

TOKEN = re.compile(r"""
    (?P<esc>\\\S+)                                  # escaped identifier, ends at space
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<num>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<punct>[()\[\];,.:{}=#])
  | (?P<space>\s+)
  | (?P<bad>.)
""", re.VERBOSE)


# ---- parser ------------------------------------------------------------------
class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Cell name -> pin list, in the kit's .subckt order."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read the kit's SPICE file {path}: {e.strerror}")
    cells = {}
    name = None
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


def tokenize(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    toks = []
    for m in TOKEN.finditer(text):
        kind = m.lastgroup
        if kind == "space":
            continue
        if kind == "bad":
            line = text.count("\n", 0, m.start()) + 1
            raise NetlistError(f"{path}:{line}: unexpected character {m.group()!r}")
        toks.append((kind, m.group()))
    return toks


class Parser:
    def __init__(self, toks, path):
        self.t, self.i, self.path = toks, 0, path

    def peek(self):
        return self.t[self.i][1] if self.i < len(self.t) else None

    def take(self, want=None):
        if self.i >= len(self.t):
            raise NetlistError(f"{self.path}: unexpected end of file"
                               + (f" (expected {want!r})" if want else ""))
        kind, val = self.t[self.i]
        if want is not None and val != want:
            raise NetlistError(f"{self.path}: expected {want!r}, found {val!r}")
        self.i += 1
        return kind, val

    def name(self):
        kind, val = self.take()
        if kind == "esc":
            return val[1:]
        if kind != "id":
            raise NetlistError(f"{self.path}: expected a name, found {val!r}")
        return val

    def int_(self):
        kind, val = self.take()
        if kind != "num" or not val.isdigit():
            raise NetlistError(f"{self.path}: expected a number, found {val!r}")
        return int(val)

    def range_(self):
        """Optional [msb:lsb]; returns the list of bit indices, msb first, or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = self.int_()
        self.take(":")
        lsb = self.int_()
        self.take("]")
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step))

    def net(self, where):
        """A connection expression: a scalar name or one bit of a bus."""
        if self.peek() == ")":
            raise NetlistError(f"{self.path}: {where} is unconnected")
        kind, val = self.t[self.i]
        if kind == "num":
            raise NetlistError(f"{self.path}: {where} is tied to the constant {val}: "
                               "map constants to tie cells (hilomap) first")
        if val == "{":
            raise NetlistError(f"{self.path}: {where} is a concatenation: not supported")
        base = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.int_()
            self.take("]")
            return (base, bit)
        return (base, None)


def parse_netlist(path, top=None):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise NetlistError(f"cannot read the netlist {path}: {e.strerror}")
    p = Parser(tokenize(text, path), path)
    modules = {}
    while p.peek() is not None:
        p.take("module")
        mname = p.name()
        ports = []
        if p.peek() == "(":
            p.take("(")
            while p.peek() != ")":
                ports.append(p.name())
                if p.peek() == ",":
                    p.take(",")
            p.take(")")
        p.take(";")
        widths, cells = {}, []
        while True:
            word = p.peek()
            if word is None:
                raise NetlistError(f"{path}: module {mname} has no endmodule")
            if word == "endmodule":
                p.take()
                break
            if word in ("input", "output", "inout", "wire"):
                p.take()
                bits = p.range_()
                while True:
                    n = p.name()
                    if n in widths and widths[n] != bits:
                        raise NetlistError(f"{path}: {n} declared with two widths")
                    widths[n] = bits
                    if p.peek() == ",":
                        p.take(",")
                        continue
                    p.take(";")
                    break
            elif word == "assign":
                raise NetlistError(f"{path}: module {mname} has an assign: insert "
                                   "buffers for assigns (insbuf) first")
            else:
                ctype = p.name()
                if p.peek() == "#":
                    raise NetlistError(f"{path}: cell {ctype} has parameters: not supported")
                inst = p.name()
                p.take("(")
                pins = {}
                while p.peek() != ")":
                    p.take(".")
                    pin = p.name()
                    p.take("(")
                    if pin in pins:
                        raise NetlistError(f"{path}: {inst}.{pin} connected twice")
                    pins[pin] = p.net(f"pin {pin} of {inst} ({ctype})")
                    p.take(")")
                    if p.peek() == ",":
                        p.take(",")
                p.take(")")
                p.take(";")
                cells.append((ctype, inst, pins))
        for n in ports:
            if n not in widths:
                raise NetlistError(f"{path}: port {n} of {mname} has no direction")
        modules[mname] = (ports, widths, cells)
    if not modules:
        raise NetlistError(f"{path}: no module found")
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{path}: {len(modules)} modules; name one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return top, modules[top]


# ---- writer ------------------------------------------------------------------
def spice_name(base, bit):
    """SPICE-safe node name: bus bits as name_N_, other characters as '_'."""
    s = base if bit is None else f"{base}_{bit}_"
    return re.sub(r"[^A-Za-z0-9_]", "_", s)


def convert(netlist_path, kit_path, top=None):
    kit = read_kit_pins(kit_path)
    mname, (ports, widths, cells) = parse_netlist(netlist_path, top)
    seen = {}  # ngspice ignores case

    def node(base, bit, where):
        if base not in widths:
            raise NetlistError(f"{netlist_path}: {where}: undeclared net {base}")
        bits = widths[base]
        if bits is None and bit is not None:
            raise NetlistError(f"{netlist_path}: {where}: {base} is not a bus")
        if bits is not None and bit is None:
            raise NetlistError(f"{netlist_path}: {where}: whole bus {base} on one pin")
        if bits is not None and bit not in bits:
            raise NetlistError(f"{netlist_path}: {where}: {base}[{bit}] out of range")
        s = spice_name(base, bit)
        vname = base if bit is None else f"{base}[{bit}]"
        other = seen.setdefault(s.lower(), vname)
        if other != vname:
            raise NetlistError(f"{netlist_path}: {vname} and {other} both become node {s}")
        if s.upper() in ("VDD", "VSS", "0"):
            raise NetlistError(f"{netlist_path}: net {vname} clashes with a supply name")
        return s

    header = []
    for n in ports:
        bits = widths[n]
        header += [node(n, None, "port")] if bits is None else [
            node(n, b, "port") for b in bits]
    out = [f"* {mname}: generated by tools/seq2spice.py from {netlist_path} "
           "(Yosys netlist of sky130_fd_sc_hd cells); do not edit",
           f".subckt {mname} {' '.join(header)} VDD VSS"]
    insts = set()
    for ctype, inst, pins in cells:
        if ctype not in kit:
            raise NetlistError(f"{netlist_path}: cell {ctype} ({inst}) is not in {kit_path}")
        order = kit[ctype]
        for pin in pins:
            if pin in POWER:
                raise NetlistError(f"{netlist_path}: {inst} connects power pin {pin}: "
                                   "write the netlist without power pins")
            if pin not in order:
                raise NetlistError(f"{netlist_path}: {inst} ({ctype}) has no pin {pin}")
        conn = []
        for pin in order:
            if pin in POWER:
                conn.append(POWER[pin])
            elif pin not in pins:
                raise NetlistError(f"{netlist_path}: pin {pin} of {inst} ({ctype}) is "
                                   "unconnected")
            else:
                conn.append(node(*pins[pin], f"pin {pin} of {inst}"))
        xname = "X" + spice_name(inst, None)
        if xname.lower() in insts:
            raise NetlistError(f"{netlist_path}: two instances become {xname}")
        insts.add(xname.lower())
        out.append(f"{xname} {' '.join(conn)} {ctype}")
    out.append(f".ends {mname}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write a Yosys netlist of kit cells as a SPICE subcircuit.")
    ap.add_argument("netlist", help="Yosys structural Verilog netlist (build/ls_seq.v)")
    ap.add_argument("--kit-spice", help="the kit's cell SPICE file "
                    f"(default $PDK_ROOT/{KIT_SPICE})")
    ap.add_argument("--top", help="module to write (default: the only one)")
    args = ap.parse_args(argv)
    kit = args.kit_spice
    if kit is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("seq2spice: error: PDK_ROOT is not set and no --kit-spice given",
                  file=sys.stderr)
            return 1
        kit = os.path.join(root, KIT_SPICE)
    try:
        text = convert(args.netlist, kit, args.top)
    except NetlistError as e:
        print(f"seq2spice: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
