#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pair_values import Failure, compare, parse  # noqa: E402


class Compare(unittest.TestCase):
    def test_resistance_just_inside_and_past_five_percent(self):
        self.assertAlmostEqual(compare("cell.r_a", 2098.0, 2000.0), 0.049)
        self.assertAlmostEqual(compare("cell.r_a", 1902.0, 2000.0), -0.049)
        with self.assertRaises(Failure):
            compare("cell.r_a", 2102.0, 2000.0)
        with self.assertRaises(Failure):
            compare("cell.r_a", 1898.0, 2000.0)

    def test_capacitance_just_inside_and_past_ten_percent(self):
        compare("cell.c_a", 2.19e-12, 2.0e-12)
        with self.assertRaises(Failure):
            compare("cell.c_a", 2.21e-12, 2.0e-12)
        with self.assertRaises(Failure):
            compare("cell.c_b", 1.79e-12, 2.0e-12)

    def test_factor_of_two_either_way(self):
        for measured, hand in ((4000.0, 2000.0), (2000.0, 4000.0)):
            with self.assertRaises(Failure):
                compare("cell.r_b", measured, hand)

    def test_unknown_kind_and_sign(self):
        with self.assertRaises(Failure):
            compare("cell.q_a", 1.0, 1.0)
        with self.assertRaises(Failure):
            compare("cell.r_a", -2000.0, 2000.0)
        with self.assertRaises(Failure):
            compare("cell.c_a", 2e-12, 0.0)


class Parse(unittest.TestCase):
    def test_values_among_other_lines(self):
        text = "Circuit: deck\nr_a = 1999.14\nNote: something\nr_b = 2.0e3\n"
        self.assertEqual(parse(text, ["r_a", "r_b"], "deck"), {"r_a": 1999.14, "r_b": 2000.0})

    def test_missing_line(self):
        with self.assertRaises(Failure):
            parse("r_a = 1999.14\n", ["r_a", "r_b"], "deck")

    def test_empty_output(self):
        with self.assertRaises(Failure):
            parse("", ["r_a"], "deck")

    def test_garbled_value(self):
        for word in ("1999.1x", "nan", "inf", "-"):
            with self.assertRaises(Failure):
                parse(f"r_a = {word}\n", ["r_a"], "deck")

    def test_printed_twice(self):
        with self.assertRaises(Failure):
            parse("r_a = 1\nr_a = 2\n", ["r_a"], "deck")


if __name__ == "__main__":
    unittest.main()
