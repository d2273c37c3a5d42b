#!/usr/bin/env python3
import math
import re
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "tests"))
import geometry  # noqa: E402
from layout_case import read_case  # noqa: E402

CASES = ROOT / "tests" / "cases" / "geometry"
BUILD = ROOT / "build" / "test_geometry"
CHECK = ROOT / "checks" / "geometry.py"


def case_gds(name):
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / f"{name}.gds"
    read_case(CASES / f"{name}.txt").write(str(path))
    return path


def run_check(*arguments):
    result = subprocess.run([sys.executable, str(CHECK), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def resistance(text, net):
    """R of a net from its row in the check's first table that names it."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [net]]
    if not rows:
        raise AssertionError(f"no row for {net} in:\n{text}")
    return float(rows[0][1])


def tech():
    return geometry.read_tech(geometry.kit_file("magic", "sky130A.tech"))


def open_net(case, name):
    rules = geometry.read_rules()
    return geometry.Block(case_gds(case), rules).net(name), rules


class TechFile(unittest.TestCase):
    def test_default_ngspice_values(self):
        values = {name: value.ohms for name, value in tech().items()}
        expected = {"Li": 12.8, "Met1": 0.125, "Met2": 0.125, "Met3": 0.047, "Poly": 48.2,
                    "ndc": 185.0, "pdc": 585.0, "pc": 152.0, "Mcon": 9.3, "Via1": 4.5, "Via2": 3.41}
        self.assertEqual(values.keys(), expected.keys())
        for name, ohms in expected.items():
            self.assertAlmostEqual(values[name], ohms, places=9, msg=name)

    def edited_copy(self, name, old, new):
        text = geometry.kit_file("magic", "sky130A.tech").read_text()
        lines = text.splitlines(keepends=True)
        hits = [number for number, line in enumerate(lines) if line.split()[:2] == old.split()[:2]]
        self.assertGreaterEqual(len(hits), 1)
        lines[hits[0]] = new
        BUILD.mkdir(parents=True, exist_ok=True)
        path = BUILD / name
        path.write_text("".join(lines))
        return path

    def test_missing_line(self):
        path = self.edited_copy("missing.tech", "contact m2c", "")
        with self.assertRaisesRegex(geometry.Failure, "contact m2c"):
            geometry.read_tech(path)
        code, _, error = run_check(case_gds("strip"), "-", "--lo", "A", "--rf", "none", "--pairs", "none", "--tech", path)
        self.assertEqual(code, 2)
        self.assertIn("contact m2c", error)

    def test_garbled_line(self):
        path = self.edited_copy("garbled.tech", "resist (allm1)/metal1", " resist (allm1)/metal1 12x5\n")
        with self.assertRaisesRegex(geometry.Failure, "12x5"):
            geometry.read_tech(path)

    def test_missing_file(self):
        with self.assertRaises(geometry.Failure):
            geometry.read_tech(BUILD / "no.tech")


class Mesh(unittest.TestCase):
    def test_met1_strip_of_18_squares(self):
        # The pin holds the first square and the end region the last, leaving 18 between them.
        net, rules = open_net("strip", "A")
        for cell in (0.5, 0.3):
            result = geometry.path_resistance(net, tech(), rules, "Met1", geometry.db.Region(geometry.db.Box(9500, 0, 10000, 500)), cell)
            self.assertAlmostEqual(result.ohms, 18 * 0.125, delta=1e-6)

    def test_via_chain(self):
        net, rules = open_net("via_chain", "A")
        result = geometry.path_resistance(net, tech(), rules, "Met1", geometry.db.Region(geometry.db.Box(6000, 0, 7000, 1000)))
        cuts = 4.5 + 3.41 / 2 + 3.41 + 4.5
        wires = 2 * 0.125 + 2 * 0.047 + 2 * 0.125  # 2 squares each of met2, met3 and met2 between cut centres
        self.assertAlmostEqual(result.ohms, cuts + wires, delta=0.02 * (cuts + wires))
        self.assertAlmostEqual(result.shares["Via1"], 2 * 4.5, delta=0.01)
        self.assertAlmostEqual(result.shares["Via2"], 3.41 / 2 + 3.41, delta=0.01)

    def test_solver_against_dense_solve(self):
        generator = np.random.default_rng(7)
        network = geometry.Network()
        count = 60
        network.add(count)
        chain = np.arange(count - 1)
        network.join(chain, chain + 1, generator.uniform(0.01, 50, count - 1), "chain")
        extra_a, extra_b = generator.integers(0, count, 80), generator.integers(0, count, 80)
        keep = extra_a != extra_b
        network.join(extra_a[keep], extra_b[keep], generator.uniform(0.01, 50, int(keep.sum())), "cross")
        sinks = np.array([10, 33, 59])
        weights = np.array([0.2, 0.3, 0.5])
        result = geometry.solve(network, np.array([0]), sinks, weights, "random")

        a, b, conductance, _ = network.arrays()
        matrix = np.zeros((count, count))
        np.add.at(matrix, (a, a), conductance)
        np.add.at(matrix, (b, b), conductance)
        np.add.at(matrix, (a, b), -conductance)
        np.add.at(matrix, (b, a), -conductance)
        current = np.zeros(count)
        current[sinks] = -weights
        voltage = np.zeros(count)
        voltage[1:] = np.linalg.solve(matrix[1:, 1:], current[1:])
        self.assertAlmostEqual(result.ohms, -weights @ voltage[sinks], delta=1e-8 * result.ohms)
        self.assertAlmostEqual(sum(result.shares.values()), result.ohms, delta=1e-8 * result.ohms)


class LoPath(unittest.TestCase):
    def test_just_inside_and_just_past_one_ohm(self):
        code, out, _ = run_check(case_gds("lo_inside"), "-", "--lo", "LOP", "--rf", "none", "--pairs", "none")
        self.assertEqual(code, 0, out)
        self.assertTrue(0.95 < resistance(out, "LOP") <= 1.0)
        code, out, _ = run_check(case_gds("lo_past"), "-", "--lo", "LOP", "--rf", "none", "--pairs", "none")
        self.assertEqual(code, 3, out)
        self.assertTrue(1.0 < resistance(out, "LOP") < 1.05)
        self.assertRegex(out, r"check:miss:geometry\.lo\.LOP 1\.0\d\d ohm, at most 1\.000 ohm, margin 0\.02000 ohm: ")

    def test_against_hand(self):
        # 22 strips of 12 stacked licon, mcon and via1 cuts; the 10 um plate with a sink every
        # 2 um from 1 um on; the bar from the pin's edge, 3.5 um.
        strips = (185 + 9.3 + 4.5) / 12 / 22
        plate = 0.125 / 10 * (1 + 2 * sum((m / 22) ** 2 for m in range(1, 22)))
        bar = 0.125 * 3.5 / 10
        net, rules = open_net("lo_inside", "LOP")
        result = geometry.lo_resistance(net, tech(), rules)
        self.assertAlmostEqual(result.ohms, strips + plate + bar, delta=0.02 * (strips + plate + bar))
        self.assertAlmostEqual(result.shares["ndc"] + result.shares["Mcon"] + result.shares["Via1"], strips, delta=0.01 * strips)
        finer = geometry.lo_resistance(net, tech(), rules, 0.25)
        self.assertAlmostEqual(finer.ohms, result.ohms, delta=0.01 * result.ohms)

    def test_strip_weights_follow_gate_width(self):
        net, rules = open_net("lo_weights", "LOP")
        network, meshes = geometry.build(net, tech(), rules, geometry.CELL_UM)
        _, weights, detail = geometry.lo_sinks(net, tech(), rules, network, meshes)
        self.assertEqual(sorted(np.round(weights, 9)), sorted(np.round([2 / 3, 1 / 6, 1 / 6], 9)))
        self.assertAlmostEqual(detail["gate width um"], 15.0)
        self.assertEqual(detail["strips"], 2)

    def test_missing_label(self):
        code, _, error = run_check(case_gds("lo_inside"), "-", "--lo", "LOP,LON", "--rf", "none", "--pairs", "none")
        self.assertEqual(code, 2)
        self.assertIn("no label LON", error)

    def test_missing_gds(self):
        code, _, error = run_check(BUILD / "absent.gds", "-", "--lo", "LOP", "--rf", "none", "--pairs", "none")
        self.assertEqual(code, 2)
        self.assertIn("cannot read the GDS", error)


class GateNetwork(unittest.TestCase):
    def test_finger_fed_at_one_end_gives_a_third_of_its_body(self):
        # The two fingers differ only in 5 um of body, 20 squares of poly.
        short, rules = open_net("finger_short", "RFP")
        long, _ = open_net("finger_long", "RFP")
        body = 48.2 * (5 / 0.25)
        for cell in (0.5, 0.25):
            step = geometry.rf_resistance(long, tech(), rules, cell).ohms - geometry.rf_resistance(short, tech(), rules, cell).ohms
            self.assertAlmostEqual(step, body / 3, delta=0.01 * body / 3)

    def test_finger_against_hand(self):
        net, rules = open_net("finger_short", "RFP")
        result = geometry.rf_resistance(net, tech(), rules)
        self.assertAlmostEqual(result.shares["pc"], 152.0, delta=0.5)
        # contact, 0.3 um of 0.25 um poly to the diffusion, the head, and a third of the body
        hand = 152 + 48.2 * 0.3 / 0.25 + 48.2 * 0.5 + 48.2 * 20 / 3
        self.assertAlmostEqual(result.ohms, hand, delta=0.05 * hand)

    def test_just_inside_and_just_past_half_a_decibel(self):
        code, out, _ = run_check(case_gds("gate_inside"), "-", "--lo", "none", "--rf", "RFP", "--pairs", "none", "--gate-cap", "79e-15")
        self.assertEqual(code, 0, out)
        inside = re.search(r"greatest: RFP at given, ([\d.]+) dB", out)
        self.assertTrue(0.45 < float(inside.group(1)) <= 0.5)
        code, out, _ = run_check(case_gds("gate_past"), "-", "--lo", "none", "--rf", "RFP", "--pairs", "none", "--gate-cap", "79e-15")
        self.assertEqual(code, 3, out)
        past = re.search(r"greatest: RFP at given, ([\d.]+) dB", out)
        self.assertTrue(0.5 < float(past.group(1)) < 0.55)
        self.assertRegex(out, r"check:miss:geometry\.rf_loss 0\.5\d+ dB, at most 0\.5000 dB, margin 0\.02000 dB: greatest gate network loss, RFP at given")

    def test_greatest_net_in_both_orders(self):
        for case, lone in (("gate_pair", "RFP"), ("gate_pair_swapped", "RFN")):
            code, out, _ = run_check(case_gds(case), "-", "--lo", "none", "--pairs", "none", "--gate-cap", "20e-15")
            self.assertEqual(code, 0, out)
            self.assertRegex(out, rf"greatest: {lone} at given")
            other = "RFN" if lone == "RFP" else "RFP"
            self.assertGreater(resistance(out, lone), 1.9 * resistance(out, other))

    def test_loss_against_layout_note(self):
        # 8.5 ohm against 1.5 pF is 0.16 dB by hand in doc/layout.md.
        self.assertAlmostEqual(geometry.loss_db(8.5, 1.5e-12), 0.16, delta=0.005)
        x = 2 * math.pi * 2.4e9 * 300 * 50e-15
        self.assertAlmostEqual(geometry.loss_db(300, 50e-15), 10 * math.log10(1 + x * x), places=12)

    def test_worst_in_both_orders(self):
        self.assertEqual(geometry.worst({("RFP", "tt"): 0.2, ("RFN", "tt"): 0.3}), ("RFN", "tt"))
        self.assertEqual(geometry.worst({("RFP", "tt"): 0.3, ("RFN", "tt"): 0.2}), ("RFP", "tt"))
        self.assertEqual(geometry.worst({("RFP", "tt"): 0.2, ("RFP", "ff_hot"): 0.4, ("RFP", "ss_cold"): 0.1}), ("RFP", "ff_hot"))
        with self.assertRaises(geometry.Failure):
            geometry.worst({})


class GateCapacitance(unittest.TestCase):
    def quad(self):
        devices = [device for device in geometry.read_view(geometry.VIEW) if device.nodes[1] in ("RFP", "RFN")]
        self.assertEqual(sorted((device.nodes[0], device.nodes[1], device.nodes[2]) for device in devices),
                         [("IFN", "RFN", "LOP"), ("IFN", "RFP", "LON"), ("IFP", "RFN", "LON"), ("IFP", "RFP", "LOP")])
        return devices

    def test_strong_inversion_against_oxide(self):
        # At 1.8 V of gate and no LO, cgg is the oxide's W L less the inversion layer's and
        # the poly's depletion, plus the overlaps.
        devices = self.quad()
        models = geometry.kit_file("combined", "continuous", "models_fet.spice").read_text()
        blocks = re.findall(r"\.model nlowvt_model\.\d+ nmos(.*?)(?=\n\.model|\Z)", models, re.DOTALL)
        toxe = {float(value) for block in blocks for value in re.findall(r"\btoxe = ([0-9.Ee+-]+)", block)}
        epsrox = {float(value) for block in blocks for value in re.findall(r"\bepsrox = ([0-9.Ee+-]+)", block)}
        self.assertEqual((len(toxe), len(epsrox)), (1, 1))
        oxide = epsrox.pop() * 8.854e-12 / toxe.pop()  # F/m2
        area = 0.0
        for device in devices:
            if device.nodes[1] == "RFP":
                words = dict(word.split("=") for word in device.parameters.split())
                area += float(words["w"]) * float(words["l"]) * float(words["m"]) * 1e-12
        deck = geometry.gate_deck(("tt", "tt", 27.0), devices, ["RFP", "RFN"], ["LOP", "LON"], 1.8, 0.0, 0.0, geometry.FREQUENCY)
        folder = BUILD / "strong_inversion"
        values = geometry.read_gate_values(geometry.run_ngspice(deck, folder), ["RFP", "RFN"], folder)
        for net in ("RFP", "RFN"):
            self.assertTrue(0.7 < values[net] / (oxide * area) < 1.3, f"{net}: {values[net]:.4g} F against {oxide * area:.4g} F")

    def test_missing_start(self):
        starts = BUILD / "starts.tsv"
        BUILD.mkdir(parents=True, exist_ok=True)
        starts.write_text("vg_start\ttt\t0.40\t0.1065\nif_start\ttt\t0.40\t0.1300\n")
        corners = [("tt", "tt", 27.0), ("ss_cold", "ss", -20.0)]
        with self.assertRaisesRegex(geometry.Failure, "ss_cold"):
            geometry.gate_capacitances(corners, ["RFP", "RFN"], ["LOP", "LON"], geometry.VIEW, starts, 0.40, geometry.FREQUENCY, BUILD / "runs", 1)

    def test_garbled_start(self):
        starts = BUILD / "garbled.tsv"
        BUILD.mkdir(parents=True, exist_ok=True)
        starts.write_text("vg_start\ttt\t0.40\t0.10x\n")
        with self.assertRaises(geometry.Failure):
            geometry.read_starts(starts, 0.40)

    def test_corners_of_the_limits(self):
        corners = geometry.read_corners()
        self.assertEqual([corner[0] for corner in corners], ["tt", "ss_cold", "ff_hot", "sf", "fs"])
        self.assertEqual(dict((name, (process, temp)) for name, process, temp in corners)["ss_cold"], ("ss", -20.0))


class PairCapacitance(unittest.TestCase):
    def test_sum_by_hand(self):
        totals = geometry.read_capacitances(CASES / "pair_inside.spice")
        self.assertAlmostEqual(totals["IFP"], 100e-15, delta=1e-21)
        self.assertAlmostEqual(totals["IFN"], 104.9e-15, delta=1e-21)
        self.assertAlmostEqual(totals["VSS"], 684.9e-15, delta=1e-21)

    def test_inside_and_past_in_both_orders(self):
        for case, code in (("pair_inside", 0), ("pair_inside_reversed", 0), ("pair_past", 3), ("pair_past_reversed", 3)):
            result, out, error = run_check("-", CASES / f"{case}.spice", "--lo", "none", "--rf", "none", "--pairs", "IFP:IFN")
            self.assertEqual(result, code, case + out + error)
            misses = [line for line in out.splitlines() if line.startswith("check:miss:")]
            self.assertEqual(len(misses), 1 if code else 0, out)
            if code:
                self.assertRegex(misses[0], r"^check:miss:geometry\.pair\.IFP_IFN 5\.\d+%, at most 5\.000%, margin 0\.2000%: ")
        self.assertAlmostEqual(geometry.pair_mismatch(100.0, 104.9), 0.049)
        self.assertAlmostEqual(geometry.pair_mismatch(104.9, 100.0), 0.049)

    def test_garbled_line(self):
        code, _, error = run_check("-", CASES / "pair_garbled.spice", "--lo", "none", "--rf", "none", "--pairs", "IFP:IFN")
        self.assertEqual(code, 2)
        self.assertIn("pair_garbled.spice:5", error)

    def test_missing_net_and_file(self):
        code, _, error = run_check("-", CASES / "pair_inside.spice", "--lo", "none", "--rf", "none", "--pairs", "RFP:RFN")
        self.assertEqual(code, 2)
        self.assertIn("no capacitor on RFP", error)
        code, _, error = run_check("-", BUILD / "absent.spice", "--lo", "none", "--rf", "none", "--pairs", "IFP:IFN")
        self.assertEqual(code, 2)
        self.assertIn("cannot read the extracted netlist", error)


if __name__ == "__main__":
    unittest.main()
