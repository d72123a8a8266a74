# ==============================================================================
# test_weights: the weight table and its arrays
# ==============================================================================

import dataclasses
import re
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import weights as w  # noqa: E402

# the architecture's table, typed in: Ctot, theta, margin mV
PLAN = {
    "EA": (6, 1, 248), "U025": (13, 1, 115), "U075": (9, 3, 151),
    "U125": (9, 5, 151), "U175": (12, 7, 124), "SGN": (14, 5, 88),
    "MAG2": (17, 1, 88), "MAG1": (13, 1, 115), "MAG0": (19, 1, 78),
}
# ballast units added since, for FG range and AZ injection
ADDED = {"EA": 9, "U025": 3, "U075": 6, "U125": 6, "U175": 3, "SGN": 1,
         "MAG2": 2, "MAG1": 2, "MAG0": 0}
# its pre-stage inputs, c in f
PLAN_PRE = {"MAG2": {"U175": -8}, "MAG1": {"EA": -4, "U025": 2, "U175": -2},
                "MAG0": {"U075": -5, "U125": 1, "U175": -4}}
# the nine codes, v = 3A + B
NINE = {-4: "1100", -3: "1011", -2: "1010", -1: "1001", 0: "0000",
        1: "0001", 2: "0010", 3: "0011", 4: "0100"}


class Table(unittest.TestCase):
    def test_sign_magnitude_reference(self):
        for v, c in NINE.items():
            self.assertEqual(w.code_of_value(v), c)

    def test_sixteen_pin_states_decode(self):
        seen = set()
        for ia, ib, xa, xb in w.pin_states():
            v = 3 * w.trit(xa) + w.trit(xb)
            seen.add(v)
            self.assertEqual(w.code(xa, xb), NINE[v], f"pins {ia} {ib}")
        self.assertEqual(seen, set(NINE))

    def test_plan_columns(self):
        self.assertEqual([s.name for s in w.TABLE], list(PLAN))
        for s in w.TABLE:
            ct, th, mv = PLAN[s.name]
            self.assertEqual(w.ctot(s), ct + ADDED[s.name], s.name)
            self.assertAlmostEqual(w.theta(s), th, places=12, msg=s.name)
            self.assertAlmostEqual(w.ideal_margin_v(s) * 1e3 * w.ctot(s) / ct, mv,
                                   delta=1.0, msg=s.name)
            self.assertEqual(w.pre_weights(s), PLAN_PRE.get(s.name, {}), s.name)

    def test_stage_decisions_match_plan(self):
        # each stage's bit from the trits
        rule = {
            "EA": lambda a, b: a >= 0, "U025": lambda a, b: a + b >= -1,
            "U075": lambda a, b: a + b >= 0, "U125": lambda a, b: a + b >= 1,
            "U175": lambda a, b: a + b == 2, "SGN": lambda a, b: 3 * a + b < 0,
            "MAG2": lambda a, b: abs(3 * a + b) == 4,
            "MAG1": lambda a, b: abs(3 * a + b) in (2, 3),
            "MAG0": lambda a, b: (3 * a + b) % 2 == 1,
        }
        for _, _, xa, xb in w.pin_states():
            f, d = w.evaluate(xa, xb)
            for s in w.TABLE:
                bit = d[s.name] if s.bit == "f>0" else not d[s.name]
                self.assertEqual(bit, rule[s.name](w.trit(xa), w.trit(xb)),
                                 f"{s.name} at {xa} {xb}")

    def test_f_from_plate_steps(self):
        # U075 from its plate steps
        s = w.stage("U075")
        for _, _, xa, xb in w.pin_states():
            dv = -4 * xa + 4 * (1 - xb) - 1
            self.assertAlmostEqual(w.f_of(s, {"A": xa, "B": xb}, {}), -dv, places=12)
        # MAG0 at pins (0.52, 1)
        s = w.stage("MAG0")
        d = {"U075": True, "U125": True, "U175": False}
        dv = -4 * 0.52 - 4 * 1 + 1 + 5 - 1
        self.assertAlmostEqual(w.f_of(s, {"A": 0.52, "B": 1.0}, d), -dv, places=12)

    def test_pin_loads(self):
        self.assertEqual(w.pin_load("A"), 40)
        self.assertEqual(w.pin_load("B"), 28)
        self.assertEqual(w.total_units(), 144)

    def test_wrong_table_fails_to_decode(self):
        # MAG2 on U175's complement line
        bad = tuple(dataclasses.replace(s, pre={"DB_U175": 8}) if s.name == "MAG2" else s
                    for s in w.TABLE)
        wrong = [(xa, xb) for _, _, xa, xb in w.pin_states()
                 if w.code(xa, xb, table=bad) != NINE[3 * w.trit(xa) + w.trit(xb)]]
        self.assertEqual(wrong, [(1.0, 1.0)])
        # MAG0 on U125's true line
        bad = tuple(dataclasses.replace(s, pre={"D_U075": 5, "D_U125": 1, "D_U175": 4})
                    if s.name == "MAG0" else s for s in w.TABLE)
        wrong = [(xa, xb) for _, _, xa, xb in w.pin_states()
                 if w.code(xa, xb, table=bad) != NINE[3 * w.trit(xa) + w.trit(xb)]]
        self.assertEqual(len(wrong), 4)


UNIT_LINE = re.compile(r"^(x\S+)_(\d+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$",
                       re.IGNORECASE)


class Arrays(unittest.TestCase):
    def test_generated_files_match_generator(self):
        r = subprocess.run([sys.executable, str(ROOT / "tools" / "arrays.py"), "--check"],
                           capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)

    def test_unit_counts_equal_table(self):
        for s in w.TABLE:
            path = ROOT / "ip" / "arrays" / f"ls_arr_{s.name.lower()}.spice"
            lines = path.read_text().splitlines()
            self.assertIn("generated", " ".join(lines[:4]).lower(), path.name)
            self.assertIn("tools/arrays.py", " ".join(lines[:4]), path.name)
            sub = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
            self.assertEqual(len(sub), 1, path.name)
            ports = sub[0][2:]
            units = s.units()
            want = ["FG"] + [ln for ln in w.LINE_ORDER if ln in units and ln != "VSS"] + ["VSS"]
            self.assertEqual(ports, want, path.name)
            counts = {}
            for ln in lines:
                m = UNIT_LINE.match(ln)
                if not m:
                    self.assertNotIn("cap_mim", ln.split("*")[0], f"{path.name}: {ln}")
                    continue
                prefix, _, top, bottom, params = m.groups()
                self.assertEqual(prefix.lower(), "x" + bottom.lower(), ln)
                self.assertEqual(top, "FG", ln)
                self.assertEqual(params.split(), ["w=2", "l=2"], ln)
                counts[bottom] = counts.get(bottom, 0) + 1
            self.assertEqual(counts, units, path.name)
            self.assertFalse(any(re.search(r"\bm\s*=", ln.split("*")[0], re.I)
                                 for ln in lines), path.name)


if __name__ == "__main__":
    unittest.main()
