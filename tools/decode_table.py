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


def main():
    out = ROOT / "build" / "decode_table"
    cmd = ["signoff", "sim", "signoff/lockstrap.toml", "decode", "--corner", "tt", "--out", str(out)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = sorted(out.glob("spec/decode/tt/run.log"))
    if not logs:
        sys.exit(f"decode_table: no run log of the typical decode; signoff said:\n{done.stdout}{done.stderr}")
    text, right = table(logs[0].read_text(errors="replace"), 1.8)
    print("lockstrap decode at tt (1.8 V, 27 C, mid 0.50 VDD), schematic, run " + str(logs[0].relative_to(ROOT)))
    print(text)
    sys.exit(0 if right == 9 else 1)


if __name__ == "__main__":
    main()
