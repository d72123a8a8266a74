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


if __name__ == "__main__":
    unittest.main()
