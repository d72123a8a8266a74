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



# ==============================================================================
# Three pins: states named by the deck's straps, count by its ndec column
# ==============================================================================
STAGES3 = [s.name for s in w.TABLE3]
BUSES3 = ["bus_a_l", "bus_a_h", "bus_b_l", "bus_b_h", "bus_c_l", "bus_c_h"]
# bus error at AZ open (pin less bus, V) in decode 3 3 3, per bus in BUSES3 order;
# the bus closes on its pin linearly from twice that at 0.950 us to none at 1.050 us
RES = [0.0015, 0.0009, 0.0004, 0.0022, 0.0003, -0.0011]


def sign3(st, stage):
    f, _ = w.evaluate(*(w.LEVELS[i] for i in st), table=w.TABLE3)
    return 1.0 if f[stage] > 0 else -1.0


def fg_points3(st, k, stage, m, vdd):
    s = sign3(st, stage)
    trip = 0.45 * vdd + 0.002 * k + 0.0005 * (16 * st[0] + 4 * st[1] + st[2])
    trip2 = trip + 0.05
    return [(0, trip), (0.500, trip), (1.000, trip), (1.010, trip - Q), (1.060, trip - Q),
            (1.100, trip - Q - s * m), (1.200, trip - Q - s * m),
            (1.400, trip - Q - s * (m + DRIFT)), (1.410, trip2), (1.600, trip2),
            (1.650, trip2 - 0.2), (1.700, 0.02), (2.0, 0.02)]


def expected3(points, st, stage):
    t = [p[0] for p in points]
    y = [p[1] for p in points]
    return sign3(st, stage) * (np.interp(T_AZ, t, y) - np.interp(T_LAT, t, y)) * 1e3


def bus_points(level, err):
    """A bus closing on its strap's level: err (V) short of it at AZ open (1.001 us),
    twice that at 0.952 us, none at 1.050 us; 8 % less at 0.5 VDD of az (1.005 us)."""
    return [(0, 0.0), (0.900, 0.0), (0.952, level - 2 * err), (1.001, level - err),
            (1.050, level), (1.450, level), (1.460, 0.0), (2.0, 0.0)]


def write_case3(folder, states, vdd=1.8, steps=None, spikes=(), drop=(), ndec=None,
                names=None, res=RES):
    """fg.data of three-pin decodes in the order of `states` (level indices);
    return the expected margins {(state, stage): mV}. Default step of stage j in
    decode k: 100 + j + 0.05 k mV, so that no two states tie."""
    steps = steps or {}
    expect = {}
    cols = ["time", "en", "az", "ev", "lat", "ndec", "pin_a", "pin_b", "pin_c"] + BUSES3
    cols += [f"fg_{n.lower()}" for n in STAGES3]
    blocks = []
    for k, st in enumerate(states):
        curves = [[(t, v * vdd) for t, v in c] for c in (EN, AZ, EV, LAT)]
        curves.append([(0, len(states) if ndec is None else ndec), (2.0, len(states) if ndec is None else ndec)])
        lv = [w.LEVELS[i] * vdd for i in st]
        curves += [[(0, x), (2.0, x)] for x in lv]
        for j, b in enumerate(BUSES3):
            err = res[j] if st == (3, 3, 3) else 0.0005
            curves.append(bus_points(lv[j // 2], err))
        for j, n in enumerate(STAGES3):
            m = steps.get((st, n), 0.100 + 0.001 * j + 0.00005 * k)
            pts = fg_points3(st, j, n, m, vdd)
            for sst, sn, t0, v in spikes:
                if (sst, sn) == (st, n):
                    pts = with_spike(pts, t0, v)
            expect[(st, n)] = expected3(pts, st, n)
            curves.append(pts)
        grid = set(np.round(np.arange(0.0, WINDOW, 0.0031), 6))
        for c in curves:
            grid |= {p[0] for p in c}
        last = k == len(states) - 1
        tt = np.array(sorted(x for x in grid if x < WINDOW or last))
        rows = [(tt + k * WINDOW) * US] + [np.interp(tt, [p[0] for p in c], [p[1] for p in c])
                                           for c in curves]
        blocks.append(rows)
    keep = [i for i, c in enumerate(cols) if c not in drop]
    head = names or [cols[i] for i in keep]
    with open(Path(folder) / "fg.data", "w") as fh:
        fh.write(" " + "".join(f"{n:<16s}" for n in head) + "\n")
        for rows in blocks:
            for row in zip(*rows):
                fh.write(" " + " ".join(f"{row[i]: .12e}" for i in keep) + "\n")
    return expect


def run3(folder, vdd="1.8", args=("--pins", "3")):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    r = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                       env=env, cwd=str(ROOT))
    figures = {}
    for ln in r.stdout.splitlines():
        if "=" in ln:
            k, _, v = ln.partition("=")
            figures[k.strip()] = float(v)
    return r, figures


A1 = [(1, b, c) for b in range(4) for c in range(4)]           # a nominal run, pin A at 0.48
HARDISH = [(3, 3, 3), (0, 0, 2), (1, 1, 1), (2, 3, 0), (0, 1, 1)]  # any order, as a deck lists them


class Known3(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def check(self, expect, figures, r):
        self.assertEqual(r.returncode, 0, r.stderr)
        for n in STAGES3:
            (st, _), want = min(((k, v) for k, v in expect.items() if k[1] == n),
                                key=lambda kv: kv[1])
            self.assertAlmostEqual(figures[f"worst_{n.lower()}_mv"], want, delta=0.002, msg=n)
            self.assertIn(f"worst_{n.lower()} at pins {' '.join(map(str, st))}\n", r.stdout)
        (st, n), want = min(expect.items(), key=lambda kv: kv[1])
        self.assertAlmostEqual(figures["worst_mv"], want, delta=0.002)
        self.assertIn(f"worst at stage {n}, pins {' '.join(map(str, st))}\n", r.stdout)

    def test_known_steps(self):
        expect = write_case3(self.dir, A1)
        r, fig = run3(self.dir)
        self.check(expect, fig, r)
        # Typed-in answers: m + 15.5 (drift) - 9 (kick) for a rising FG (f < 0),
        # m + 15.5 + 9 for a falling one. B025 at 1 0 0 (decode 0): f = 4 xB - 1 < 0,
        # m = 100 mV; at 1 3 0 (decode 12) f > 0, m = 100.6 mV.
        self.assertAlmostEqual(expect[((1, 0, 0), "B025")], 106.5, delta=1e-6)
        self.assertAlmostEqual(expect[((1, 3, 0), "B025")], 125.1, delta=1e-6)
        self.assertAlmostEqual(fig["worst_b025_mv"], 106.5, delta=0.002)
        # MAG0 (j = 16) rises first at 1 0 0: m = 116 mV
        self.assertAlmostEqual(fig["worst_mag0_mv"], 116 - 9 + 15.5, delta=0.002)
        self.assertIn("worst_mag0 at pins 1 0 0\n", r.stdout)
        self.assertAlmostEqual(fig["worst_mv"], 106.5, delta=0.002)
        self.assertIn("worst at stage B025, pins 1 0 0\n", r.stdout)
        self.assertNotIn("res_mv", fig)   # no decode at 3 3 3

    def test_other_supply(self):
        expect = write_case3(self.dir, A1, vdd=1.62)
        r, fig = run3(self.dir, vdd="1.62")
        self.check(expect, fig, r)

    def test_states_read_from_straps(self):
        expect = write_case3(self.dir, HARDISH, steps={((2, 3, 0), "MAG1"): 0.031})
        r, fig = run3(self.dir)
        self.check(expect, fig, r)
        # MAG1 at 2 3 0 (v = +2: |v| in {2, 3}, bit [f<0] set, so f < 0 and its FG
        # rises): 31 mV step + 15.5 drift - 9 kick
        self.assertEqual(sign3((2, 3, 0), "MAG1"), -1.0)
        self.assertAlmostEqual(fig["worst_mag1_mv"], 31 + 15.5 - 9, delta=0.002)
        self.assertIn("worst at stage MAG1, pins 2 3 0", r.stdout)

    def test_worst_in_both_orders(self):
        a, b = ((0, 0, 2), "MAG0"), ((1, 1, 1), "ABC125")
        for first, second in ((a, b), (b, a)):
            with self.subTest(worst=first):
                expect = write_case3(self.dir, HARDISH, steps={first: 0.030, second: 0.050})
                r, fig = run3(self.dir)
                self.check(expect, fig, r)
                st, n = first
                self.assertIn(f"worst at stage {n}, pins {' '.join(map(str, st))}", r.stdout)
                self.assertAlmostEqual(fig[f"worst_{n.lower()}_mv"], expect[first], delta=0.002)
                st2, n2 = second
                self.assertAlmostEqual(fig[f"worst_{n2.lower()}_mv"], expect[second],
                                       delta=0.002)

    def test_wrong_decision_is_negative(self):
        # SGN at 0 0 2 (v = -12, f > 0) moves 40 mV the wrong way: 9 - 40 + 15.5 mV
        self.assertEqual(sign3((0, 0, 2), "SGN"), 1.0)
        expect = write_case3(self.dir, HARDISH, steps={((0, 0, 2), "SGN"): -0.040})
        r, fig = run3(self.dir)
        self.check(expect, fig, r)
        self.assertAlmostEqual(fig["worst_mv"], -15.5, delta=0.002)
        self.assertIn("worst at stage SGN, pins 0 0 2", r.stdout)

    def test_residual(self):
        write_case3(self.dir, HARDISH)
        r, fig = run3(self.dir)
        self.assertEqual(r.returncode, 0, r.stderr)
        # the larger of each pin's two buses, magnitude, at AZ open (0.9 VDD of az)
        self.assertAlmostEqual(fig["res_a_mv"], 1.5, delta=0.002)
        self.assertAlmostEqual(fig["res_b_mv"], 2.2, delta=0.002)
        self.assertAlmostEqual(fig["res_c_mv"], 1.1, delta=0.002)
        self.assertAlmostEqual(fig["res_mv"], 2.2, delta=0.002)
        self.assertIn("res_a on bus bus_a_l, pins 3 3 3, AZ open", r.stdout)
        self.assertIn("res_b on bus bus_b_h, pins 3 3 3, AZ open", r.stdout)
        self.assertIn("res_c on bus bus_c_h, pins 3 3 3, AZ open", r.stdout)

    def test_residual_buses_in_both_orders(self):
        for res, pin_a in (([0.0030, 0.0010] + RES[2:], ("bus_a_l", 3.0)),
                           ([0.0010, -0.0030] + RES[2:], ("bus_a_h", 3.0))):
            with self.subTest(res=res[:2]):
                write_case3(self.dir, HARDISH, res=res)
                r, fig = run3(self.dir)
                self.assertEqual(r.returncode, 0, r.stderr)
                self.assertAlmostEqual(fig["res_a_mv"], pin_a[1], delta=0.002)
                self.assertAlmostEqual(fig["res_mv"], 3.0, delta=0.002)
                self.assertIn(f"res_a on bus {pin_a[0]}, pins 3 3 3", r.stdout)

    def test_fg_extremes_in_both_orders(self):
        low = [((1, 1, 1), "ABC075", 1.300), ((2, 3, 0), "MAG2", 1.550)]    # EV, power-down
        high = [((0, 0, 2), "BC175", 1.550), ((3, 3, 3), "MAG0", 1.300)]   # power-down, EV
        for swap in (False, True):
            with self.subTest(swap=swap):
                lv, hv = (-0.120, -0.100), (0.090, 0.060)
                if swap:
                    lv, hv = lv[::-1], hv[::-1]
                spikes = [p + (v,) for p, v in zip(low, lv)]
                spikes += [p + (1.8 + v,) for p, v in zip(high, hv)]
                write_case3(self.dir, HARDISH, spikes=spikes)
                r, fig = run3(self.dir)
                self.assertEqual(r.returncode, 0, r.stderr)
                self.assertAlmostEqual(fig["fg_min_v"], -0.120, delta=1e-4)
                self.assertAlmostEqual(fig["fg_over_vdd_v"], 0.090, delta=1e-4)
                if swap:
                    self.assertIn("fg_min at stage MAG2, pins 2 3 0, power-down", r.stdout)
                    self.assertIn("fg_max at stage MAG0, pins 3 3 3, EV", r.stdout)
                else:
                    self.assertIn("fg_min at stage ABC075, pins 1 1 1, EV", r.stdout)
                    self.assertIn("fg_max at stage BC175, pins 0 0 2, power-down", r.stdout)

    def test_two_pin_reading_unchanged(self):
        # a two-pin file read as three pins fails; a three-pin one as two pins too
        write_case(self.dir)
        r, fig = run3(self.dir)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(fig, {})
        write_case3(self.dir, A1)
        r, fig = run(self.dir)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(fig, {})


class Faults3(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)
        self.file = self.dir / "fg.data"

    def tearDown(self):
        self.tmp.cleanup()

    def fails(self, *words, args=("--pins", "3")):
        r, fig = run3(self.dir, args=args)
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(fig, {}, r.stdout)
        self.assertFalse(re.search(r"=", r.stdout), r.stdout)
        for word in words:
            self.assertIn(word, r.stderr)
        return r

    def test_missing_columns(self):
        for name in ("ndec", "pin_c", "bus_b_h", "fg_mag3", "fg_b025"):
            with self.subTest(column=name):
                write_case3(self.dir, HARDISH, drop=(name,))
                self.fails("fg.data", name)

    def test_fewer_decodes_than_the_deck_runs(self):
        write_case3(self.dir, HARDISH, ndec=6)
        self.fails("fg.data", "5 decodes", "not 6")

    def test_more_decodes_than_the_deck_runs(self):
        write_case3(self.dir, HARDISH, ndec=4)
        self.fails("5 decodes", "not 4")

    def test_count_not_constant(self):
        write_case3(self.dir, HARDISH)
        rows = [ln.split() for ln in self.file.read_text().splitlines()]
        j = rows[0].index("ndec")
        rows[40][j] = f"{6.0:.12e}"
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))
        self.fails("ndec")

    def test_strap_off_level(self):
        # pin B at 0.50 VDD in the third decode: no pin level of the table
        write_case3(self.dir, HARDISH)
        rows = [ln.split() for ln in self.file.read_text().splitlines()]
        j = rows[0].index("pin_b")
        for row in rows[1:]:
            if 4.0e-6 <= float(row[0]) < 6.0e-6:
                row[j] = f"{0.9:.12e}"
        self.file.write_text("".join(" " + " ".join(r) + "\n" for r in rows))
        self.fails("decode 3", "pin B", "0.5000 VDD")

    def test_state_twice(self):
        write_case3(self.dir, HARDISH[:3] + [HARDISH[1]])
        self.fails("decode 4", "pins 0 0 2 a second time")

    def test_truncated(self):
        write_case3(self.dir, HARDISH)
        ln = self.file.read_text().splitlines(keepends=True)
        keep = [x for x in ln[1:] if float(x.split()[0]) <= 9.42e-6]
        self.file.write_text(ln[0] + "".join(keep))
        self.fails("power-down", "decode 5")

    def test_garbled(self):
        write_case3(self.dir, HARDISH)
        ln = self.file.read_text().splitlines(keepends=True)
        f = ln[200].split()
        f[7] = "1.2.3"
        ln[200] = " " + " ".join(f) + "\n"
        self.file.write_text("".join(ln))
        self.fails("not a number")

    def test_missing_file(self):
        self.fails("fg.data", "missing")

    def test_unknown_arguments(self):
        write_case3(self.dir, HARDISH)
        for args in (("--pins", "4"), ("--pins",), ("3",), ("--pins", "3", "extra")):
            with self.subTest(args=args):
                self.fails("arguments", args=args)



# ==============================================================================
# The three-pin decks: generated, and their straps run the states they name
# ==============================================================================
DECKS = ROOT / "tools" / "margin3_decks.py"
LEVEL_OF = {"0": 0, "{0.48*vdd}": 1, "{0.52*vdd}": 2, "{vdd}": 3, "{la*vdd}": "la"}


def source(text, name):
    """The text of one source line of a deck, continuations joined."""
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(name + " "))
    out = lines[i]
    for ln in lines[i + 1:]:
        if not ln.startswith("+"):
            break
        out += " " + ln[1:]
    return out.split(None, 3)[3]


def strap_level(src, t_us):
    """Level index of a strap source (DC or pwl) at t_us; 'la' for {la*vdd}."""
    if not src.startswith("pwl("):
        return LEVEL_OF[src.strip()]
    f = src[4:src.rindex(")")].split()
    pts = [(float(a.rstrip("u")) if a != "0" else 0.0, LEVEL_OF[b]) for a, b in zip(f[::2], f[1::2])]
    level = pts[0][1]
    for t, lv in pts:
        if t <= t_us:
            level = lv
    return level


class Decks3(unittest.TestCase):
    def test_decks_match_their_generator(self):
        r = subprocess.run([sys.executable, str(DECKS), "--check"], capture_output=True,
                           text=True, cwd=str(ROOT))
        self.assertEqual(r.returncode, 0, r.stderr)

    def states_run(self, name, la=None):
        text = (ROOT / "benches" / name).read_text()
        n = int(source(text, "vnd"))
        out = []
        for k in range(n):
            t_az = 0.137 + 3.0 * k + 1.45      # AZ opens 1.45 us after START
            st = tuple(strap_level(source(text, v), t_az) for v in ("va", "vb", "vc"))
            out.append(tuple(la if x == "la" else x for x in st))
        return out

    def test_nominal_runs_sixteen_at_each_a_level(self):
        got = self.states_run("margin3.sp", la="la")
        self.assertEqual(got, [("la", b, c) for b in range(4) for c in range(4)])
        text = (ROOT / "benches" / "margin3.sp").read_text()
        self.assertIn(".param la={ia<0.5?0:(ia<1.5?0.48:(ia<2.5?0.52:1))}", text)

    def test_full_runs_all_64(self):
        got = self.states_run("margin3_full.sp")
        self.assertEqual(got, [st[:3] for st in w.pin_states(w.TABLE3)])

    def test_hard_runs_the_states_its_row_names(self):
        got = self.states_run("margin3_hard.sp")
        named = "002 101 110 111 112 120 220 223 231 232 332".split()
        self.assertEqual(got, [tuple(int(c) for c in st) for st in named])
        toml = (ROOT / "signoff" / "lockstrap3.toml").read_text()
        self.assertIn(" ".join(named), toml)


if __name__ == "__main__":
    unittest.main()
