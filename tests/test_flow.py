# ==============================================================================
# test_flow.py: the flow script's report parsers on known reports
# ==============================================================================
# Inputs: tests/cases/flow/, typed in the format of the flow's own reports and
# of the script's per-corner STA sessions; garbled copies are made here.

import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def each_fails(test, parse, bad):
    """Every text of bad (what -> text) must make parse raise FlowError."""
    for what, text in bad.items():
        with test.subTest(what), test.assertRaises(flow.FlowError):
            parse(text)


class Sta(unittest.TestCase):

    def test_known_corners(self):
        self.assertEqual(flow.parse_sta(case("sta_slow.log")), (22.281, 0.933))
        self.assertEqual(flow.parse_sta(case("sta_fast.log")), (24.0722, 0.304))

    def test_negative_slack_kept_negative(self):
        text = case("sta_slow.log").replace("max 22.2810", "max -0.0420")
        self.assertEqual(flow.parse_sta(text), (-0.042, 0.933))

    def test_check_setup_not_clean_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unclocked"):
            flow.parse_sta(case("sta_unclocked.log"))

    def test_spef_not_read_fails(self):
        text = case("sta_fast.log").replace("Found 4 unannotated", "Found 85 unannotated")
        with self.assertRaisesRegex(flow.FlowError, "SPEF"):
            flow.parse_sta(text)
        text = case("sta_fast.log").replace("Found 0 partially", "Found 1 partially")
        with self.assertRaisesRegex(flow.FlowError, "SPEF"):
            flow.parse_sta(text)
        text = case("sta_fast.log").replace("one pin 5", "one pin 3")
        with self.assertRaisesRegex(flow.FlowError, "SPEF"):
            flow.parse_sta(text)

    def test_missing_or_garbled_fails(self):
        good = case("sta_fast.log")
        bad = {
            "no hold line":     good.replace("worst slack min 0.3040\n", ""),
            "no setup line":    good.replace("worst slack max 24.0722\n", ""),
            "garbled value":    good.replace("max 24.0722", "max 24.07.22"),
            "no path timed":    good.replace("min 0.3040", "min INF"),
            "huge value":       good.replace("min 0.3040", "min 1e+30"),
            "two setup lines":  good + "worst slack max 1.0000\n",
            "no check_setup":   good.replace("check_setup begin\n", ""),
            "no annotation":    good.replace("Found 4 unannotated drivers.\n", ""),
            "no lone count":    good.replace("nets with one pin 5\n", ""),
            "empty":            "",
        }
        each_fails(self, flow.parse_sta, bad)


class Worst(unittest.TestCase):

    def test_least_slack_both_orders(self):
        a = {"slow": (22.281, 0.933), "fast": (24.0722, 0.304)}
        b = {"fast": (24.0722, 0.304), "slow": (22.281, 0.933)}
        for per_corner in (a, b):
            self.assertEqual(flow.worst(per_corner, 0), ("slow", 22.281))
            self.assertEqual(flow.worst(per_corner, 1), ("fast", 0.304))

    def test_swapped_values_swap_corner(self):
        per_corner = {"slow": (24.0722, 0.304), "fast": (22.281, 0.933)}
        self.assertEqual(flow.worst(per_corner, 0), ("fast", 22.281))
        self.assertEqual(flow.worst(per_corner, 1), ("slow", 0.304))

    def test_negative_beats_larger_magnitude(self):
        per_corner = {"slow": (3.0, 0.2), "fast": (-0.5, -0.01)}
        self.assertEqual(flow.worst(per_corner, 0), ("fast", -0.5))
        self.assertEqual(flow.worst(per_corner, 1), ("fast", -0.01))

    def test_no_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst({}, 0)


class Route(unittest.TestCase):

    def setUp(self):
        self.metrics = json.loads(case("route_3drc_1ant.json"))
        self.log = case("route_3drc_1ant.log")

    def test_final_counts(self):
        # last DRC pass 3, last antenna check 1 (earlier 29 and 2)
        self.assertEqual(flow.parse_route(self.metrics, self.log), (3, 1))

    def test_missing_or_garbled_fails(self):
        for key in ("detailedroute__route__drc_errors",
                    "detailedroute__antenna__violating__nets"):
            for value in (None, -1, "0", 1.5, True):
                m = dict(self.metrics)
                if value is None:
                    del m[key]
                else:
                    m[key] = value
                with self.subTest(key=key, value=value), self.assertRaises(flow.FlowError):
                    flow.parse_route(m, self.log)

    def test_log_disagreeing_or_cut_fails(self):
        m = dict(self.metrics, **{"detailedroute__route__drc_errors": 29})
        with self.assertRaisesRegex(flow.FlowError, "disagrees"):
            flow.parse_route(m, self.log)
        cut = "\n".join(ln for ln in self.log.splitlines() if "ANT-0002" not in ln)
        with self.assertRaises(flow.FlowError):
            flow.parse_route(self.metrics, cut)
        with self.assertRaises(flow.FlowError):
            flow.parse_route(self.metrics, "")


class Derate(unittest.TestCase):

    def test_known(self):
        self.assertEqual(flow.parse_derate(case("final_derated.sdc")), (0.95, 1.05))

    def test_missing_or_short_fails(self):
        good = case("final_derated.sdc")
        bad = {
            "no late":   good.replace("set_timing_derate -late 1.0500\n", ""),
            "no early":  good.replace("set_timing_derate -early 0.9500\n", ""),
            "2 % late":  good.replace("-late 1.0500", "-late 1.0200"),
            "2 % early": good.replace("-early 0.9500", "-early 0.9800"),
            "swapped":   good.replace("-early 0.9500", "-early 1.0500")
                             .replace("-late 1.0500", "-late 0.9500"),
        }
        each_fails(self, flow.parse_derate, bad)


class MissingRun(unittest.TestCase):

    def test_empty_run_folder_fails(self):
        saved = flow.RUN
        with tempfile.TemporaryDirectory() as tmp:
            flow.RUN = Path(tmp)
            try:
                with self.assertRaisesRegex(flow.FlowError, "missing"):
                    flow.figures({"slow": "nokit_slow.lib", "fast": "nokit_fast.lib"})
            finally:
                flow.RUN = saved


class FlowSlack(unittest.TestCase):

    def test_known(self):
        m = {"finish__timing__setup__ws": 22.281, "finish__timing__hold__ws": 0.302717}
        self.assertEqual(flow.flow_slack(m), (22.281, 0.302717))

    def test_missing_or_garbled_fails(self):
        good = {"finish__timing__setup__ws": 22.281, "finish__timing__hold__ws": 0.302717}
        for key in good:
            for value in (None, "0.3", float("nan"), float("inf")):
                m = dict(good)
                if value is None:
                    del m[key]
                else:
                    m[key] = value
                with self.subTest(key=key, value=value), self.assertRaises(flow.FlowError):
                    flow.flow_slack(m)


if __name__ == "__main__":
    unittest.main()
