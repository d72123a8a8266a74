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


# ---- three pins ----------------------------------------------------------------
# codes worked out by hand: v = 9A + 3B + C, sign then |v| in four bits
BY_HAND = {-13: "11101", -12: "11100", -8: "11000", -1: "10001", 0: "00000",
           5: "00101", 7: "00111", 13: "01101"}
T3 = w.TABLE3


def code3(levels, table=T3):
    return w.code(*levels, table=table)


class Table3(unittest.TestCase):
    def test_codes_by_hand(self):
        for v, c in BY_HAND.items():
            self.assertEqual(w.code_of_value(v, T3), c, v)

    def test_codes_by_formula(self):
        for v in range(-13, 14):
            m = abs(v)
            want = ("1" if v < 0 else "0") + "".join(str(m >> k & 1) for k in (3, 2, 1, 0))
            self.assertEqual(w.code_of_value(v, T3), want, v)
        with self.assertRaises(ValueError):
            w.code_of_value(14, T3)

    def test_sixty_four_states_decode(self):
        seen = set()
        states = w.pin_states(T3)
        self.assertEqual(len(states), 64)
        for st in states:
            a, b, c = (w.trit(x) for x in st[3:])
            v = 9 * a + 3 * b + c
            seen.add(v)
            self.assertEqual(code3(st[3:]), w.code_of_value(v, T3), st[:3])
        self.assertEqual(seen, set(range(-13, 14)))

    def test_typed_rows(self):
        # (A, B, C) levels / VDD -> code
        rows = {(0.0, 0.0, 0.0): "11101", (1.0, 1.0, 1.0): "01101",
                (0.48, 0.52, 0.5): "00000", (0.0, 1.0, 0.52): "10110",
                (1.0, 0.0, 0.0): "00101", (0.52, 0.0, 1.0): "10010"}
        for levels, c in rows.items():
            self.assertEqual(code3(levels), c, levels)

    def test_every_stage_decided_as_its_plan(self):
        plan = {p.name: p for p in w.PLAN3}
        self.assertEqual([s.name for s in T3], list(plan))
        for st in w.pin_states(T3):
            tr = tuple(w.trit(x) for x in st[3:])
            f, d = w.evaluate(*st[3:], table=T3)
            for s in T3:
                self.assertGreaterEqual(abs(f[s.name]), 0.5, f"{s.name} at {st[:3]}")
                bit = d[s.name] if s.bit == "f>0" else not d[s.name]
                self.assertEqual(bit, bool(plan[s.name].rule(tr)), f"{s.name} at {st[:3]}")

    def test_pin_count_checked(self):
        with self.assertRaises(ValueError):
            w.evaluate(0.0, 1.0, table=T3)
        with self.assertRaises(ValueError):
            w.evaluate(0.0, 1.0, 0.5, table=w.TABLE)

    def test_search_gives_committed_table(self):
        self.assertEqual(w.search(), T3)

    def test_ideal_margins(self):
        mv = {s.name: w.ideal_margin_v(s, table=T3) * 1e3 for s in T3}
        self.assertAlmostEqual(min(mv.values()), 59.6, delta=0.1)
        self.assertEqual(min(mv, key=mv.get), "MAG0")
        self.assertAlmostEqual(mv["SGN"], 147.3, delta=0.1)
        self.assertGreaterEqual(min(mv.values()), 48.0)

    def test_fg_range_inside_rails(self):
        for s in T3:
            fall, rise = w.fg_swing(s, T3)
            self.assertLessEqual(fall, w.FALL_MAX + 1e-9, s.name)
            self.assertLessEqual(rise, w.RISE_MAX + 1e-9, s.name)
            self.assertGreaterEqual(w.ctot(s), w.CTOT_MIN, s.name)

    def test_line_fanout(self):
        load = {}
        for s in T3:
            for line, n in s.pre.items():
                load[line] = load.get(line, 0) + n
        self.assertLessEqual(max(load.values()), w.LINE_FANOUT_MAX)
        self.assertEqual(max(load.values()), 12)

    def test_pin_loads_and_residuals(self):
        self.assertEqual({p: w.pin_load(p, T3) for p in "ABC"}, {"A": 36, "B": 40, "C": 32})
        self.assertEqual((len(T3), w.total_units(T3)), (17, 297))
        for p in "ABC":
            self.assertLessEqual(w.pin_load(p, T3), w.units_bound())
            self.assertLessEqual(w.residual_v(w.pin_load(p, T3)), w.RESIDUAL_MAX)

    def test_residual_known_answer(self):
        # 40 units: 0.548 pF; 1.62 V x 0.548/2.548 x exp(-1.30 us / 254.8 ns)
        self.assertAlmostEqual(w.residual_v(40) * 1e3, 2.120, delta=0.005)
        # the bus alone, 0.1 pF
        self.assertAlmostEqual(w.residual_v(0) * 1e3, 0.158, delta=0.005)
        self.assertEqual(w.units_bound(), 49)
        self.assertGreater(w.residual_v(50), w.RESIDUAL_MAX)
        self.assertLess(w.residual_v(40, t_az=2 * w.T_AZ), w.residual_v(40) / 100)

    def test_worst_stage_either_order(self):
        for table in (T3, tuple(reversed(T3))):
            lines = w.report(table, "t")
            worst = [ln for ln in lines if ln.startswith("worst ideal margin")]
            self.assertEqual(len(worst), 1)
            self.assertIn("(MAG0)", worst[0])
            self.assertIn("59.6 mV", worst[0])
        # an easier MAG0 hands the worst to the next stage
        easy = tuple(dataclasses.replace(s, ballast=s.ballast + 40) if s.name != "MAG0" else s
                     for s in T3)
        for table in (easy, tuple(reversed(easy))):
            worst = [ln for ln in w.report(table, "t") if ln.startswith("worst ideal")][0]
            self.assertNotIn("(MAG0)", worst)

    def test_wrong_line_fails_to_decode(self):
        # MAG0 on AB125's true line in place of its complement
        pre = dict(w.stage("MAG0", T3).pre)
        pre["D_AB125"] = pre.pop("DB_AB125")
        bad = tuple(dataclasses.replace(s, pre=pre) if s.name == "MAG0" else s for s in T3)
        wrong = []
        for st in w.pin_states(T3):
            try:
                if code3(st[3:], bad) != code3(st[3:]):
                    wrong.append(st[:3])
            except ValueError:
                wrong.append(st[:3])
        self.assertGreater(len(wrong), 0)


# ---- ls_core3 wiring ------------------------------------------------------------
def core3_net(line):
    """The net in ls_core3 of a table line."""
    if line in ("CP", "CN"):
        return line.lower()
    pin, _, bus = line.partition("_")
    if pin in w.PINS3 and bus in ("L", "H"):
        return f"p{pin.lower()}_{bus.lower()}"
    return line.lower()


class Core3(unittest.TestCase):
    def setUp(self):
        text = (ROOT / "ip" / "ls_core3.spice").read_text()
        self.inst = {f[0].lower(): f[1:] for f in (ln.split() for ln in text.splitlines())
                     if f and f[0][0] in "xX"}

    def test_arrays_wired_as_table(self):
        for s in T3:
            name = s.name.lower()
            f = self.inst[f"xa_{name}"]
            self.assertEqual(f[-1], f"ls3_arr_{name}")
            path = ROOT / "ip" / "arrays" / f"ls3_arr_{name}.spice"
            ports = [ln.split()[2:] for ln in path.read_text().splitlines()
                     if ln.lower().startswith(".subckt")][0]
            want = [f"fg_{name}"] + [core3_net(p) for p in ports[1:-1]] + ["VSS"]
            self.assertEqual(f[:-1], want, s.name)

    def test_stages_drive_their_lines(self):
        for s in T3:
            name = s.name.lower()
            f = self.inst[f"x{name}"]
            if s.kind == "pre":
                self.assertEqual(f[:3] + [f[-1]], [f"fg_{name}", f"d_{name}", f"db_{name}", "ls_fginv_pre"])
            else:
                self.assertEqual(f[:3] + [f[-1]], [f"fg_{name}", f"q_{name}", f"qb_{name}", "ls_fginv_main"])

    def test_latches_take_the_code_bit(self):
        # f > 0 drives Q high: a bit [f>0] is read from Q, [f<0] from QB
        for s in T3:
            if s.kind != "main":
                continue
            name = s.name.lower()
            f = self.inst[f"xl{name}"]
            src = f"qb_{name}" if s.bit == "f<0" else f"q_{name}"
            self.assertEqual((f[0], f[3]), (src, s.name), s.name)


if __name__ == "__main__":
    unittest.main()
