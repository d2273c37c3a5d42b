#!/usr/bin/env python3
import glob
import importlib.util
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_rings.py"
CASES = ROOT / "tests" / "cases" / "rings"
OUT = ROOT / "build" / "rings"
GRID = int(re.search(r"pub const GRID: Nm = (\d+);", (ROOT / "crates" / "rxcells" / "src" / "rules.rs").read_text()).group(1))

spec = importlib.util.spec_from_file_location("guard_rings", CHECK)
guard_rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard_rings)


def run(*paths, environment=None):
    result = subprocess.run(
        [sys.executable, str(CHECK), *map(str, paths)],
        cwd=ROOT, capture_output=True, text=True, timeout=300, env=environment,
    )
    return result.returncode, result.stdout.splitlines(), result.stderr


def gds(name):
    return OUT / f"{name}.gds"


class Cases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        OUT.mkdir(parents=True, exist_ok=True)
        for case in sorted(CASES.glob("*.txt")):
            subprocess.run(
                [sys.executable, str(ROOT / "tests" / "layout_case.py"), str(case), str(gds(case.stem))],
                cwd=ROOT, check=True,
            )

    def judged(self, name, code):
        status, lines, errors = run(gds(name))
        self.assertEqual(status, code, "\n".join(lines) + errors)
        self.assertEqual(lines[-1].startswith("guard_rings: PASS"), code == 0, lines[-1])
        return lines

    def passes(self, name):
        lines = self.judged(name, 0)
        self.assertTrue(all(": ringed " in line or "nothing to judge" in line for line in lines[:-1]), lines)
        return "\n".join(lines)

    def fails(self, name, *phrases):
        text = "\n".join(self.judged(name, 1))
        for phrase in phrases:
            self.assertIn(phrase, text)
        return text

    # RINGS

    def test_closed_ring_passes_with_hand_figures(self):
        text = self.passes("closed")
        # diffusion (0, 0; 2, 1) um; ring round (-0.5, -0.5; 2.5, 1.5) grown by 0.41 um;
        # left and right rows start at -0.18 - 0.085 = -0.265, 0.235 um above the inner corner
        self.assertIn("ringed rx_quad_case (nFET) at (1.000, 0.500) um, diffusion (0.000, 0.000; 2.000, 1.000)", text)
        self.assertIn("p+ ring (-0.910, -0.910; 2.910, 1.910) um", text)
        self.assertIn("longest stretch without licon 0.235 um, without mcon 0.235 um", text)

    def test_gap_of_one_grid_step_opens_the_ring(self):
        self.fails("gap", "UNRINGED rx_quad_case", "is open")

    def test_side_without_contacts(self):
        self.fails("side_bare", "right side has no licon", "right side has no mcon")

    def test_licon_stretch_at_the_bound_passes(self):
        # 0.17 + 2 * 0.17 between the cuts at -0.18 and 0.5, and 0.5 and 1.18
        self.assertIn("without licon 0.510 um, without mcon 0.510 um", self.passes("stretch_inside"))
        self.assertIn("without licon 0.510 um, without mcon 0.510 um", self.passes("stretch_inside_bottom"))

    def test_licon_stretch_past_the_bound_fails_in_either_order(self):
        for name in ("stretch_past_low", "stretch_past_high"):
            with self.subTest(name):
                text = self.fails(name, "left side has 0.515 um without licon, over 0.510 um")
                self.assertNotIn("0.505 um without", text)

    def test_mcon_stretch_at_and_past_the_bound(self):
        # 0.17 + 2 * 0.19 = 0.55 um between the mcons at -0.18 and 0.54
        self.assertIn("without licon 0.235 um, without mcon 0.550 um", self.passes("mcon_inside"))
        self.fails("mcon_past", "left side has 0.555 um without mcon, over 0.550 um")

    def test_tap_enclosure_at_and_past_magic_all_round_value(self):
        self.passes("enclosure_inside")
        self.fails("enclosure_past", "left side has no licon", "5 for tap enclosure under 0.040 um all round")

    def test_met1_enclosure_at_and_past_m1_4(self):
        self.passes("met1_inside")
        self.fails("met1_past", "left side has no mcon", "5 for m1.4 enclosure")

    def test_licon_size_and_li_cover(self):
        self.fails("licon_size", "left side has no licon", "5 for licon.1 size")
        self.fails("no_li", "left side has no licon", "5 for no li cover")

    def test_wrong_tap_kind(self):
        self.fails("wrong_kind", "only an n+ ring (-0.910, -0.910; 2.910, 1.910) round it, where p+ is needed")

    def test_substrate_ring_outside_a_tub_does_not_count(self):
        self.fails("tub_substrate", "the p+ ring (-0.910, -0.910; 2.910, 1.910) round it lies outside its own p region")

    def test_pfet_mirror_in_n_plus_ring(self):
        self.assertIn("ringed rx_mirror_case (pFET) at (1.000, 0.500) um", self.passes("mirror_p"))
        self.assertIn("n+ ring (-0.910, -0.910; 2.910, 1.910) um", self.passes("mirror_p"))

    def test_innermost_ring_is_judged_whichever_is_drawn_first(self):
        for name in ("nested_inner_first", "nested_outer_first"):
            with self.subTest(name):
                self.assertIn("p+ ring (-0.910, -0.910; 2.910, 1.910) um", self.passes(name))

    # GROUPS

    def test_unringed_quad_is_named_in_either_order(self):
        for name in ("two_quads_first", "two_quads_second"):
            with self.subTest(name):
                lines = self.judged(name, 1)
                unringed = [line for line in lines if ": UNRINGED " in line]
                ringed = [line for line in lines if ": ringed " in line]
                self.assertEqual(len(unringed), 1, lines)
                self.assertEqual(len(ringed), 1, lines)
                self.assertIn("rx_quad_case (nFET) at (11.000, 0.500) um", unringed[0])
                self.assertIn("rx_quad_case (nFET) at (1.000, 0.500) um", ringed[0])
                self.assertIn("1 of 2 device groups unringed", lines[-1])

    def test_shared_ring_is_nobody_s_own(self):
        text = self.fails("shared", "also holds rx_quad_small at (1.600, 0.500) um", "also holds rx_quad_small at (0.400, 0.500) um")
        self.assertEqual(text.count(": UNRINGED "), 2)

    def test_kind_that_cannot_be_told_fails(self):
        self.fails("no_implant", "rx_quad_case (kind unknown)", "kind cannot be told")

    def test_nothing_to_judge_passes(self):
        self.assertIn("nothing to judge", self.passes("nothing"))

    # INPUTS

    def test_no_top_cell(self):
        self.fails("empty", f"{gds('empty')}: ERROR no top cell")

    def test_two_top_cells(self):
        self.fails("two_tops", "ERROR 2 top cells (ring, rx_quad_case)")

    def test_unknown_layer_is_named(self):
        self.fails("unknown_layer", "ERROR shapes on layer 99/0")

    def test_missing_file_is_named(self):
        status, lines, _ = run(OUT / "absent.gds")
        self.assertEqual(status, 1)
        self.assertIn(f"{OUT / 'absent.gds'}: ERROR no such file", lines)

    def test_garbled_file_fails(self):
        path = OUT / "garbled.gds"
        path.write_text("not a GDS stream\n")
        status, lines, _ = run(path)
        self.assertEqual(status, 1)
        self.assertTrue(lines[0].startswith(f"{path}: ERROR not a readable GDS"), lines)

    def test_every_file_given_is_judged(self):
        status, lines, _ = run(gds("gap"), gds("closed"))
        self.assertEqual(status, 1)
        self.assertTrue(any(line.startswith(f"{gds('gap')}: UNRINGED") for line in lines), lines)
        self.assertTrue(any(line.startswith(f"{gds('closed')}: ringed") for line in lines), lines)
        self.assertIn("1 of 2 device groups unringed, 0 of 2 files not judged", lines[-1])

    def test_no_arguments(self):
        self.assertEqual(run()[0], 2)

    def test_missing_pdk_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        status, lines, _ = run(gds("closed"), environment=environment)
        self.assertEqual(status, 1)
        self.assertIn("PDK_ROOT is not set", lines[-1])


class Helpers(unittest.TestCase):
    def test_longest_stretch_takes_the_greatest_in_either_order(self):
        self.assertEqual(guard_rings.longest_stretch([(0, 10), (25, 30), (36, 40)], 0, 40), 15)
        self.assertEqual(guard_rings.longest_stretch([(0, 4), (10, 15), (30, 40)], 0, 40), 15)
        self.assertEqual(guard_rings.longest_stretch([(36, 40), (0, 10), (5, 12)], 0, 40), 24)
        self.assertEqual(guard_rings.longest_stretch([], 0, 40), 40)
        self.assertEqual(guard_rings.longest_stretch([(-5, 3)], 0, 40), 37)

    def test_licon_7_holds_in_either_direction(self):
        # a 170 nm cut near the outer corner of a 410 nm ring round (0, 0; 10000, 10000)
        outer, inner = db.Box(-410, -410, 10410, 10410), db.Box(0, 0, 10000, 10000)
        fault = guard_rings.enclosure_fault
        self.assertIsNone(fault(db.Box(-290, -370, -120, -200), outer, inner, 40, 120))  # 120 left, far right
        self.assertIsNone(fault(db.Box(-370, -290, -200, -120), outer, inner, 40, 120))  # 120 below, far above
        self.assertEqual(fault(db.Box(-295, -295, -125, -125), outer, inner, 40, 120), "one direction")
        self.assertEqual(fault(db.Box(-375, -370, -205, -200), outer, inner, 40, 120), "all round")


class Built(unittest.TestCase):
    # Rows of GuardRing::build: horizontal ones from outer.x0 + licon.7, vertical ones from
    # inner.y0 + licon.2, each centred by spread() on the grid.
    def expected_stretch(self, outer, width, size, space):
        rules = guard_rings.read_rules()
        inner = outer.enlarged(-width, -width)

        def spread(low, high):
            count = (high - low - size) // (size + space) + 1
            used = count * size + (count - 1) * space
            start = low + ((high - low - used) // 2) // GRID * GRID
            return [(start + k * (size + space), start + k * (size + space) + size) for k in range(count)]

        along_x = spread(outer.left + rules.licon_tap_one_dir, outer.right - rules.licon_tap_one_dir)
        along_y = spread(inner.bottom + rules.licon_space, inner.top - rules.licon_space)
        return max(
            guard_rings.longest_stretch(along_x, inner.left, inner.right),
            guard_rings.longest_stretch(along_y, inner.bottom, inner.top),
        )

    def test_built_gds_pass(self):
        paths = sorted(glob.glob(str(ROOT / "build" / "gds" / "*.gds")))
        if not paths:
            self.fail("build/gds holds no GDS: run `make views` first")
        status, lines, errors = run(*paths)
        self.assertEqual(status, 0, "\n".join(lines) + errors)
        rules = guard_rings.read_rules()
        for name in ("qpmixer", "rx_quad_tub", "rx_mirror_n", "rx_mirror_p"):
            with self.subTest(name):
                found = [line for line in lines if line.startswith(str(ROOT / "build" / "gds" / f"{name}.gds"))]
                self.assertEqual(len(found), 1, lines)
                match = re.search(
                    r"ring \((\S+), (\S+); (\S+), (\S+)\) um, longest stretch without licon (\S+) um, without mcon (\S+) um",
                    found[0],
                )
                self.assertIsNotNone(match, found[0])
                outer = db.Box(*(round(float(value) * 1000) for value in match.groups()[:4]))
                layout = db.Layout()
                layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
                widths = {int(cell.name.rsplit("_w", 1)[1]) for cell in layout.each_cell() if cell.name.startswith("rx_ring_")}
                self.assertEqual(len(widths), 1, widths)
                width = widths.pop()
                licon = self.expected_stretch(outer, width, rules.licon_size, rules.licon_space)
                mcon = self.expected_stretch(outer, width, rules.mcon_size, rules.mcon_space)
                self.assertEqual(round(float(match.group(5)) * 1000), licon)
                self.assertEqual(round(float(match.group(6)) * 1000), mcon)


if __name__ == "__main__":
    unittest.main()
