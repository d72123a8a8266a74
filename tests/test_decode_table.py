# ==============================================================================
# test_decode_table: reading of the decode log
# ==============================================================================

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import decode_table as dt  # noqa: E402

# codes of v = -4 +3 -3 +4 0 -1 +2 -2 +1, the bench's order
RIGHT = ["1100", "0011", "1011", "0100", "0000", "1001", "0010", "1010", "0001"]


def log(codes, valid=1.8):
    lines = ["Circuit: lockstrap decode"]
    for k, code in enumerate(codes, start=1):
        v = [1.8 if c == "1" else 1e-8 for c in code]
        lines.append(f"decode {k} at {3 * k}.037u: ok 1, sgn {v[0]} mag2 {v[1]} mag1 {v[2]} mag0 {v[3]} valid {valid}")
    return "\n".join(lines)


class Table(unittest.TestCase):
    def test_all_right(self):
        text, right = dt.table(log(RIGHT), 1.8)
        self.assertEqual(right, 9)
        self.assertIn("| supply | ground | +2 | 0010 | 0010 | 1 | yes |", text)

    def test_one_bit_wrong_in_either_place(self):
        for k in (0, 8):
            codes = list(RIGHT)
            codes[k] = codes[k][:3] + ("1" if codes[k][3] == "0" else "0")
            with self.subTest(decode=k + 1):
                self.assertEqual(dt.table(log(codes), 1.8)[1], 8)

    def test_valid_low_is_wrong(self):
        self.assertEqual(dt.table(log(RIGHT, valid=0.0), 1.8)[1], 0)

    def test_expected_codes(self):
        self.assertEqual([''.join(map(str, dt.expected(3 * a + b))) for a, b in dt.ORDER], RIGHT)

    def test_missing_or_garbled_line_fails(self):
        text = log(RIGHT).splitlines()
        for bad in (text[:-1], text[:5] + ["decode 5 at 15.037u: ok 1, sgn x mag2"] + text[6:]):
            with self.subTest(lines=len(bad)):
                with self.assertRaises(ValueError):
                    dt.table("\n".join(bad), 1.8)


# ---- what was simulated, from the run's netlist ------------------------------------
def cell(name, kind=None, body="X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15", children=()):
    head = f"* {name}, {kind}" if kind else f"* {name}"
    kids = [f".subckt {c} a b VSS\n{body}\n.ends {c}" for c in children]
    return "\n".join([head, *kids, f".subckt {name} a b VSS", body, f".ends {name}", ""])


def cells(*parts):
    return "\n".join(["* The cells of bench decode", *parts])


class Simulated(unittest.TestCase):
    def test_core_extracted(self):
        kinds = dt.simulated(cells(cell("ls_core", "extracted by Magic")))
        self.assertEqual(kinds, {"ls_core": "extracted by Magic"})
        self.assertEqual(dt.heading(kinds), "extracted by Magic: ls_core")

    def test_leaves_extracted_name_no_schematic(self):
        names = ["ls_phase", "ls_sampler", "ls_msb_path", "ls_lsb_path", "ls_latch"]
        text = dt.heading(dt.simulated(cells(*[cell(n, "extracted by Magic") for n in names])))
        self.assertEqual(text, "extracted by Magic: " + ", ".join(names))
        self.assertNotIn("schematic", text)

    def test_schematic_with_children_and_banners(self):
        phase = cell("ls_phase", children=["ls_phase_pair"])
        core = cell("ls_fginv_pre", children=["ls_fginv_core"]).replace(
            ".subckt ls_fginv_pre", "* ====================\n* ---- gated outputs ----\n.subckt ls_fginv_pre")
        kinds = dt.simulated(cells(phase, core))
        self.assertEqual(kinds, {"ls_phase": "schematic", "ls_fginv_pre": "schematic"})
        self.assertEqual(dt.heading(kinds), "schematic: ls_phase, ls_fginv_pre")

    def test_mixed_and_kit_cells_in_either_order(self):
        parts = [cell("ls_latch"), cell("sky130_fd_sc_hd__nand2_1"), cell("ls_lsb_path", "extracted by Magic"),
                 cell("sky130_fd_sc_hd__dfrtp_1")]
        for order in (parts, parts[::-1]):
            with self.subTest(first=order[0].splitlines()[0]):
                self.assertEqual(dt.heading(dt.simulated(cells(*order))),
                                 "extracted by Magic: ls_lsb_path; schematic: ls_latch, 2 sky130_fd_sc_hd cells")

    def test_other_extractor_named(self):
        kinds = dt.simulated(cells(cell("ls_core", "extracted by the project")))
        self.assertEqual(dt.heading(kinds), "extracted by the project: ls_core")

    def test_missing_or_garbled_netlist_fails(self):
        bad = {"empty": "",
               "no header": ".subckt ls_core a b VSS\n.ends ls_core\n",
               "header without its subckt": "* ls_latch, extracted by Magic\n" + cell("ls_core")
                                            + ".subckt ls_latch a\n.ends ls_latch\n",
               "two kinds of one cell": cells(cell("ls_core"), cell("ls_core", "extracted by Magic"))}
        for what, text in bad.items():
            with self.subTest(what):
                with self.assertRaises(ValueError):
                    dt.simulated(text)


if __name__ == "__main__":
    unittest.main()
