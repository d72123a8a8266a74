# ==============================================================================
# test_margin.py: the margin script on known floating-gate sums
# ==============================================================================
# Inputs: fg.data written by write_case() in a temporary folder; every
# breakpoint a sample, so linear interpolation is exact.

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "margin.py"
sys.path.insert(0, str(ROOT))

from model import weights as w  # noqa: E402

STAGES = [s.name for s in w.TABLE]
US = 1e-6

# Phase lines (time in us, level in VDD). az: first fall 1.000..1.010 (0.9 VDD at
# 1.001, 0.5 VDD at 1.005), closes again 1.400, falls a second time 1.600.
# ev: rises 1.050..1.060 (0.5 VDD at 1.055), falls 1.450. lat: a pulse at the
# start (high at t = 0, falls 0.100..0.110) that is no latch window, since lat
# has not risen; then rises 1.250..1.260 (0.5 VDD at 1.255), falls 1.350..1.360
# (0.5 VDD at 1.355).
AZ = [(0, 1), (1.000, 1), (1.010, 0), (1.400, 0), (1.410, 1), (1.600, 1), (1.610, 0), (2.0, 0)]
EV = [(0, 0), (1.050, 0), (1.060, 1), (1.450, 1), (1.460, 0), (2.0, 0)]
LAT = [(0, 1), (0.100, 1), (0.110, 0), (1.250, 0), (1.260, 1), (1.350, 1), (1.360, 0), (2.0, 0)]
# en: the decoder wakes at 0.050..0.060 (0.5 VDD at 0.055) and sleeps after power-down.
EN = [(0, 0), (0.050, 0), (0.060, 1), (1.680, 1), (1.690, 0), (2.0, 0)]
WINDOW = 2.0  # us between decodes
T_AZ, T_LAT, T_EV = 1.001, 1.355, 1.055
Q = 0.010     # V: FG kick while az falls (1.000..1.010), a loss for a rising FG
DRIFT = 0.020  # V: FG keeps moving during LAT, 1.200..1.400


def sign(ia, ib, stage):
    f, _ = w.evaluate(w.LEVELS[ia], w.LEVELS[ib])
    return 1.0 if f[stage] > 0 else -1.0


def fg_points(ia, ib, k, stage, m, vdd):
    """FG of one stage: trip, kick at AZ off, step of m (V) the right way in EV, drift in LAT,
    back to a new trip when AZ closes again, down to near VSS at power-down."""
    s = sign(ia, ib, stage)
    trip = 0.45 * vdd + 0.003 * k + 0.001 * (4 * ia + ib)
    trip2 = trip + 0.05
    return [(0, trip), (0.500, trip), (1.000, trip), (1.010, trip - Q), (1.060, trip - Q),
            (1.100, trip - Q - s * m), (1.200, trip - Q - s * m),
            (1.400, trip - Q - s * (m + DRIFT)), (1.410, trip2), (1.600, trip2),
            (1.650, trip2 - 0.2), (1.700, 0.02), (2.0, 0.02)]


def with_spike(points, t0, v):
    """Add a narrow spike to v at t0 (us) on a piecewise-linear curve."""
    t = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    base = lambda x: float(np.interp(x, t, y))  # noqa: E731
    extra = [(t0 - 0.005, base(t0 - 0.005)), (t0, v), (t0 + 0.005, base(t0 + 0.005))]
    return sorted([p for p in points if abs(p[0] - t0) > 0.005] + extra)


def expected_margin_mv(points, ia, ib, stage):
    t = [p[0] for p in points]
    y = [p[1] for p in points]
    return sign(ia, ib, stage) * (np.interp(T_AZ, t, y) - np.interp(T_LAT, t, y)) * 1e3


def write_case(folder, vdd=1.8, steps=None, spikes=(), names=None, decodes=None):
    """Write fg.data; return the expected margins {(ia, ib, stage): mV}.

    steps: {(ia, ib, stage): FG step in V} (default 0.1 V + 1 mV a stage).
    spikes: [(ia, ib, stage, t_us within its decode, v)]. names: header names of
    the columns. decodes: how many of the sixteen to write (default all).
    """
    steps = steps or {}
    expect = {}
    cols = names or (["time", "en", "az", "ev", "lat"] + [f"fg_{n.lower()}" for n in STAGES])
    states = [(ia, ib) for ia in range(4) for ib in range(4)][:decodes]
    blocks = []
    for k, (ia, ib) in enumerate(states):
        curves = [[(t, v * vdd) for t, v in c] for c in (EN, AZ, EV, LAT)]
        for j, n in enumerate(STAGES):
            m = steps.get((ia, ib, n), 0.100 + 0.001 * j)
            pts = fg_points(ia, ib, j, n, m, vdd)
            for sa, sb, sn, t0, v in spikes:
                if (sa, sb, sn) == (ia, ib, n):
                    pts = with_spike(pts, t0, v)
            expect[(ia, ib, n)] = expected_margin_mv(pts, ia, ib, n)
            curves.append(pts)
        grid = set(np.round(np.arange(0.0, WINDOW, 0.0031), 6))
        for c in curves:
            grid |= {p[0] for p in c}
        last = k == len(states) - 1
        tt = np.array(sorted(x for x in grid if x < WINDOW or last))
        rows = [(tt + k * WINDOW) * US] + [np.interp(tt, [p[0] for p in c], [p[1] for p in c])
                                           for c in curves]
        blocks.append(rows)
    with open(Path(folder) / "fg.data", "w") as fh:
        fh.write(" " + "".join(f"{n:<16s}" for n in cols) + "\n")
        for rows in blocks:
            for row in zip(*rows):
                fh.write(" " + " ".join(f"{x: .12e}" for x in row) + "\n")
    return expect


def run(folder, vdd="1.8", env_extra=None, drop=()):
    env = dict(os.environ)
    env["SIGNOFF_DIR"] = str(folder)
    if vdd is None:
        env.pop("SIGNOFF_VDD", None)
    else:
        env["SIGNOFF_VDD"] = vdd
    for k in drop:
        env.pop(k, None)
    env.update(env_extra or {})
    r = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                       env=env, cwd=str(ROOT))
    figures = {}
    for ln in r.stdout.splitlines():
        if "=" in ln:
            k, _, v = ln.partition("=")
            figures[k.strip()] = float(v)
    return r, figures


class Known(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def check(self, expect, figures, r, vdd=1.8):
        self.assertEqual(r.returncode, 0, r.stderr)
        for n in STAGES:
            want = min(v for (ia, ib, s), v in expect.items() if s == n)
            self.assertAlmostEqual(figures[f"worst_{n.lower()}_mv"], want, delta=0.002, msg=n)
        (ia, ib, n), want = min(expect.items(), key=lambda kv: kv[1])
        self.assertAlmostEqual(figures["worst_mv"], want, delta=0.002)
        self.assertIn(f"worst at stage {n}, pins {ia} {ib}", r.stdout)

    def test_known_steps(self):
        expect = write_case(self.dir)
        r, fig = run(self.dir)
        self.check(expect, fig, r)
        # Typed-in answers: the stage's step m, plus the kick Q for a falling FG
        # (s = +1: FG(t_az) = trip - Q/10 lies above the kicked level) or minus it for
        # a rising one, plus 0.775 of the drift in LAT (1.200..1.355 of 1.200..1.400).
        # EA at pins 0 0: f < 0, m = 100 mV: 100 - 9 + 15.5 = 106.5 mV.
        self.assertAlmostEqual(expect[(0, 0, "EA")], 106.5, delta=1e-6)
        self.assertAlmostEqual(expect[(3, 3, "EA")], 124.5, delta=1e-6)
        # The least of all: a rising FG of the smallest step, stage EA (100 mV).
        self.assertAlmostEqual(fig["worst_mv"], 106.5, delta=0.002)
        # lat rising (1.255) would give 0.275 of the drift, az at 0.5 VDD (1.005)
        # a kick of Q/2, az's second fall the new trip: all differ by > 3 mV.
        self.assertAlmostEqual(fig["worst_ea_mv"], 106.5, delta=0.002)
        self.assertAlmostEqual(fig["worst_mag0_mv"], 108 - 9 + 15.5, delta=0.002)

    def test_other_supply(self):
        expect = write_case(self.dir, vdd=1.62)
        r, fig = run(self.dir, vdd="1.62")
        self.check(expect, fig, r, vdd=1.62)

    def test_worst_in_both_orders(self):
        a, b = (1, 2, "MAG0"), (0, 0, "EA")
        for first, second in ((a, b), (b, a)):
            with self.subTest(worst=first):
                expect = write_case(self.dir, steps={first: 0.030, second: 0.050})
                r, fig = run(self.dir)
                self.check(expect, fig, r)
                self.assertIn(f"worst at stage {first[2]}, pins {first[0]} {first[1]}",
                              r.stdout)
                self.assertAlmostEqual(fig[f"worst_{first[2].lower()}_mv"], expect[first],
                                       delta=0.002)
                self.assertAlmostEqual(fig[f"worst_{second[2].lower()}_mv"], expect[second],
                                       delta=0.002)

    def test_wrong_decision_is_negative(self):
        # SGN at pins 3 3 moves 40 mV the wrong way.
        expect = write_case(self.dir, steps={(3, 3, "SGN"): -0.040})
        r, fig = run(self.dir)
        self.check(expect, fig, r)
        # s = +1 (f = 7): Q * 0.9 - 40 + 0.775 * DRIFT = 9 - 40 + 15.5 mV
        self.assertAlmostEqual(fig["worst_mv"], -15.5, delta=0.002)
        self.assertIn("worst at stage SGN, pins 3 3", r.stdout)

    def test_fg_range(self):
        spikes = [(2, 1, "U075", 1.500, -0.150),       # power-down, in the window
                  (0, 3, "U175", 1.300, 1.8 + 0.070),  # EV, in the window
                  (1, 1, "EA", 0.500, -0.400),         # before EV: not counted
                  (3, 0, "MAG1", 1.030, 1.8 + 0.400)]  # after AZ off, before EV: not counted
        expect = write_case(self.dir, spikes=spikes)
        r, fig = run(self.dir)
        self.check(expect, fig, r)
        self.assertAlmostEqual(fig["fg_min_v"], -0.150, delta=1e-4)
        self.assertAlmostEqual(fig["fg_max_v"], 1.870, delta=1e-4)
        self.assertAlmostEqual(fig["fg_over_vdd_v"], 0.070, delta=1e-4)
        self.assertIn("fg_min at stage U075, pins 2 1, power-down", r.stdout)
        self.assertIn("fg_max at stage U175, pins 0 3, EV", r.stdout)

    def test_fg_extremes_in_both_orders(self):
        low = [(1, 2, "SGN", 1.300), (2, 0, "MAG2", 1.550)]     # EV, power-down
        high = [(3, 1, "U025", 1.550), (0, 2, "MAG0", 1.300)]  # power-down, EV
        for swap in (False, True):
            with self.subTest(swap=swap):
                lv, hv = (-0.120, -0.100), (0.090, 0.060)
                if swap:
                    lv, hv = lv[::-1], hv[::-1]
                spikes = [p + (v,) for p, v in zip(low, lv)]
                spikes += [p + (1.8 + v,) for p, v in zip(high, hv)]
                write_case(self.dir, spikes=spikes)
                r, fig = run(self.dir)
                self.assertEqual(r.returncode, 0, r.stderr)
                self.assertAlmostEqual(fig["fg_min_v"], -0.120, delta=1e-4)
                self.assertAlmostEqual(fig["fg_over_vdd_v"], 0.090, delta=1e-4)
                if swap:
                    self.assertIn("fg_min at stage MAG2, pins 2 0, power-down", r.stdout)
                    self.assertIn("fg_max at stage MAG0, pins 0 2, EV", r.stdout)
                else:
                    self.assertIn("fg_min at stage SGN, pins 1 2, EV", r.stdout)
                    self.assertIn("fg_max at stage U025, pins 3 1, power-down", r.stdout)

    def test_fg_range_without_spikes(self):
        write_case(self.dir)
        r, fig = run(self.dir)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertAlmostEqual(fig["fg_min_v"], 0.02, delta=1e-4)    # power-down level
        # highest: MAG0 at pins 3 3 (f < 0, FG rises) at the end of LAT's drift:
        # trip 0.81 + 0.024 + 0.015, - Q, + its step 0.108, + DRIFT
        self.assertAlmostEqual(fig["fg_max_v"], 0.849 - 0.010 + 0.108 + 0.020, delta=1e-4)
        self.assertAlmostEqual(fig["fg_over_vdd_v"], 0.967 - 1.8, delta=1e-4)
        self.assertIn("fg_max at stage MAG0, pins 3 3, EV", r.stdout)

    def test_vector_names(self):
        names = ["time", "v(en)", "v(az)", "v(ev)", "v(lat)"] + [f"v(fg_{n.lower()})" for n in STAGES]
        expect = write_case(self.dir, names=names)
        r, fig = run(self.dir)
        self.check(expect, fig, r)


class Faults(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)
        write_case(self.dir)
        self.file = self.dir / "fg.data"

    def tearDown(self):
        self.tmp.cleanup()

    def fails(self, names_file=True, **kw):
        r, fig = run(self.dir, **kw)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(fig, {}, r.stdout)
        self.assertFalse(re.search(r"=", r.stdout), r.stdout)
        if names_file:
            self.assertIn("fg.data", r.stderr)
        return r

    def lines(self):
        return self.file.read_text().splitlines(keepends=True)

    def set_column(self, name, fn):
        rows = [ln.split() for ln in self.lines()]
        j = rows[0].index(name)
        for i, row in enumerate(rows[1:], start=1):
            row[j] = fn(float(row[j]), i)
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))

    def test_missing_file(self):
        self.file.unlink()
        self.fails()

    def test_empty_file(self):
        self.file.write_text("")
        self.fails()

    def test_header_only(self):
        self.file.write_text(self.lines()[0])
        self.fails()

    def test_truncated_row(self):
        ln = self.lines()
        with self.subTest(cut="mid-file, inside a row"):
            self.file.write_text("".join(ln[:len(ln) // 2]) + ln[len(ln) // 2][:40])
            self.fails()
        with self.subTest(cut="last row short of fields"):
            self.file.write_text("".join(ln[:-1]) + ln[-1][:60] + "\n")
            self.fails()

    def test_ends_before_power_down(self):
        # Cut the last decode (pins 3 3, from 30 us) at a row boundary after its
        # LAT (1.36 us) but before its ev falls (1.45 us).
        ln = self.lines()
        keep = [x for x in ln[1:] if float(x.split()[0]) <= 31.42e-6]
        self.file.write_text(ln[0] + "".join(keep))
        r = self.fails()
        self.assertIn("pins 3 3", r.stderr)

    def test_fifteen_decodes(self):
        write_case(self.dir, decodes=15)
        r = self.fails()
        self.assertIn("15 decodes", r.stderr)

    def test_seventeen_decodes(self):
        # One more rise of en inside the last decode's idle tail.
        rows = [ln.split() for ln in self.lines()]
        j = rows[0].index("en")
        for row in rows[1:]:
            if 31.80e-6 <= float(row[0]) <= 31.90e-6:
                row[j] = f"{1.8:.12e}"
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))
        r = self.fails()
        self.assertIn("17 decodes", r.stderr)

    def test_fault_named_by_decode(self):
        # az stays high in the decode at pins 2 1 (18..20 us) only.
        rows = [ln.split() for ln in self.lines()]
        j = rows[0].index("az")
        for row in rows[1:]:
            if 18e-6 <= float(row[0]) < 20e-6:
                row[j] = f"{1.8:.12e}"
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))
        r = self.fails()
        self.assertIn("pins 2 1", r.stderr)

    def test_missing_column(self):
        rows = [ln.split() for ln in self.lines()]
        j = rows[0].index("fg_mag1")
        self.file.write_text("".join(" " + " ".join(r[:j] + r[j + 1:]) + "\n" for r in rows))
        r = self.fails()
        self.assertIn("fg_mag1", r.stderr)

    def test_not_a_number(self):
        for bad in ("abc", "nan", "1.2.3"):
            with self.subTest(bad=bad):
                write_case(self.dir)
                ln = self.lines()
                f = ln[100].split()
                f[5] = bad
                ln[100] = " " + " ".join(f) + "\n"
                self.file.write_text("".join(ln))
                self.fails()

    def test_no_az_fall(self):
        self.set_column("az", lambda v, i: f"{1.8:.12e}")
        self.fails()

    def test_no_lat_fall(self):
        # lat rises at 1.25 us and stays high to the end.
        self.set_column("lat", lambda v, i: f"{v:.12e}")
        rows = [ln.split() for ln in self.lines()]
        j = rows[0].index("lat")
        for row in rows[1:]:
            if float(row[0]) >= 1.26e-6:
                row[j] = f"{1.8:.12e}"
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))
        self.fails()

    def test_no_lat_rise(self):
        self.set_column("lat", lambda v, i: f"{0.0:.12e}")
        self.fails()

    def test_vdd_unset(self):
        self.fails(names_file=False, vdd=None)

    def test_vdd_not_a_number(self):
        r = self.fails(names_file=False, vdd="1.8V")
        self.assertIn("SIGNOFF_VDD", r.stderr)

    def test_dir_unset(self):
        self.fails(names_file=False, drop=("SIGNOFF_DIR",))


if __name__ == "__main__":
    unittest.main()
