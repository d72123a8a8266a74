#!/usr/bin/env python3
# ==============================================================================
# decode_table: the nine codes at typical, as a table
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the deck's order: v = -4 +3 -3 +4 0 -1 +2 -2 +1
ORDER = [(-1, -1), (1, 0), (-1, 0), (1, 1), (0, 0), (0, -1), (1, -1), (-1, 1), (0, 1)]
LINE = re.compile(r"^decode (\d) at \S+: ok (\d), sgn (\S+) mag2 (\S+) mag1 (\S+) mag0 (\S+) valid (\S+)$")
LEVEL = {-1: "ground", 0: "mid", 1: "supply"}
# signoff's header of each cell in the run's netlist
HEADER = re.compile(r"^\*\s+(\S+?)(?:,\s+(extracted by .+?))?\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


def expected(v):
    return (int(v < 0), int(abs(v) >= 4), int(abs(v) in (2, 3)), abs(v) % 2)


def table(log_text, vdd):
    rows = {}
    for line in log_text.splitlines():
        if m := LINE.match(line.strip()):
            rows[int(m[1])] = [float(x) for x in m.group(3, 4, 5, 6, 7)]
    if sorted(rows) != list(range(1, 10)):
        raise ValueError(f"the log holds decodes {sorted(rows)}, not 1..9")
    out = ["| pin A | pin B | v | SGN MAG2 MAG1 MAG0 | expected | VALID | right |", "|---|---|---|---|---|---|---|"]
    right = 0
    for k, (a, b) in enumerate(ORDER, start=1):
        *bits, valid = rows[k]
        got = tuple(int(x > vdd / 2) for x in bits)
        ok = got == expected(3 * a + b) and valid > vdd / 2
        right += ok
        out.append(f"| {LEVEL[a]} | {LEVEL[b]} | {3 * a + b:+d} | {''.join(map(str, got))} | "
                   f"{''.join(map(str, expected(3 * a + b)))} | {int(valid > vdd / 2)} | {'yes' if ok else 'NO'} |")
    out.append(f"{right} of 9 codes right")
    return "\n".join(out), right


def simulated(cells_text):
    """Each cell of the run's netlist and how it came: 'schematic' or 'extracted by ...'.

    signoff heads each cell's text with '* CELL' or '* CELL, extracted by TOOL'; a
    schematic's children come under its header, before or after its own subckt.
    """
    lines = [ln.strip() for ln in cells_text.splitlines()]
    defined = {m[1].lower() for ln in lines if (m := SUBCKT.match(ln))}
    kinds, cell, body = {}, None, set()

    def close():
        if cell is not None and cell.lower() not in body:
            raise ValueError(f"the header of {cell} is followed by no subckt {cell}")

    for ln in lines:
        if (m := HEADER.match(ln)) and m[1].lower() in defined:
            close()
            cell, kind, body = m[1], m[2] or "schematic", set()
            if kinds.get(cell, kind) != kind:
                raise ValueError(f"cell {cell} is given both {kinds[cell]} and {kind}")
            kinds[cell] = kind
        elif m := SUBCKT.match(ln):
            if cell is None:
                raise ValueError(f"subckt {m[1]} has no header saying how it was made")
            body.add(m[1].lower())
    close()
    if not kinds:
        raise ValueError("the netlist holds no cell with a header")
    return kinds


def heading(kinds):
    """'extracted by Magic: ls_core; schematic: ...', kit cells counted by library."""
    groups = {}
    for cell, kind in kinds.items():
        lib = cell.split("__")[0] if "__" in cell else None
        groups.setdefault(kind, ([], {}))
        names, libs = groups[kind]
        if lib:
            libs[lib] = libs.get(lib, 0) + 1
        else:
            names.append(cell)
    parts = []
    for kind in sorted(groups, key=lambda k: (k == "schematic", k)):
        names, libs = groups[kind]
        items = names + [f"{n} {lib} cell{'s' if n > 1 else ''}" for lib, n in libs.items()]
        parts.append(f"{kind}: {', '.join(items)}")
    return "; ".join(parts)


def main():
    out = ROOT / "build" / "decode_table"
    cmd = ["signoff", "sim", "signoff/lockstrap.toml", "decode", "--corner", "tt", "--out", str(out)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("spec/decode/tt/run.log"))
    if not logs:
        sys.exit(f"decode_table: no run log of the typical decode; signoff said:\n{done.stdout}{done.stderr}")
    cells = logs[0].parent / "cells.spice"
    if not cells.is_file():
        sys.exit(f"decode_table: the run left no netlist {cells.relative_to(ROOT)}")
    try:
        made = heading(simulated(cells.read_text(errors="replace")))
        text, right = table(logs[0].read_text(errors="replace"), 1.8)
    except ValueError as e:
        sys.exit(f"decode_table: {e}")
    print(f"lockstrap decode at tt (1.8 V, 27 C, mid 0.50 VDD), {made}, run {logs[0].relative_to(ROOT)}")
    print(text)
    sys.exit(0 if right == 9 else 1)


if __name__ == "__main__":
    main()
