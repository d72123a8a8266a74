# ==============================================================================
# test_model.py: the margin model on hand-worked cases
# ==============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import margin as mm    # noqa: E402
from model import weights as w    # noqa: E402
import importlib.util             # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FF = 1e-15
VDD = 1.8
CU = 10 * FF

# ---- a small netlist: EA's array, the core, and a two-stage extracted path ----
NETLIST = """* The cells of bench model
* ls_arr_ea
.subckt ls_arr_ea FG A_L CP VSS
xa0 FG A_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xa1 FG A_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc0 FG CP sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_fg FG VSS 5f
cw_a_l A_L VSS 2.952f
.ends ls_arr_ea
* ls_fginv_pre
.subckt ls_fginv_core FG OUT AZ AZB EN ENB VDD VSS
xn OUT FG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xp OUT FG VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xsn FG AZ OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends ls_fginv_core
.subckt ls_fginv_pre FG D DB AZ AZB EV EVB EN ENB VDD VSS
xc FG OUT AZ AZB EN ENB VDD VSS ls_fginv_core
.ends ls_fginv_pre
* ls_lsb_path, extracted by Magic
.subckt ls_lsb_path PA_L PA_H PB_L PB_H CP CN AZ AZB EV EVB EN ENB D_U175 MAG0 VDD VSS
X1 fg_mag0 PA_L sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 fg_mag0 d_u075 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 VSS fg_mag0 xmag0_out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X5 xmag0_vp fg_mag0 xmag0_out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
Cw0 PA_L fg_mag0 3.5e-15
Cw1 EV fg_mag0 1e-17
Cw2 fg_mag0 VSS 1.1e-14
Cw3 fg_mag0 xmag0_out
+ 1.3e-16
.ends ls_lsb_path
* ls_msb_path, extracted by Magic
.subckt ls_msb_path PA_L PB_L PB_H CP AZ AZB EV EVB EN ENB D_U175 SGN MAG2 MAG1 VDD VSS
X1 fg_sgn PA_L sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 fg_sgn PB_H sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 VSS fg_sgn xsgn_out VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
X4 xsgn_vp fg_sgn xsgn_out VDD sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.9 as=0.2 ps=1.9 w=0.42 l=0.5
Cw0 PB_L fg_sgn 2e-16
Cw1 fg_sgn VSS 6.5e-15
.ends ls_msb_path
"""


def ea_caps(units=None, wire=None):
    """EA's FG with given units and wiring, unit 2 x 2 um."""
    return mm.FgCaps("EA", "ls_arr_ea", "ls_arr_ea", "fg", units or {"A_L": 4, "CP": 1},
                     (2.0, 2.0), wire if wire is not None else {"vss": 5 * FF}, ["xn", "xp"])


def blk(c_rise=60 * FF, c_fall=60 * FF, inj=-1e-3, pull_rise=-2e-3, pull_fall=1e-3):
    return mm.Block(0.8, inj, {"rise": c_rise, "fall": c_fall},
                    {"rise": pull_rise, "fall": pull_fall}, {"rise": 0.0, "fall": 0.0})


def quiet():
    return mm.Noise(0.0, 0.0)


# ------------------------------------------------------------------------------
# One stage worked by hand
# ------------------------------------------------------------------------------
class HandCase(unittest.TestCase):
    """EA: 4 units on A_L, 1 on CP, 10 fF each; 60 fF on the FG in all."""

    def test_falling_fg(self):
        # A at 0.48 VDD: A_L falls 0.864 V, CP rises 1.8 V.
        # q = 40 fF * -0.864 V + 10 fF * 1.8 V = -16.56 fC, FG falls:
        # dV = -1 mV + (-16.56 fC / 60 fF) + 1 mV = -276.0 mV; f > 0, margin +276.0 mV.
        mean, smm, sn, dv = mm.stage_margin("EA", ea_caps(), blk(), quiet(), CU, VDD, 27.0,
                                            {"A": 0.48, "B": 0.0}, {}, +1.0)
        self.assertAlmostEqual(dv, -0.276, places=9)
        self.assertAlmostEqual(mean, 0.276, places=9)
        # mismatch: sigma of a unit 10 fF * 0.47 % / 2.15 = 21.860 aF;
        # A_L: 4 * (21.860 aF * (-0.864 + 0.276) / 60 fF)^2, CP: (21.860 aF * 2.076 / 60 fF)^2
        su = 10e-15 * 0.0047 / 2.15
        var = 4 * (su * (-0.864 + 0.276) / 60e-15) ** 2 + (su * (1.8 + 0.276) / 60e-15) ** 2
        self.assertAlmostEqual(smm, math.sqrt(var), places=12)
        self.assertAlmostEqual(smm * 1e6, 869.30, places=1)       # uV
        # reset noise kT/C at 300.15 K on 60 fF: 262.81 uV
        self.assertAlmostEqual(sn * 1e6, 262.81, places=1)

    def test_rising_fg_takes_rise_terms(self):
        # A at VDD: q = 40 fF * -1.8 + 10 fF * 1.8 = -54 fC: falls. Pin at 0: q = +18 fC, rises:
        # dV = -1 mV + 18 fC / 50 fF - 2 mV = 357 mV; f = -1 < 0, margin +357 mV.
        mean, _, _, dv = mm.stage_margin("EA", ea_caps(), blk(c_rise=50 * FF), quiet(), CU,
                                         VDD, 27.0, {"A": 0.0, "B": 0.0}, {}, -1.0)
        self.assertAlmostEqual(dv, 0.357, places=9)
        self.assertAlmostEqual(mean, 0.357, places=9)

    def test_wiring_to_a_line_steps_with_it(self):
        # 5 fF of wiring from FG to A_L adds to its 40 fF: q = 45 fF * -0.864 + 18 fC = -20.88 fC
        c = ea_caps(wire={"vss": 5 * FF, "pa_l": 5 * FF})
        _, _, _, dv = mm.stage_margin("EA", c, blk(), quiet(), CU, VDD, 27.0,
                                      {"A": 0.48, "B": 0.0}, {}, +1.0)
        self.assertAlmostEqual(dv, -1e-3 - 20.88e-15 / 60e-15 + 1e-3, places=9)

    def test_pre_stage_line(self):
        # MAG0-like: a D line of 5 units; decision 1 moves it 0 -> VDD: q = +90 fC
        c = mm.FgCaps("MAG0", "x", "x", "fg", {"D_U075": 5}, (2.0, 2.0), {}, ["a", "b"])
        _, _, _, up = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0,
                                      {"A": 0.0, "B": 0.0}, {"U075": True}, -1.0)
        _, _, _, still = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0,
                                         {"A": 0.0, "B": 0.0}, {"U075": False}, -1.0)
        self.assertAlmostEqual(up, -1e-3 + 90e-15 / 60e-15 - 2e-3, places=9)
        self.assertAlmostEqual(still, -1e-3 + 0.0 - 2e-3, places=9)


class IdealTable(unittest.TestCase):
    """No parasitics, devices, injection or pull-back: the margins are the table's."""

    def test_every_stage(self):
        caps = {s.name: mm.FgCaps(s.name, "x", "x", "fg", dict(s.units()), (2.0, 2.0), {},
                                  ["a", "b"]) for s in w.TABLE}
        blocks = {s.name: blk(c_rise=w.ctot(s) * CU, c_fall=w.ctot(s) * CU, inj=0.0,
                              pull_rise=0.0, pull_fall=0.0) for s in w.TABLE}
        noises = {s.name: quiet() for s in w.TABLE}
        ms = mm.margins(caps, blocks, noises, CU, w.VDD_SLOW, 27.0)
        self.assertEqual(len(ms), 9 * 16)
        for s in w.TABLE:
            mine = [m for m in ms if m.stage == s.name]
            got = mm.worst(mine, lambda m: m.mean).mean
            self.assertAlmostEqual(got, w.ideal_margin_v(s), places=9, msg=s.name)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
# EA's drive: mid, then 0.2 0.4 -0.2 -0.4 -0.2 -0.4 VDD about it
EA_LINES = {"mpa_l": np.array([(0.9, 0.9 + k * VDD) for k in (0.2, 0.4, -0.2, -0.4, -0.2, -0.4)])}


def synth_steps(stage, caps, c_rise, c_fall, inj, pr, pf, vb=0.79, lines=EA_LINES):
    """Block-run readings of a stage with known capacitance and pull-back."""
    q = mm.block_steps(stage, caps, CU, lines)
    qev = mm.ev_charge(caps, VDD)
    fall = mm.FALL_PAIR.get(stage, (2, 3))
    rows = []
    for k in range(mm.DECODES):
        if k in mm.RISE_PAIR:
            dv = (q[k] + qev) / c_rise + pr
        elif k in fall:
            dv = (q[k] + qev) / c_fall + pf
        else:
            dv = -0.05
        rows.append((vb, vb + inj, vb + inj + dv))
    return np.array(rows)


class BlockCase(unittest.TestCase):
    def test_recovers_capacitance_and_pull(self):
        c = ea_caps()
        steps = synth_steps("EA", c, 61 * FF, 63 * FF, -0.8e-3, -0.6e-3, 0.25e-3)
        b = mm.block("EA", c, CU, VDD, steps, EA_LINES)
        self.assertAlmostEqual(b.trip, 0.79, places=12)
        self.assertAlmostEqual(b.inj, -0.8e-3, places=12)
        self.assertAlmostEqual(b.csum["rise"] / FF, 61.0, places=6)
        self.assertAlmostEqual(b.csum["fall"] / FF, 63.0, places=6)
        self.assertAlmostEqual(b.pull["rise"], -0.6e-3, places=9)
        self.assertAlmostEqual(b.pull["fall"], 0.25e-3, places=9)
        # the netlist holds 50 fF + 5 fF: the devices are the rest
        self.assertAlmostEqual(b.cdev["rise"] / FF, 6.0, places=6)

    def test_charge_from_line_steps(self):
        # EA's pin line steps 0.36 V in the first decode: 40 fF * 0.36 V = 14.4 fC;
        # CP is held, so its unit moves nothing
        q = mm.block_steps("EA", ea_caps(), CU, EA_LINES)
        self.assertAlmostEqual(q[0], 14.4e-15, places=20)
        self.assertAlmostEqual(q[3], -28.8e-15, places=20)

    def test_missing_drive_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.block_steps("EA", ea_caps(), CU, {"mpb_l": EA_LINES["mpa_l"]})

    def test_driven_pre_stage_line_counts(self):
        # MAG1: 4 units on A_L, 2 on D_U175. A_L +0.18 V, D_U175 -0.72 V (its own drive):
        # q = 40 fF * 0.18 - 20 fF * 0.72 = -7.2 fC; D_EA has no drive and is held
        c = mm.FgCaps("MAG1", "ls_arr_mag1", "ls_arr_mag1", "fg",
                      {"A_L": 4, "D_EA": 4, "D_U175": 2}, (2.0, 2.0), {}, ["a", "b"])
        run = {"mpa_l": np.array([(0.9, 1.08)] * mm.DECODES),
               "md_u175": np.array([(0.9, 0.18)] * mm.DECODES)}
        q = mm.block_steps("MAG1", c, CU, run)
        self.assertAlmostEqual(q[4], -7.2e-15, places=20)
        # without its drive, D_U175 is held: only A_L moves the FG
        del run["md_u175"]
        self.assertAlmostEqual(mm.block_steps("MAG1", c, CU, run)[4], 7.2e-15, places=20)

    def test_wrong_way_fails(self):
        c = ea_caps()
        steps = synth_steps("EA", c, 61 * FF, 63 * FF, -0.8e-3, -0.6e-3, 0.25e-3)
        steps[2, 2] = steps[2, 0] + 0.05            # FG rises in a falling decode
        with self.assertRaises(mm.ModelError):
            mm.block("EA", c, CU, VDD, steps, EA_LINES)

    def test_less_than_netlist_fails(self):
        c = ea_caps()
        steps = synth_steps("EA", c, 40 * FF, 63 * FF, -0.8e-3, -0.6e-3, 0.25e-3)
        with self.assertRaises(mm.ModelError):
            mm.block("EA", c, CU, VDD, steps, EA_LINES)


# ------------------------------------------------------------------------------
# The worst, both orders
# ------------------------------------------------------------------------------
class Worst(unittest.TestCase):
    def test_both_orders(self):
        a = mm.Margin("MAG0", (1, 3), 0.070, 0.001, 0.001, 0.0, -0.07)
        b = mm.Margin("MAG2", (1, 0), 0.080, 0.004, 0.004, 0.0, -0.08)
        self.assertIs(mm.worst([a, b], lambda m: m.mean), a)
        self.assertIs(mm.worst([b, a], lambda m: m.mean), a)
        # mean - 3 sigma: 0.067 against 0.068
        self.assertIs(mm.worst([a, b], lambda m: m.low), a)
        c = mm.Margin("SGN", (0, 0), 0.075, 0.003, 0.003, 0.0, 0.075)   # 0.066
        self.assertIs(mm.worst([a, c], lambda m: m.low), c)
        self.assertIs(mm.worst([c, a], lambda m: m.low), c)

    def test_empty_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.worst([], lambda m: m.mean)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
class Netlist(unittest.TestCase):
    def test_schematic_array(self):
        subs = mm.parse_netlist(NETLIST)
        c = mm.fg_caps("EA", subs)
        self.assertEqual(c.units, {"A_L": 2, "CP": 1})
        self.assertEqual(list(c.wire), ["vss"])
        self.assertAlmostEqual(c.wire["vss"], 5e-15, places=20)
        self.assertEqual(c.gates, ["xn", "xp"])
        self.assertFalse(c.extracted())

    def test_extracted_path(self):
        subs = mm.parse_netlist(NETLIST)
        c = mm.fg_caps("MAG0", subs)
        self.assertEqual(c.cell, "ls_lsb_path")
        self.assertTrue(c.extracted())
        self.assertEqual(c.units, {"A_L": 1, "D_U075": 1})
        self.assertAlmostEqual(c.wire["pa_l"], 3.5e-15)
        self.assertAlmostEqual(c.wire["xmag0_out"], 1.3e-16)    # continuation line
        self.assertAlmostEqual(c.line_cap("A_L", CU), 13.5e-15)
        self.assertEqual(sorted(c.gates), ["x4", "x5"])
        self.assertEqual(mm.noise_paths(c, subs), ["m.xl.x4", "m.xl.x5"])
        self.assertEqual(mm.noise_paths(mm.fg_caps("EA", subs), subs),
                         ["m.xm.xea.xc.xn", "m.xm.xea.xc.xp"])

    def test_extracted_msb_path(self):
        subs = mm.parse_netlist(NETLIST)
        c = mm.fg_caps("SGN", subs)
        self.assertEqual(c.cell, "ls_msb_path")
        self.assertEqual(c.path(), "ls_msb_path")
        self.assertEqual(c.units, {"A_L": 1, "B_H": 1})
        self.assertAlmostEqual(c.wire["pb_l"], 2e-16)
        self.assertEqual(mm.noise_paths(c, subs), ["m.xm.x3", "m.xm.x4"])
        self.assertEqual(mm.drive_node("SGN", c, "B_H"), "mpb_h")
        self.assertEqual(mm.drive_node("MAG0", mm.fg_caps("MAG0", subs), "A_L"), "pa_l")
        # SGN's wiring to B_L, a line it has no unit on, still steps with B_L
        self.assertEqual(c.lines(), ["A_L", "B_L", "B_H", "VSS"])

    def test_probes_follow_the_paths(self):
        self.assertEqual(mm.fg_probe("EA"), "xm.fg_ea")
        self.assertEqual(mm.fg_probe("MAG1"), "xm.fg_mag1")
        self.assertEqual(mm.fg_probe("U175"), "xl.fg_u175")
        self.assertEqual(mm.fg_probe("MAG0"), "xl.fg_mag0")

    def test_values(self):
        self.assertAlmostEqual(mm.spice_value("9.2f"), 9.2e-15)
        self.assertAlmostEqual(mm.spice_value("1.2e-16"), 1.2e-16)
        self.assertAlmostEqual(mm.spice_value("2meg"), 2e6)
        self.assertAlmostEqual(mm.spice_value("100k"), 1e5)

    def test_garbled_value_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_netlist(NETLIST.replace("cw_fg FG VSS 5f", "cw_fg FG VSS five"))

    def test_capacitor_without_value_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_netlist(NETLIST.replace("cw_fg FG VSS 5f", "cw_fg FG VSS"))

    def test_unclosed_subckt_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_netlist(NETLIST.replace(".ends ls_lsb_path", ""))

    def test_missing_array_fails(self):
        subs = mm.parse_netlist(NETLIST)
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("U025", subs)

    def test_unit_to_unknown_net_fails(self):
        subs = mm.parse_netlist(NETLIST.replace("xc0 FG CP", "xc0 FG NOWHERE"))
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("EA", subs)

    def test_unit_without_size_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_netlist(NETLIST.replace("xa0 FG A_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
                                             "xa0 FG A_L sky130_fd_pr__cap_mim_m3_1"))

    def test_unit_sigma(self):
        # 0.47 % / sqrt(2.15 * 2.15 um2) = 0.21860 %; twice as large a unit halves it
        self.assertAlmostEqual(mm.unit_sigma_rel(2, 2) * 100, 0.218605, places=5)
        self.assertAlmostEqual(mm.unit_sigma_rel(4.15, 4.15) * 100, 0.47 / 4.3, places=9)


# ------------------------------------------------------------------------------
# The flat core
# ------------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases"
CORE = (CASES / "model_core_flat.spice").read_text()
IP_CELLS = ("ls_fginv_core", "ls_fginv_pre", "ls_fginv_main", "ls_phase", "ls_lsb_path",
            "ls_msb_path")


def core_subs(core=CORE, more=NETLIST):
    """The flat core beside the arrays, cores and extracted paths of NETLIST."""
    return mm.parse_netlist(core + more)


class CoreNetlist(unittest.TestCase):
    def test_line_nets(self):
        nets = mm.core_nets()
        self.assertEqual(nets["A_H"], "pa_h")
        self.assertEqual(nets["CN"], "cn")
        self.assertEqual(nets["D_EA"], "xmsb_d_ea")        # EA and MAG1 both in the MSB path
        self.assertEqual(nets["DB_U025"], "xmsb_db_u025")
        self.assertEqual(nets["D_U075"], "xlsb_d_u075")
        self.assertEqual(nets["DB_U125"], "xlsb_db_u125")
        self.assertEqual(nets["D_U175"], "d_u175")         # U175 to MAG2, MAG1 and MAG0
        self.assertEqual(nets["VSS"], "vss")

    def test_reads_the_core_first(self):
        subs = core_subs()
        c = mm.fg_caps("EA", subs)
        self.assertEqual((c.cell, c.fg), ("ls_core", "xmsb_fg_ea"))
        self.assertTrue(c.extracted())
        self.assertEqual(c.units, {"A_L": 4, "CP": 1, "VSS": 2})
        self.assertEqual(c.unit_wl, (2.0, 2.0))
        # 14 + 3.5 + 0.9 + 0.12 + 0.05 + 0.02 fF
        self.assertAlmostEqual(c.wire_total() / FF, 18.59, places=9)
        self.assertAlmostEqual(c.line_cap("A_L", CU) / FF, 43.5, places=9)
        self.assertAlmostEqual(c.line_cap("CP", CU) / FF, 10.9, places=9)
        # its own D line and the AZ line are no inputs
        self.assertEqual(c.lines(), ["A_L", "CP", "VSS"])
        self.assertEqual(sorted(c.gates), ["x8", "x9"])           # not the reset switch x10
        self.assertEqual(sorted(mm.noise_paths(c, subs)), ["m.xcore.x8", "m.xcore.x9"])
        self.assertEqual(mm.core_probe("EA"), "xcore.xmsb_fg_ea")
        self.assertEqual(mm.core_probe("MAG0"), "xcore.xlsb_fg_mag0")
        # the extracted path beside it holds fg_mag0 too: the core wins
        self.assertEqual(mm.fg_caps("MAG0", subs).cell, "ls_core")

    def test_without_the_core(self):
        subs = core_subs()
        self.assertEqual(mm.fg_caps("EA", subs, core=False).cell, "ls_arr_ea")
        self.assertEqual(mm.fg_caps("MAG0", subs, core=False).cell, "ls_lsb_path")
        # a schematic core has no units of its own: the arrays are read
        hier = (".subckt ls_core PA PB VDD VSS\nxmsb PA PB VDD VSS ls_msb_path\n"
                ".ends ls_core\n")
        self.assertEqual(mm.fg_caps("EA", core_subs(hier)).cell, "ls_arr_ea")

    def test_inner_and_crossing_lines(self):
        c = mm.fg_caps("MAG1", core_subs())
        self.assertEqual(c.units, {"A_L": 1, "CP": 1, "D_EA": 2, "DB_U025": 1, "D_U175": 1})
        self.assertAlmostEqual(c.line_cap("D_EA", CU) / FF, 23.4, places=9)
        self.assertAlmostEqual(c.line_cap("D_U175", CU) / FF, 11.7, places=9)   # continuation
        self.assertAlmostEqual(mm.ev_charge(c, VDD), 0.01 * FF * VDD, places=24)
        m0 = mm.fg_caps("MAG0", core_subs())
        self.assertAlmostEqual(m0.line_cap("D_U075", CU) / FF, 24.3, places=9)
        # wiring to B_H, a line MAG0 has no unit on, steps with it
        self.assertEqual(m0.lines(), ["A_L", "B_L", "B_H", "CP", "D_U075", "DB_U125", "D_U175"])

    def test_margins_by_hand(self):
        subs = core_subs()
        # EA, A at 0.48 VDD: q = 43.5 fF * -0.864 V + 10.9 fF * 1.8 V = -17.964 fC;
        # dV = -1 mV - 17.964 fC / 100 fF + 1 mV = -179.64 mV
        _, _, _, dv = mm.stage_margin("EA", mm.fg_caps("EA", subs), blk(c_fall=100 * FF),
                                      quiet(), CU, VDD, 27.0, {"A": 0.48, "B": 0.0}, {}, +1.0)
        self.assertAlmostEqual(dv, -0.17964, places=9)
        # MAG1, pins at 0, EA 1 (D_EA up), U025 1 (DB_U025 down), U175 0:
        # q = 10 fF * 1.8 + 23.4 fF * 1.8 - 10 fF * 1.8 + 0.01 fF * 1.8 (EV) = 42.138 fC;
        # dV = -1 mV + 42.138 fC / 100 fF - 2 mV = 418.38 mV
        _, _, _, dv = mm.stage_margin("MAG1", mm.fg_caps("MAG1", subs), blk(c_rise=100 * FF),
                                      quiet(), CU, VDD, 27.0, {"A": 0.0, "B": 0.0},
                                      {"EA": True, "U025": True, "U175": False}, -1.0)
        self.assertAlmostEqual(dv, 0.41838, places=9)

    def test_missing_fg_fails(self):
        # the core holds no U025; its array beside the core must not stand in
        arr = (".subckt ls_arr_u025 FG A_L B_L CP VSS\n"
               "xa0 FG A_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends ls_arr_u025\n")
        subs = core_subs(more=NETLIST + arr)
        self.assertEqual(mm.fg_caps("U025", subs, core=False).cell, "ls_arr_u025")
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("U025", subs)

    def test_garbled_lines_fail(self):
        for old, new in (("Cw1 pa_l xmsb_fg_ea 3.5e-15", "Cw1 pa_l xmsb_fg_ea 3.5e-1x5"),
                         ("Cw1 pa_l xmsb_fg_ea 3.5e-15", "Cw1 pa_l xmsb_fg_ea"),
                         ("X4 xmsb_fg_ea cp sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
                          "X4 xmsb_fg_ea cp sky130_fd_pr__cap_mim_m3_1 l=2"),
                         ("X8 VSS xmsb_fg_ea xmsb_xea_out VSS", "X8 VSS xmsb_fg_ea xmsb_xea_out"),
                         (".ends ls_core", "")):
            with self.assertRaises(mm.ModelError, msg=new):
                mm.fg_caps("EA", core_subs(CORE.replace(old, new)))

    def test_unknown_nets_fail(self):
        for old, new in (("X4 xmsb_fg_ea cp", "X4 xmsb_fg_ea xmsb_nowhere"),
                         ("X4 xmsb_fg_ea cp", "X4 xmsb_fg_ea CP_R"),
                         ("X4 xmsb_fg_ea cp", "X4 xmsb_fg_ea a_l"),     # an array's name
                         ("X0 xmsb_fg_ea pa_l sky130_fd_pr__cap_mim_m3_1 l=2 w=2",
                          "X0 xmsb_fg_ea pa_l sky130_fd_pr__cap_mim_m3_1 l=3 w=3"),
                         ("X10 xmsb_xea_out az xmsb_fg_ea", "X10 xmsb_xea_out xmsb_fg_ea az")):
            with self.assertRaises(mm.ModelError, msg=new):
                mm.fg_caps("EA", core_subs(CORE.replace(old, new)))

    def test_noise_of_the_core(self):
        gates = {"EA": ["m.xcore.x8", "m.xcore.x9"]}
        text = "\n".join(["noise_run xcore.xmsb_fg_ea", "onoise_total = 2.5e-04",
                          "onoise_total.m.xcore.x8.msky130_fd_pr__nfet_01v8_lvt = 1.2e-04",
                          "onoise_total.m.xcore.x9.msky130_fd_pr__pfet_01v8_lvt = 1.6e-04",
                          "onoise_total.m.xcore.x80.msky130_fd_pr__nfet_01v8 = 9.0e-04"])
        got = mm.parse_noise(text, gates, probe=mm.core_probe)
        self.assertAlmostEqual(math.sqrt(got["EA"].inv_v2) * 1e6, 200.0, places=6)
        self.assertAlmostEqual(got["EA"].total_v2, 6.25e-8, places=15)
        with self.assertRaises(mm.ModelError):                     # the path decks' probe
            mm.parse_noise(text, gates)


def inj_text(skip=None, extra=""):
    out = [f"inj {mm.core_probe(s.name)} = {-0.4 - 0.01 * i:.4f} mV (trip 0.794993 V)"
           for i, s in enumerate(w.TABLE) if s.name != skip]
    return "ngspice output\ninj_mv = 0.44\n" + "\n".join(out) + "\n" + extra


class Injection(unittest.TestCase):
    def test_read(self):
        got = mm.parse_injection(inj_text())
        self.assertEqual(list(got), [s.name for s in w.TABLE])
        self.assertAlmostEqual(got["EA"], -0.4e-3, places=12)
        self.assertAlmostEqual(got["MAG0"], -0.48e-3, places=12)
        # a block takes it whole; its capacitance and pull-back stay
        b = mm.with_injection(blk(inj=-1e-3), got["MAG0"])
        self.assertAlmostEqual(b.inj, -0.48e-3, places=12)
        self.assertAlmostEqual(b.pull["fall"], 1e-3, places=12)

    def test_missing_or_garbled_fails(self):
        for bad in (inj_text(skip="U025"),
                    inj_text(extra="inj xcore.xmsb_fg_ea = -0.4 mV (trip 0.79 V)"),
                    inj_text(skip="SGN", extra="inj xcore.xmsb_fg_sgn = -0.4x mV"),
                    inj_text(skip="SGN", extra="inj xcore.xmsb_fg_sgn = nan mV"),
                    inj_text(skip="SGN", extra="inj xcore.xmsb_fg_sgn = -0.4 V"),
                    inj_text(skip="SGN", extra="inj xm.fg_sgn = -0.4 mV")):    # a path deck's
            with self.assertRaises(mm.ModelError, msg=bad[-60:]):
                mm.parse_injection(bad)

    def test_deck_names_every_stage(self):
        lines = deck_lines(BENCHES / "injection.sp")
        probes = [p for ln in lines if ln.startswith("foreach st") for p in ln.split()[2:]]
        self.assertEqual(sorted(probes), sorted(mm.core_probe(s.name) for s in w.TABLE))
        noise = next(ln for ln in deck_lines(BENCHES / "model_noise.sp")
                     if ln.startswith("foreach st")).split()[2:]
        self.assertEqual(noise, [mm.core_probe(s.name) for s in w.TABLE])


# ---- the core's wiring written into the block run --------------------------------
def wiring_subs(core=CORE):
    text = core + "".join((ROOT / "ip" / f"{c}.spice").read_text() for c in IP_CELLS)
    return mm.parse_netlist(text)


def wiring(core=CORE):
    subs = wiring_subs(core)
    caps = {n: mm.fg_caps(n, subs) for n in ("EA", "MAG1", "MAG0")}
    out = bench.block_wiring(caps, subs, bench.STEPS)
    return {f[1] + " " + f[2]: mm.spice_value(f[3])
            for f in (ln.split() for ln in out if not ln.startswith("*"))}


class BlockWiring(unittest.TestCase):
    def test_fg_wiring_at_the_run_nodes(self):
        got = wiring()
        want = {"xm.fg_ea 0": 14.0, "xm.fg_ea mpa_l": 3.5, "xm.fg_ea cp_r": 0.9,
                "xm.fg_ea xm.xea.out": 0.12, "xm.fg_ea xm.d_ea": 0.05, "xm.fg_ea az": 0.02,
                "xm.fg_mag1 xm.d_ea": 3.4, "xm.fg_mag1 md_u175": 1.7, "xm.fg_mag1 ev": 0.01,
                "xm.fg_mag1 q_mag1": 0.05,
                "xl.fg_mag0 xl.d_u075": 4.3, "xl.fg_mag0 pb_h": 0.2, "xl.fg_mag0 d_u175": 3.5,
                "xl.fg_mag0 az": 0.03}
        for key, ff in want.items():
            self.assertAlmostEqual(got.pop(key) / FF, ff, places=9, msg=key)
        # lumps: a line's wiring in the core less what the FGs' wiring puts on that node
        self.assertAlmostEqual(got.pop("az 0") / FF, 72.0, places=9)        # 72.05 - 0.05
        self.assertAlmostEqual(got.pop("d_u175 0") / FF, 161.7, places=9)   # 165.2 - MAG0's 3.5
        self.assertAlmostEqual(got.pop("cp 0") / FF, 150.9, places=9)       # EA's 0.9 is on cp_r
        self.assertAlmostEqual(got.pop("q_mag1 0") / FF, 11.0, places=9)
        self.assertEqual(sorted(k.split()[0] for k in got),
                         sorted(["en", "enb", "relb", "smp", "smpb", "azb", "ev", "evb", "lat",
                                 "latb", "cn", "q_mag0", "qb_sgn", "qb_mag2"]))

    def test_net_the_run_lacks_fails(self):
        # the MSB path's run has no A_H bus, nor EA an inner net of that name
        for old, new in (("Cw2 cp xmsb_fg_ea", "Cw2 pa_h xmsb_fg_ea"),
                         ("Cw3 xmsb_fg_ea xmsb_xea_out", "Cw3 xmsb_fg_ea xmsb_xea_nonet"),
                         ("Cw27 cn VSS 5.6e-14", "")):
            with self.assertRaises(bench.BenchError, msg=new):
                wiring(CORE.replace(old, new))


# ------------------------------------------------------------------------------
# Block-run text
# ------------------------------------------------------------------------------
def steps_text(skip=None, extra=""):
    lines = []
    for s in w.TABLE:
        for k in range(mm.DECODES):
            if (s.name, k) == skip:
                continue
            lines.append(f"step {mm.fg_probe(s.name)} {k} 7.95e-01 7.94e-01 7.50e-01")
    return "ngspice output\n" + "\n".join(lines) + "\n" + extra


class Text(unittest.TestCase):
    def test_steps_read(self):
        got = mm.parse_steps(steps_text())
        self.assertEqual(got["MAG0"].shape, (6, 3))
        self.assertAlmostEqual(got["U075"][3, 2], 0.75)

    def test_missing_step_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(steps_text(skip=("MAG0", 4)))

    def test_garbled_step_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(steps_text(extra="step fg_ea 0 7.95e-01 oops 7.5e-01\n"))

    def test_nan_step_fails(self):
        text = steps_text(skip=("EA", 0)) + "step fg_ea 0 7.95e-01 nan 7.5e-01\n"
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(text)

    def test_repeated_step_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(steps_text(extra="step fg_ea 0 7.95e-01 7.9e-01 7.5e-01\n"))

    def test_lines_read(self):
        text = "\n".join(f"line pa_l {k} 0.9 {0.9 + 0.18 * k}" for k in range(6))
        got = mm.parse_lines(text)
        self.assertAlmostEqual(got["pa_l"][5, 1], 1.8)
        with self.assertRaises(mm.ModelError):
            mm.parse_lines(text.replace("line pa_l 3 0.9", "line pa_l 3 0.9x"))
        with self.assertRaises(mm.ModelError):
            mm.parse_lines("\n".join(text.splitlines()[:5]))
        with self.assertRaises(mm.ModelError):
            mm.parse_lines("no lines here")

    def test_unit(self):
        self.assertAlmostEqual(mm.parse_unit("x\nunit_cap_f = 9.245E-15\n"), 9.245e-15)
        for bad in ("x\n", "unit_cap_f = 0\n", "unit_cap_f = x\n",
                    "unit_cap_f = 9e-15\nunit_cap_f = 9e-15\n"):
            with self.assertRaises(mm.ModelError, msg=bad):
                mm.parse_unit(bad)

    def noise_text(self, drop=None):
        out = []
        for s in w.TABLE:
            if s.name == drop:
                continue
            p = mm.fg_probe(s.name)
            out += [f"noise_run {p}", "onoise_total = 2.0e-04",
                    f"onoise_total.m.a{s.name.lower()}.msky130_fd_pr__nfet_01v8_lvt = 1.5e-04",
                    f"onoise_total.m.a{s.name.lower()}.msky130_fd_pr__nfet_01v8_lvt.id = 1.0e-04",
                    f"onoise_total.m.b{s.name.lower()}.msky130_fd_pr__pfet_01v8_lvt = 1.0e-04"]
        return "\n".join(out)

    def test_noise_powers_add(self):
        gates = {s.name: [f"m.a{s.name.lower()}", f"m.b{s.name.lower()}"] for s in w.TABLE}
        got = mm.parse_noise(self.noise_text(), gates)
        # rms values: 150 uV and 100 uV -> 180.3 uV; total 200 uV
        self.assertAlmostEqual(math.sqrt(got["MAG0"].inv_v2) * 1e6, math.hypot(150, 100), places=6)
        self.assertAlmostEqual(got["EA"].total_v2, 4e-8, places=15)

    def test_noise_missing_fails(self):
        gates = {s.name: [f"m.a{s.name.lower()}", f"m.b{s.name.lower()}"] for s in w.TABLE}
        with self.assertRaises(mm.ModelError):
            mm.parse_noise(self.noise_text(drop="U125"), gates)
        gates["EA"] = ["m.nodevice", "m.bea"]
        with self.assertRaises(mm.ModelError):
            mm.parse_noise(self.noise_text(), gates)


# ------------------------------------------------------------------------------
# Decks of the command bench
# ------------------------------------------------------------------------------
class Decks(unittest.TestCase):
    def test_drops_netlist_cells_and_reads_includes(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "blk.spice").write_text(".subckt blk a b\nr1 a b 1k\n.ends blk\n"
                                         ".subckt keep a\nc1 a 0 1f\n.ends keep\n")
            (d / "deck.sp").write_text("* title\n.include blk.spice\nx1 n1 n2 blk\n.end\n")
            text = bench.assemble(d / "deck.sp", "h.spice", "n.spice", {"blk"}, 1.8, d)
            self.assertIn(".include n.spice", text)
            self.assertNotIn("r1 a b 1k", text)
            self.assertIn(".subckt keep a", text)
            self.assertTrue(text.rstrip().endswith(".param vdd=1.8\n.end"))

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "deck.sp").write_text("* title\n.include gone.spice\n.end\n")
            with self.assertRaises(bench.BenchError):
                bench.assemble(d / "deck.sp", "h", "n", set(), 1.8, d)



# ------------------------------------------------------------------------------
# Three pins
# ------------------------------------------------------------------------------
_spec3 = importlib.util.spec_from_file_location("model3_bench", ROOT / "benches" / "model3.py")
bench3 = importlib.util.module_from_spec(_spec3)
_spec3.loader.exec_module(bench3)

T3 = w.TABLE3
BENCHES = ROOT / "benches"

# ---- MAG0's array, cut down, and the main stage around its core ---------------
NETLIST3 = """* The cells of bench model3
* ls3_arr_mag0
.subckt ls3_arr_mag0 FG C_L CN DB_AB075 D_AC025 VSS
xc_l_0 FG C_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_l_1 FG C_L sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_0 FG CN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdb_ab075_0 FG DB_AB075 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd_ac025_0 FG D_AC025 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_fg FG VSS 8.339f
cw_c_l C_L VSS 1.476f
.ends ls3_arr_mag0
* ls_fginv_core
.subckt ls_fginv_core FG OUT AZ AZB EN ENB VDD VSS
xn OUT FG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
xp OUT FG VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xsn FG AZ OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends ls_fginv_core
* ls_fginv_main
.subckt ls_fginv_main FG Q QB AZ AZB EV EVB EN ENB VDD VSS
xc FG OUT AZ AZB EN ENB VDD VSS ls_fginv_core
.ends ls_fginv_main
"""


def caps3(name, units, wire=None):
    return mm.FgCaps(name, "x", "x", "fg", units, (2.0, 2.0), wire or {}, ["a", "b"], T3)


class Netlist3(unittest.TestCase):
    def test_array(self):
        subs = mm.parse_netlist(NETLIST3)
        c = mm.fg_caps("MAG0", subs, T3)
        self.assertEqual(c.cell, "ls3_arr_mag0")
        self.assertEqual(c.units, {"C_L": 2, "CN": 1, "DB_AB075": 1, "D_AC025": 1})
        self.assertEqual(list(c.wire), ["vss"])
        self.assertAlmostEqual(c.wire["vss"], 8.339e-15, places=20)
        self.assertFalse(c.extracted())
        self.assertIsNone(c.path())
        self.assertEqual(c.lines(), ["C_L", "CN", "DB_AB075", "D_AC025", "VSS"])
        self.assertEqual(mm.noise_paths(c, subs), ["m.xmag0.xc.xn", "m.xmag0.xc.xp"])
        self.assertEqual(mm.fg_probe("MAG0", T3), "fg_mag0")
        self.assertEqual(mm.drive_node("MAG0", c, "C_L"), "mag0_c_l")
        self.assertEqual(mm.drive_node("MAG0", c, "DB_AB075"), "mag0_db_ab075")

    def test_core_net_of_pin_c(self):
        # a unit on the core's bus net pc_l counts as C_L
        subs = mm.parse_netlist(NETLIST3.replace("xc_l_1 FG C_L", "xc_l_1 FG PC_L"))
        self.assertEqual(mm.fg_caps("MAG0", subs, T3).units["C_L"], 2)

    def test_tables_apart(self):
        # the two-pin MAG0 reads ls_arr_mag0, which this netlist lacks
        subs = mm.parse_netlist(NETLIST3)
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("MAG0", subs)
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("MAG1", subs, T3)

    def test_missing_core_fails(self):
        text = NETLIST3.split("* ls_fginv_core")[0]
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("MAG0", mm.parse_netlist(text), T3)

    def test_unit_to_unknown_net_fails(self):
        subs = mm.parse_netlist(NETLIST3.replace("xcn_0 FG CN", "xcn_0 FG NOWHERE"))
        with self.assertRaises(mm.ModelError):
            mm.fg_caps("MAG0", subs, T3)

    def test_ip_arrays_and_their_blocks(self):
        # the arrays as committed hold the table's units; each stage's block-run
        # stage has the same kind and exactly its netlist capacitance
        text = "".join((ROOT / "ip" / f).read_text() for f in
                       ("ls_fginv_core.spice", "ls_fginv_pre.spice", "ls_fginv_main.spice"))
        text += "".join((ROOT / "ip" / "arrays" / f"{mm.array_cell(s.name, T3)}.spice").read_text()
                        for s in T3)
        subs = mm.parse_netlist(text)
        caps = {s.name: mm.fg_caps(s.name, subs, T3) for s in T3}
        for s in T3:
            self.assertEqual(caps[s.name].units, dict(s.units()), s.name)
        reps = mm.representatives(caps, list(bench3.MEASURED), CU)
        self.assertEqual(sorted(set(reps.values())), sorted(bench3.MEASURED))
        for name, r in reps.items():
            self.assertEqual(w.stage(name, T3).kind, w.stage(r, T3).kind, name)
            self.assertAlmostEqual(mm.net_total(caps[name], CU), mm.net_total(caps[r], CU),
                                   places=21, msg=name)


class HandCase3(unittest.TestCase):
    """MAG0-like: 4 units on C_L, 1 on CN, 10 fF each; 60 fF on the FG in all."""

    def test_pin_c(self):
        # C at 0.48 VDD: C_L falls 0.864 V, CN falls 1.8 V:
        # q = 40 fF * -0.864 V - 10 fF * 1.8 V = -52.56 fC, FG falls:
        # dV = -1 mV - 52.56 fC / 60 fF + 1 mV = -876.0 mV; margin +876.0 mV
        c = caps3("MAG0", {"C_L": 4, "CN": 1})
        x = {"A": 0.0, "B": 1.0, "C": 0.48}
        mean, _, _, dv = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0, x, {}, +1.0)
        self.assertAlmostEqual(dv, -0.876, places=9)
        self.assertAlmostEqual(mean, 0.876, places=9)
        # pin A at 0.48 instead moves nothing: the stage reads pin C
        x = {"A": 0.48, "B": 1.0, "C": 0.0}
        _, _, _, dv = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0, x, {}, +1.0)
        self.assertAlmostEqual(dv, -1e-3 - 18e-15 / 60e-15 + 1e-3, places=9)

    def test_pre_stage_lines(self):
        # D_AC025 (2 units) rises 1.8 V when AC025 decides 1; DB_AB075 (2 units)
        # falls 1.8 V when AB075 decides 1: their charges cancel
        c = caps3("MAG0", {"D_AC025": 2, "DB_AB075": 2})
        one = {"AC025": True, "AB075": False}
        both = {"AC025": True, "AB075": True}
        _, _, _, up = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0,
                                      {"A": 0.0, "B": 0.0, "C": 0.0}, one, -1.0)
        _, _, _, none = mm.stage_margin("MAG0", c, blk(), quiet(), CU, VDD, 27.0,
                                        {"A": 0.0, "B": 0.0, "C": 0.0}, both, -1.0)
        self.assertAlmostEqual(up, -1e-3 + 36e-15 / 60e-15 - 2e-3, places=9)
        self.assertAlmostEqual(none, -1e-3 + 0.0 - 2e-3, places=9)


class IdealTable3(unittest.TestCase):
    """No parasitics, devices, injection or pull-back: the margins are the table's."""

    def test_every_stage(self):
        caps = {s.name: caps3(s.name, dict(s.units())) for s in T3}
        blocks = {s.name: blk(c_rise=w.ctot(s) * CU, c_fall=w.ctot(s) * CU, inj=0.0,
                              pull_rise=0.0, pull_fall=0.0) for s in T3}
        noises = {s.name: quiet() for s in T3}
        ms = mm.margins(caps, blocks, noises, CU, w.VDD_SLOW, 27.0, T3)
        self.assertEqual(len(ms), 17 * 64)
        self.assertEqual({m.state for m in ms}, {st[:3] for st in w.pin_states(T3)})
        for s in T3:
            mine = [m for m in ms if m.stage == s.name]
            got = mm.worst(mine, lambda m: m.mean).mean
            self.assertAlmostEqual(got, w.ideal_margin_v(s, table=T3), places=9, msg=s.name)
        # MAG0, the finest: 0.92 / 25 * 1.62 V
        mag0 = mm.worst([m for m in ms if m.stage == "MAG0"], lambda m: m.mean).mean
        self.assertAlmostEqual(mag0, 0.0596160, places=6)


# ------------------------------------------------------------------------------
# One circuit on another FG
# ------------------------------------------------------------------------------
def measured_block():
    # 96 fF of netlist, devices 4 fF rising and 14 fF falling
    return mm.Block(0.8, -0.6e-3, {"rise": 100 * FF, "fall": 110 * FF},
                    {"rise": -0.5e-3, "fall": 0.04e-3}, {"rise": 4 * FF, "fall": 14 * FF})


class Shared(unittest.TestCase):
    def test_same_netlist_is_itself(self):
        b = measured_block()
        s = mm.shared_block(b, 96 * FF)
        for d in ("rise", "fall"):
            self.assertAlmostEqual(s.csum[d], b.csum[d], places=24)
            self.assertAlmostEqual(s.pull[d], b.pull[d], places=15)
        self.assertAlmostEqual(s.inj, b.inj, places=15)
        self.assertEqual(s.trip, b.trip)

    def test_larger_fg_scales_down(self):
        # 196 fF of netlist: C_sum 200 / 210 fF; pull-back 100/200 and 110/210 of
        # its own, injection 105/205
        s = mm.shared_block(measured_block(), 196 * FF)
        self.assertAlmostEqual(s.csum["rise"] / FF, 200.0, places=9)
        self.assertAlmostEqual(s.csum["fall"] / FF, 210.0, places=9)
        self.assertAlmostEqual(s.pull["rise"], -0.25e-3, places=12)
        self.assertAlmostEqual(s.pull["fall"], 0.04e-3 * 110 / 210, places=12)
        self.assertAlmostEqual(s.inj, -0.6e-3 * 105 / 205, places=12)
        self.assertEqual(s.cdev, {"rise": 4 * FF, "fall": 14 * FF})

    def test_noise_scales_with_capacitance(self):
        b = measured_block()
        n = mm.shared_noise(mm.Noise(4e-8, 9e-8), b, mm.shared_block(b, 196 * FF))
        self.assertAlmostEqual(n.inv_v2, 4e-8 * 105 / 205, places=18)
        self.assertAlmostEqual(n.total_v2, 9e-8 * 105 / 205, places=18)

    def test_no_netlist_capacitance_fails(self):
        for bad in (0.0, -1 * FF, float("nan")):
            with self.assertRaises(mm.ModelError):
                mm.shared_block(measured_block(), bad)


class Representatives(unittest.TestCase):
    # netlist capacitance by ballast units alone: B025 15, ABC075 16, AB075 16.4 ...
    def caps(self):
        return {"B025": caps3("B025", {"VSS": 15}),
                "ABC075": caps3("ABC075", {"VSS": 16}),
                "AB075": caps3("AB075", {"VSS": 15}, {"vss": 6 * FF}),     # 16.6 units
                "AB125": caps3("AB125", {"VSS": 15}, {"vss": 4 * FF}),     # 15.4 units
                "SGN": caps3("SGN", {"VSS": 22}),
                "MAG0": caps3("MAG0", {"VSS": 25}),
                "MAG1": caps3("MAG1", {"VSS": 17})}

    def test_nearest_of_its_kind_both_orders(self):
        c = self.caps()
        for measured in (["B025", "ABC075", "SGN", "MAG0"], ["MAG0", "SGN", "ABC075", "B025"]):
            r = mm.representatives(c, measured, CU)
            self.assertEqual(r["AB075"], "ABC075", measured)
            self.assertEqual(r["AB125"], "B025", measured)
            # MAG1 (17 units) is nearest the pre-stages, but takes a main stage
            self.assertEqual(r["MAG1"], "SGN", measured)
            self.assertEqual(r["MAG0"], "MAG0", measured)

    def test_tie_takes_the_first_measured(self):
        c = self.caps()
        c["AB175"] = caps3("AB175", {"VSS": 15}, {"vss": 5 * FF})         # 15.5 units
        self.assertEqual(mm.representatives(c, ["B025", "ABC075", "SGN"], CU)["AB175"], "B025")
        self.assertEqual(mm.representatives(c, ["ABC075", "B025", "SGN"], CU)["AB175"], "ABC075")

    def test_missing_kind_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.representatives(self.caps(), ["B025", "ABC075"], CU)


# ------------------------------------------------------------------------------
# Three-pin block runs
# ------------------------------------------------------------------------------
# MAG0's C_L drive: mid, then +0.36 +0.72 -0.36 -0.72 V; CN held
MAG0_LINES = {"mag0_c_l": np.array([(0.9, 0.9 + k) for k in (0.36, 0.72, -0.36, -0.72)]),
              "mag0_cn": np.array([(1.8, 1.8)] * 4)}


def synth3(caps, c_rise, c_fall, inj, pr, pf, lines=MAG0_LINES, vb=0.795):
    q = mm.block_steps(caps.stage, caps, CU, lines)
    rows = []
    for k in range(mm.DECODES3):
        c, p = (c_rise, pr) if k < 2 else (c_fall, pf)
        rows.append((vb, vb + inj, vb + inj + q[k] / c + p))
    return np.array(rows)


class Block3(unittest.TestCase):
    def mag0(self):
        return caps3("MAG0", {"C_L": 4, "CN": 1, "VSS": 20}, {"vss": 8 * FF})

    def test_recovers_capacitance_and_pull(self):
        c = self.mag0()
        steps = synth3(c, 262 * FF, 263 * FF, -0.47e-3, -0.28e-3, 0.03e-3)
        b = mm.block("MAG0", c, CU, VDD, steps, MAG0_LINES)
        self.assertAlmostEqual(b.inj, -0.47e-3, places=12)
        self.assertAlmostEqual(b.csum["rise"] / FF, 262.0, places=6)
        self.assertAlmostEqual(b.csum["fall"] / FF, 263.0, places=6)
        self.assertAlmostEqual(b.pull["rise"], -0.28e-3, places=9)
        self.assertAlmostEqual(b.pull["fall"], 0.03e-3, places=9)
        # the netlist holds 250 fF + 8 fF: the devices are the rest
        self.assertAlmostEqual(b.cdev["rise"] / FF, 4.0, places=6)
        self.assertAlmostEqual(b.cdev["fall"] / FF, 5.0, places=6)

    def test_charge_from_pin_c(self):
        # 40 fF on C_L: +0.36 V is 14.4 fC, -0.72 V is -28.8 fC; CN held
        q = mm.block_steps("MAG0", self.mag0(), CU, MAG0_LINES)
        self.assertAlmostEqual(q[0], 14.4e-15, places=20)
        self.assertAlmostEqual(q[3], -28.8e-15, places=20)

    def test_missing_pin_c_drive_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.block_steps("MAG0", self.mag0(), CU, {"mag0_cn": MAG0_LINES["mag0_cn"]})

    def test_decodes_unequal_fails(self):
        c = self.mag0()
        steps = synth3(c, 262 * FF, 263 * FF, -0.47e-3, -0.28e-3, 0.03e-3)
        with self.assertRaises(mm.ModelError):
            mm.block("MAG0", c, CU, VDD, steps[:3], MAG0_LINES)

    def test_wrong_way_fails(self):
        c = self.mag0()
        steps = synth3(c, 262 * FF, 263 * FF, -0.47e-3, -0.28e-3, 0.03e-3)
        steps[1, 2] = steps[1, 0] - 0.05                 # FG falls in a rising decode
        with self.assertRaises(mm.ModelError):
            mm.block("MAG0", c, CU, VDD, steps, MAG0_LINES)


def steps3_text(skip=None, extra=""):
    out = []
    for name in bench3.MEASURED:
        for k in range(mm.DECODES3):
            if (name, k) != skip:
                out.append(f"step {mm.fg_probe(name, T3)} {k} 7.95e-01 7.94e-01 8.5e-01")
    return "\n".join(out) + "\n" + extra


class Text3(unittest.TestCase):
    def test_steps_read(self):
        got = mm.parse_steps(steps3_text(), bench3.MEASURED, T3, mm.DECODES3)
        self.assertEqual(sorted(got), sorted(bench3.MEASURED))
        self.assertEqual(got["MAG0"].shape, (4, 3))
        self.assertAlmostEqual(got["SGN"][2, 2], 0.85)

    def test_missing_decode_fails(self):
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(steps3_text(skip=("MAG3", 3)), bench3.MEASURED, T3, mm.DECODES3)

    def test_stage_outside_the_run_fails(self):
        for extra in ("step fg_mag1 0 7.95e-01 7.94e-01 8.5e-01",      # not measured
                      "step xl.fg_mag0 0 7.95e-01 7.94e-01 8.5e-01",   # two-pin probe
                      "step fg_mag0 4 7.95e-01 7.94e-01 8.5e-01"):     # fifth decode
            with self.assertRaises(mm.ModelError, msg=extra):
                mm.parse_steps(steps3_text(extra=extra), bench3.MEASURED, T3, mm.DECODES3)

    def test_garbled_step_fails(self):
        text = steps3_text(skip=("B025", 0)) + "step fg_b025 0 7.95e-01 7.9x-01 8.5e-01\n"
        with self.assertRaises(mm.ModelError):
            mm.parse_steps(text, bench3.MEASURED, T3, mm.DECODES3)

    def test_lines_read(self):
        text = "\n".join(f"line mag0_c_l {k} 0.9 {0.9 + 0.36 * k}" for k in range(4))
        self.assertAlmostEqual(mm.parse_lines(text, mm.DECODES3)["mag0_c_l"][3, 1], 1.98)
        with self.assertRaises(mm.ModelError):
            mm.parse_lines(text + "\nline mag0_c_l 4 0.9 0.9", mm.DECODES3)
        with self.assertRaises(mm.ModelError):
            mm.parse_lines("\n".join(text.splitlines()[:3]), mm.DECODES3)

    def test_noise(self):
        gates = {"MAG0": ["m.xmag0.xc.xn", "m.xmag0.xc.xp"]}
        text = "\n".join(["noise_run fg_mag0", "onoise_total = 3.0e-04",
                          "onoise_total.m.xmag0.xc.xn.msky130_fd_pr__nfet_01v8_lvt = 1.2e-04",
                          "onoise_total.m.xmag0.xc.xp.msky130_fd_pr__pfet_01v8_lvt = 1.6e-04"])
        got = mm.parse_noise(text, gates, T3)
        self.assertAlmostEqual(math.sqrt(got["MAG0"].inv_v2) * 1e6, 200.0, places=6)
        self.assertAlmostEqual(got["MAG0"].total_v2, 9e-8, places=15)
        with self.assertRaises(mm.ModelError):
            mm.parse_noise(text.replace("fg_mag0", "xl.fg_mag0"), gates, T3)
        with self.assertRaises(mm.ModelError):
            mm.parse_noise(text, {}, T3)


# ------------------------------------------------------------------------------
# The block decks hold what the model reads
# ------------------------------------------------------------------------------
def deck_lines(path):
    out = []
    for raw in path.read_text().splitlines():
        ln = raw.strip()
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        elif ln and not ln.startswith("*"):
            out.append(ln)
    return out


def array_ports(stage):
    text = (ROOT / "ip" / "arrays" / f"{mm.array_cell(stage, T3)}.spice").read_text()
    line = next(ln for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    return line.split()[2:]


def az_level(port):
    """Node of a plate held at its AZ level in the decks."""
    if port == "VSS":
        return "0"
    pin, _, bus = port.partition("_")
    if pin in w.PINS3 and bus in ("L", "H"):
        return "mid"
    return "lo" if port in ("CP",) or port.startswith("D_") else "hi"


class Decks3(unittest.TestCase):
    def arrays(self, deck):
        """Stage -> its array's nodes after FG, from the deck."""
        out = {}
        for ln in deck_lines(BENCHES / deck):
            f = ln.split()
            if f[0].lower().startswith("x") and f[-1].startswith("ls3_arr_"):
                out[f[-1][len("ls3_arr_"):].upper()] = f[2:-1]
        return out

    def test_noise_deck_plates_at_az_levels(self):
        got = self.arrays("model3_noise.sp")
        self.assertEqual(sorted(got), sorted(bench3.MEASURED))
        for stage, nodes in got.items():
            ports = array_ports(stage)[1:]
            self.assertEqual(nodes, [az_level(p) for p in ports], stage)

    def test_steps_deck(self):
        lines = deck_lines(BENCHES / "model3_steps.sp")
        got = self.arrays("model3_steps.sp")
        self.assertEqual(sorted(got), sorted(s.name for s in T3))     # all load the phases
        drives = {f[1]: dict(x.split("=", 1) for x in f[3:] if "=" in x)
                  for f in (ln.split() for ln in lines)
                  if f[0].lower().startswith("x") and "ls_model3_drive" in f}
        nodes_read = []
        for stage, nodes in got.items():
            ports = array_ports(stage)[1:]
            if stage not in bench3.MEASURED:
                self.assertEqual(nodes, [az_level(p) for p in ports], stage)
                continue
            stepped = 0
            for port, node in zip(ports, nodes):
                if port == "VSS":
                    self.assertEqual(node, "0")
                    continue
                self.assertEqual(node, f"{stage.lower()}_{port.lower()}", stage)
                prm = drives[node]
                if "s0" in prm:
                    stepped += 1
                else:
                    held = {"mid": None, "lo": "0", "hi": "1"}[az_level(port)]
                    self.assertEqual(prm.get("b"), held, node)
                nodes_read.append(node)
            self.assertEqual(stepped, 1, stage)
        probes = next(ln for ln in lines if ln.startswith("foreach st")).split()[2:]
        self.assertEqual(probes, [mm.fg_probe(s, T3) for s in bench3.MEASURED])
        read = next(ln for ln in lines if ln.startswith("foreach ln")).split()[2:]
        self.assertEqual(sorted(read), sorted(nodes_read))


# ------------------------------------------------------------------------------
# The bench's reading of the whole decoder
# ------------------------------------------------------------------------------
def decoder_text(ia=0, worst=("MAG0", (0, 0, 2)), low=None, extra=""):
    low = low or {}
    vals = {s.name: low.get(s.name, 100.0 + i) for i, s in enumerate(T3)}
    out = [f"worst_mv = {min(vals.values()):.3f}"]
    out += [f"worst_{n.lower()}_mv = {v:.3f}" for n, v in vals.items()]
    out += ["fg_min_v = -0.0024", f"worst at stage {worst[0]}, pins {' '.join(map(str, worst[1]))}"]
    out += [f"worst_{n.lower()} at pins {ia} 1 0" for n in vals]
    return "\n".join(out) + "\n" + extra


class Decoder3(unittest.TestCase):
    def test_read(self):
        per, where = bench3.read_decoder(decoder_text(low={"MAG0": 62.298}), 0)
        self.assertAlmostEqual(per["MAG0"], 62.298)
        self.assertAlmostEqual(per["B025"], 100.0)
        self.assertEqual(where, ("MAG0", (0, 0, 2)))

    def test_missing_or_garbled_fails(self):
        good = decoder_text(low={"MAG0": 62.3})
        for bad in (good.replace("worst_mag1_mv = ", "worst_mag1 = "),
                    good.replace("worst_mag1_mv = 115.000", "worst_mag1_mv = 1l5.0"),
                    good.replace("worst_mag1_mv = 115.000", "worst_mag1_mv = nan"),
                    good.replace("worst at stage MAG0, pins 0 0 2", ""),
                    good + "worst at stage MAG0, pins 0 0 2\n",
                    "",
                    good.replace("pins 0 0 2", "pins 1 0 2")):       # pin A of another run
            with self.assertRaises(bench3.BenchError, msg=bad[-80:]):
                bench3.read_decoder(bad, 0)

    def test_worst_over_runs_both_orders(self):
        a = bench3.read_decoder(decoder_text(0, ("MAG0", (0, 0, 2)),
                                             {"MAG0": 62.30, "MAG1": 67.0}), 0)
        b = bench3.read_decoder(decoder_text(2, ("MAG0", (2, 1, 2)),
                                             {"MAG0": 61.90, "MAG1": 68.0}), 2)
        for runs, k in (([a, b], 1), ([b, a], 0)):
            per, (mv, stage, state) = bench3.decoder_worst(runs)
            self.assertAlmostEqual(mv, 61.90)
            self.assertEqual((stage, state), ("MAG0", (2, 1, 2)))
            self.assertEqual(per["MAG0"], (61.90, k))
            self.assertEqual(per["MAG1"], (67.0, 1 - k))

    def test_worst_stage_disagreeing_fails(self):
        # the run's figures make MAG0 its worst, but it names MAG1
        run = bench3.read_decoder(decoder_text(0, ("MAG1", (0, 0, 2)), {"MAG0": 60.0}), 0)
        with self.assertRaises(bench3.BenchError):
            bench3.decoder_worst([run])
        with self.assertRaises(bench3.BenchError):
            bench3.decoder_worst([])


class Bench3(unittest.TestCase):
    def test_stage_blocks(self):
        caps = {"B025": caps3("B025", {"VSS": 15}),
                "AB075": caps3("AB075", {"VSS": 30}),
                "SGN": caps3("SGN", {"VSS": 22})}
        own = mm.Block(0.8, -0.8e-3, {"rise": 154 * FF, "fall": 155 * FF},
                       {"rise": -0.5e-3, "fall": 0.04e-3}, {"rise": 4 * FF, "fall": 5 * FF})
        main = mm.Block(0.8, -0.5e-3, {"rise": 224 * FF, "fall": 225 * FF},
                        {"rise": -0.3e-3, "fall": 0.03e-3}, {"rise": 4 * FF, "fall": 5 * FF})
        reps, blocks, noises = bench3.stage_blocks(
            caps, {"B025": own, "SGN": main},
            {"B025": mm.Noise(1e-8, 2e-8), "SGN": mm.Noise(1e-8, 2e-8)}, CU)
        self.assertEqual(reps, {"B025": "B025", "AB075": "B025", "SGN": "SGN"})
        self.assertIs(blocks["B025"], own)
        # AB075: 300 fF of units, C_sum 304 fF rising: pull-back 154/304 of B025's
        self.assertAlmostEqual(blocks["AB075"].pull["rise"], -0.5e-3 * 154 / 304, places=12)
        self.assertAlmostEqual(noises["AB075"].inv_v2, 1e-8 * 154.5 / 304.5, places=18)

    def test_ideal(self):
        # MAG0: least |f| 0.92 of 25 units, at 1.8 V
        self.assertAlmostEqual(bench3.ideal_v(w.stage("MAG0", T3), 1.8), 0.06624, places=9)
        self.assertAlmostEqual(bench3.ideal_v(w.stage("SGN", T3), 1.8), 2.0 / 22 * 1.8, places=9)

    def test_extra_params_follow_the_supply(self):
        with tempfile.TemporaryDirectory() as d:
            d = Path(d)
            (d / "deck.sp").write_text("* title\n.param ia=0\nr1 a 0 1k\n.end\n")
            text = bench.assemble(d / "deck.sp", "h", "n", set(), 1.8, d, {"ia": 2})
            self.assertTrue(text.rstrip().endswith(".param vdd=1.8\n.param ia=2\n.end"))


if __name__ == "__main__":
    unittest.main()
