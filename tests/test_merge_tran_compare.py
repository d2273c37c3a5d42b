#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_tran_compare import Disagreement, Failure, check, compare, grid, read  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "merge_tran"


def case(name):
    return str(CASES / f"{name}.txt")


class Compare(unittest.TestCase):
    def test_identical(self):
        result = compare(case("reference"), case("reference"))
        self.assertEqual(result["if_diff"][0], 0.0)
        self.assertEqual(result["v(vg)"][0], 0.0)
        self.assertTrue(result["shared_times"])
        self.assertAlmostEqual(result["if_peak"], 0.087)
        check(result)

    def test_just_inside_on_other_time_points(self):
        for first, second in (("reference", "inside"), ("inside", "reference")):
            result = compare(case(first), case(second))
            self.assertFalse(result["shared_times"])
            self.assertAlmostEqual(result["if_diff"][0], 0.099e-3, delta=1e-9)
            self.assertAlmostEqual(result["if_diff"][1], 20e-9, delta=1e-15)
            self.assertAlmostEqual(result["v(vg)"][0], 0.099e-3, delta=1e-9)
            self.assertAlmostEqual(result["v(vg)"][1], 10e-9, delta=1e-15)
            check(result)

    def test_just_past_either_signal_in_both_orders(self):
        for other in ("past_if", "past_vg"):
            for first, second in (("reference", other), (other, "reference")):
                result = compare(case(first), case(second))
                self.assertAlmostEqual(max(result["if_diff"][0], result["v(vg)"][0]), 0.101e-3, delta=1e-9)
                with self.assertRaises(Disagreement) as caught:
                    check(result)
                item = "if" if other == "past_if" else "vg"
                self.assertEqual(len(caught.exception.lines), 1)
                self.assertTrue(caught.exception.lines[0].startswith(
                    f"check:miss:merge_tran.{item} 0.1010 mV, at most 0.1000 mV, margin 0.05000 mV: "), caught.exception.lines)

    def test_greatest_difference_whichever_is_higher(self):
        for first, second in (("reference", "mixed"), ("mixed", "reference")):
            result = compare(case(first), case(second))
            self.assertAlmostEqual(result["if_diff"][0], 0.12e-3, delta=1e-9)
            self.assertAlmostEqual(result["if_diff"][1], 20e-9, delta=1e-15)
            with self.assertRaises(Failure):
                check(result)

    def test_window_not_covered(self):
        for first, second in (("reference", "short"), ("short", "reference")):
            with self.assertRaises(Failure):
                compare(case(first), case(second))

    def test_window_not_whole_steps(self):
        with self.assertRaises(Failure):
            grid(0.0, 30e-9, 7e-12)
        self.assertEqual(len(grid(0.0, 30e-9, 10e-12)), 3001)


class Read(unittest.TestCase):
    def test_unusable_files(self):
        for name in ("missing", "empty", "garbled", "truncated", "nan", "other_columns", "backwards"):
            with self.subTest(name=name), self.assertRaises(Failure):
                read(case(name))

    def test_unusable_file_fails_the_comparison_in_both_orders(self):
        for name in ("missing", "garbled", "truncated"):
            for first, second in (("reference", name), (name, "reference")):
                with self.subTest(first=first, second=second), self.assertRaises(Failure) as caught:
                    compare(case(first), case(second))
                self.assertNotIsInstance(caught.exception, Disagreement)


if __name__ == "__main__":
    unittest.main()
