# ==============================================================================
# test_crossings.py: the crossing writer on made-up run folders
# ==============================================================================

import contextlib
import io
import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings as cx  # noqa: E402

STAGES = [s.lower() for s in cx.STAGES]

# ---- a configuration of its own: the corners and rows the writer reads -------
CONFIG = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
{corners}
[[spec]]
name = "decode_typ"
figure = "decode.correct"
min = 9
[[spec]]
name = "decode"
figure = "decode.correct"
min = 9
at = {{temp = [-40, 27, 125], mid = [0.48, 0.52]}}
[[spec]]
name = "valid_clear"
figure = "decode.valid_clear"
min = 8
at = {{temp = [-40, 27, 125], mid = [0.48, 0.52]}}
[[spec]]
name = "margin"
figure = "margin.worst_mv"
min = 30
[[spec]]
name = "fg_low"
figure = "margin.fg_min_v"
min = -0.2
[[spec]]
name = "fg_high"
figure = "margin.fg_over_vdd_v"
max = 0.2
[[spec]]
name = "az_stability"
figure = "stability.pm_deg"
min = 45
[[spec]]
name = "az_startup"
figure = "startup.settle_ns"
max = 300
"""
CORNER = """
[[corner]]
name = "{name}"
process = "tt"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
"""


def default_case():
    """Figures of every corner: all met, unequal across stages."""
    case = {}
    for k, (name, _) in enumerate(cx.CROSSINGS):
        case[name] = {
            "decode": {0.50: (9, 8), 0.48: (9, 8), 0.52: (9, 8)},
            "margin": {"worst_mv": 80.0 + k, "fg_min_v": -0.100, "fg_over_vdd_v": -0.030,
                       "worst": "MAG0, pins 3 1", "fg_min": "U075, pins 3 3, EV",
                       "fg_max": "U175, pins 0 0, power-down"},
            "stability": {f"pm_{s}": 90.0 + j for j, s in enumerate(STAGES)},
            "startup": {f"settle_{s}_{d}": 10.0 + j + (0.5 if d == "hi" else 0)
                        for j, s in enumerate(STAGES) for d in ("lo", "hi")},
        }
    return case


def write_run(out, case, meta=None):
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.json").write_text(json.dumps(meta or {
        "command": "make crossings (tools/crossings.py run)", "config": "cfg.toml",
        "started": "2026-12-24 10:00:00 UTC", "finished": "2026-12-24 10:20:00 UTC",
        "commit": "abc1234", "changed": ["ip/x.spice"], "jobs": 4}))
    for name, benches in case.items():
        for bench, figs in benches.items():
            folder = out / name / bench
            (folder / "spec").mkdir(parents=True, exist_ok=True)
            (folder / "netlists").mkdir(parents=True, exist_ok=True)
            (folder / "netlists" / "ls_phase.schematic.spice").write_text("* x\n")
            if bench in ("decode", "margin"):
                (folder / "netlists" / "ls_lsb_path.spice").write_text("* x\n")
            (out / name / f"{bench}.json").write_text('{"command": "signoff sim", "rc": 0}')
            (out / name / f"{bench}.log").write_text("")
            rows = ["row,where,value,unit,netlist"]
            if bench == "decode":
                for mid, (ok, vc) in figs.items():
                    where = f"{name} temp=27.0" if mid == 0.50 else f"{name} mid={mid} temp=27.0"
                    rows.append(f"{'decode_typ' if mid == 0.50 else 'decode'},{where},{ok},codes,schematic")
                    if mid != 0.50:
                        rows.append(f"valid_clear,{where},{vc},edges,schematic")
            elif bench == "margin":
                rows += [f"fg_low,{name},{figs['fg_min_v']},V,schematic",
                         f"fg_high,{name},{figs['fg_over_vdd_v']},V,schematic"]
                run = folder / "spec" / "margin" / name
                run.mkdir(parents=True)
                (run / "post.log").write_text(
                    f"worst_mv = {figs['worst_mv']:.3f}\nfg_min_v = {figs['fg_min_v']:.4f}\n"
                    f"fg_max_v = 1.7\nfg_over_vdd_v = {figs['fg_over_vdd_v']:.4f}\n"
                    f"worst at stage {figs['worst']}\nfg_min at stage {figs['fg_min']}\n"
                    f"fg_max at stage {figs['fg_max']}\n")
            else:
                row, pick = (("az_stability", min) if bench == "stability" else ("az_startup", max))
                rows.append(f"{row},{name},{pick(figs.values()):.4f},x,schematic")
                run = folder / "spec" / bench / name
                run.mkdir(parents=True)
                (run / "run.log").write_text("Circuit: x\n" + "".join(
                    f"{k} = {v:.10e}\n" for k, v in figs.items()) + "Note: done\n")
            (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


class Writer(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)
        self.out = self.dir / "out"
        self.doc = self.dir / "crossings.md"
        self.config = self.dir / "cfg.toml"
        self.config.write_text(CONFIG.format(corners="".join(
            CORNER.format(name=n) for n, _ in cx.CROSSINGS if n != "ss_cold")))

    def tearDown(self):
        self.tmp.cleanup()

    def write(self):
        err, out = io.StringIO(), io.StringIO()
        with contextlib.redirect_stderr(err), contextlib.redirect_stdout(out):
            rc = cx.main(["write", "--out", str(self.out), "--doc", str(self.doc),
                          "--config", str(self.config)])
        return rc, out.getvalue(), err.getvalue()

    def line(self, section, corner):
        text = self.doc.read_text().split(f"## {section}.")[1].split("\n## ")[0]
        hits = [ln for ln in text.splitlines() if ln.startswith(f"| {corner} |")]
        self.assertEqual(len(hits), 1, text)
        return hits[0]

    def written(self, case):
        shutil.rmtree(self.out, ignore_errors=True)
        write_run(self.out, case)
        rc, out, err = self.write()
        self.assertEqual(rc, 0, err)
        return out

    def failed(self, *needles):
        rc, _, err = self.write()
        self.assertEqual(rc, 1)
        for n in needles:
            self.assertIn(n, err)
        return err

    # ---- known answers -------------------------------------------------------
    def test_known_table(self):
        case = default_case()
        case["tt_rc_low"]["decode"][0.52] = (8, 8)
        case["fs_cold"]["margin"]["fg_min_v"] = -0.17
        case["sf_cold"]["margin"]["fg_over_vdd_v"] = 0.21
        case["ff_cold"]["stability"]["pm_mag2"] = 40.0
        out = self.written(case)
        self.assertEqual(self.line(3, "ss_cold"),
                         "| ss_cold | 9 | >= 9 of 9 | every mid level | met | 8 | >= 8 of 8 | every mid level | met |")
        self.assertEqual(self.line(3, "tt_rc_low"),
                         "| tt_rc_low | 8 | >= 9 of 9 | mid 0.52 | **missed** | 8 | >= 8 of 8"
                         " | every mid level | met |")
        self.assertEqual(self.line(4, "ss_cold"),
                         "| ss_cold | 80.0 | MAG0, A 1, B 0.48 VDD | met | -0.1000 | U075, A 1, B 1 VDD, EV"
                         " | met | -0.0300 | U175, A 0, B 0 VDD, power-down | met |")
        self.assertIn("| -0.1700 | U075, A 1, B 1 VDD, EV | **met; inside the 50 mV headroom** |",
                      self.line(4, "fs_cold"))
        self.assertIn("| 0.2100 | U175, A 0, B 0 VDD, power-down | **missed** |",
                      self.line(4, "sf_cold"))
        self.assertEqual(self.line(5, "ss_cold"),
                         "| ss_cold | 90.0 | EA | met | 18.5 | MAG0 from VDD | met |")
        self.assertEqual(self.line(5, "ff_cold"),
                         "| ff_cold | 40.0 | MAG2 | **missed** | 18.5 | MAG0 from VDD | met |")
        self.assertEqual(self.line(2, "ss_cold"),
                         "| ss_cold | ss | 1.62 V | -40 C | high | " + dict(cx.CROSSINGS)["ss_cold"] + " |")
        text = self.doc.read_text()
        self.assertIn("| tree | commit abc1234, with local changes (1 paths: ip/x.spice) |", text)
        self.assertIn("| figures from | ls_lsb_path from its extracted layout in margin, decode;"
                      " every other block from its schematic", text)
        self.assertIn("Every run gave every figure.", text)
        self.assertIn("| ff_cold | stability | pm_deg | 40 | MAG2 | missed |", text)
        self.assertEqual(out.count(": missed") + out.count("headroom"), 4, out)

    def test_margin_limit(self):
        case = default_case()
        case["ss_hot"]["margin"]["worst_mv"] = 29.9
        self.written(case)
        self.assertIn("| ss_hot | 29.9 | MAG0, A 1, B 0.48 VDD | **missed** |", self.line(4, "ss_hot"))

    # ---- worst in both orders --------------------------------------------------
    def test_worst_stage_both_orders(self):
        for first, second in (("u025", "mag1"), ("mag1", "u025")):
            with self.subTest(lowest=first):
                case = default_case()
                case["tt_rc_high"]["stability"][f"pm_{first}"] = 60.0
                case["tt_rc_high"]["stability"][f"pm_{second}"] = 61.0
                case["tt_rc_high"]["startup"][f"settle_{first}_lo"] = 250.0
                case["tt_rc_high"]["startup"][f"settle_{second}_hi"] = 249.0
                self.written(case)
                self.assertEqual(self.line(5, "tt_rc_high"),
                                 f"| tt_rc_high | 60.0 | {first.upper()} | met | 250.0 |"
                                 f" {first.upper()} from VSS | met |")

    def test_worst_decode_both_orders(self):
        for low, high in ((0.48, 0.52), (0.52, 0.48)):
            with self.subTest(low=low):
                case = default_case()
                case["ff_hot_1v62"]["decode"][low] = (7, 6)
                case["ff_hot_1v62"]["decode"][high] = (8, 7)
                self.written(case)
                self.assertEqual(self.line(3, "ff_hot_1v62"),
                                 f"| ff_hot_1v62 | 7 | >= 9 of 9 | mid {low:.2f} | **missed** | 6"
                                 f" | >= 8 of 8 | mid {low:.2f} | **missed** |")

    # ---- faults of the input ---------------------------------------------------
    def test_missing_netlists(self):
        write_run(self.out, default_case())
        shutil.rmtree(self.out / "tt_rc_low" / "startup" / "netlists")
        self.failed("tt_rc_low startup", "no netlist")

    def test_missing_figure_in_log(self):
        write_run(self.out, default_case())
        log = self.out / "ss_hot" / "stability" / "spec" / "stability" / "ss_hot" / "run.log"
        log.write_text("".join(ln + "\n" for ln in log.read_text().splitlines()
                               if not ln.startswith("pm_mag1")))
        self.failed("ss_hot stability", "pm_mag1")
        self.assertIn("| ss_hot | no figure |  | **failed** |", self.line(5, "ss_hot"))

    def test_crashed_run(self):
        write_run(self.out, default_case())
        folder = self.out / "tt_rc_low" / "decode" / "spec"
        values = folder / "values.csv"
        values.write_text("".join(ln + "\n" for ln in values.read_text().splitlines()
                                  if "mid=0.52" not in ln))
        (self.out / "tt_rc_low" / "decode.log").write_text(
            "row decode, not measured: 1 of 2 runs gave no value: ngspice: Error: x\n")
        err = self.failed("tt_rc_low decode", "1 values of row decode, not 2", "signoff: 1 of 2 runs gave no value")
        self.assertIn("ngspice", err)
        self.assertIn("| tt_rc_low | no figure |", self.line(3, "tt_rc_low"))
        self.assertIn("| tt_rc_low | decode |", self.doc.read_text().split("## 6.")[1])

    def test_garbled_log_line(self):
        write_run(self.out, default_case())
        log = self.out / "ff_cold" / "startup" / "spec" / "startup" / "ff_cold" / "run.log"
        log.write_text(log.read_text().replace("settle_sgn_hi = 1", "settle_sgn_hi = x1"))
        self.failed("ff_cold startup", "not a number")

    def test_garbled_values_line(self):
        for bad in ("az_stability,sf_cold,89.3,deg", "az_stability,sf_cold,abc,deg,schematic",
                    "az_stability,sf_cold,nan,deg,schematic"):
            with self.subTest(bad=bad):
                shutil.rmtree(self.out, ignore_errors=True)
                write_run(self.out, default_case())
                (self.out / "sf_cold" / "stability" / "spec" / "values.csv").write_text(
                    "row,where,value,unit,netlist\n" + bad + "\n")
                self.failed("sf_cold stability", "values.csv")

    def test_garbled_place_line(self):
        case = default_case()
        case["ss_cold"]["margin"]["fg_max"] = "U175, pins 0 7, EV"
        write_run(self.out, case)
        self.failed("ss_cold margin", "fg_max at stage")

    def test_place_without_phase(self):
        case = default_case()
        case["ss_cold"]["margin"]["fg_min"] = "U075, pins 3 3"
        write_run(self.out, case)
        self.failed("ss_cold margin", "phase")

    def test_log_and_values_disagree(self):
        write_run(self.out, default_case())
        values = self.out / "tt_rc_high" / "stability" / "spec" / "values.csv"
        values.write_text(values.read_text().replace("90.0000", "91.0000"))
        self.failed("tt_rc_high stability", "differs")

    def test_missing_folder(self):
        write_run(self.out, default_case())
        shutil.rmtree(self.out / "ss_hot" / "margin")
        self.failed("ss_hot margin", "missing")
        self.assertIn("| ss_hot | no figure |", self.line(4, "ss_hot"))

    def test_missing_record(self):
        write_run(self.out, default_case())
        (self.out / "fs_cold" / "startup.json").unlink()
        self.failed("fs_cold startup", "did not start or end")

    def test_missing_run(self):
        self.out.mkdir()
        self.failed("run.json")
        self.assertFalse(self.doc.exists())

    def test_missing_corner_in_config(self):
        write_run(self.out, default_case())
        self.config.write_text(self.config.read_text().replace('name = "ff_cold"', 'name = "other"'))
        self.failed()
        self.assertFalse(self.doc.exists())

    def test_runs_of_row(self):
        self.assertEqual(cx.runs_of_row({"at": {"temp": [-40, 27, 125], "mid": [0.48, 0.52]}}), 2)
        self.assertEqual(cx.runs_of_row({}), 1)
        self.assertEqual(cx.runs_of_row({"at": {"temp": [-40, 125]}}), 1)


if __name__ == "__main__":
    unittest.main()
