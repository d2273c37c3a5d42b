#!/usr/bin/env python3
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
RULES_RS = ROOT / "crates" / "rxcells" / "src" / "rules.rs"
GROUP_PREFIXES = ("rx_quad_", "rx_mirror_")
SIDES = ("bottom", "top", "left", "right")
TAP_KIND = {"n": "p", "p": "n"}  # nFETs take a p+ ring, pFETs an n+ ring


class CheckError(Exception):
    pass


# RULE VALUES

@dataclass
class Rules:
    licon_size: int  # licon.1
    licon_space: int  # licon.2
    licon_tap_one_dir: int  # licon.7
    tap_contact_all_round: dict  # Magic wiring section, contact psc and nsc
    mcon_size: int  # mcon.1
    mcon_space: int  # mcon.2
    met1_over_mcon: int  # m1.4
    layers: dict  # Layer name of rules.rs to (layer, datatype)
    known: set  # every layer and datatype that may hold a shape

    # A row at minimum pitch with one cut left out leaves two spaces and a cut uncovered. A longer
    # stretch means two cuts missing in a row, or a row drawn sparser than that.
    @property
    def licon_stretch(self):
        return self.licon_size + 2 * self.licon_space

    @property
    def mcon_stretch(self):
        return self.mcon_size + 2 * self.mcon_space


def read_rules():
    try:
        text = RULES_RS.read_text()
    except OSError as error:
        raise CheckError(f"cannot read the rule values: {error}") from None
    values = {name: int(value.replace("_", "")) for name, value in re.findall(r"pub const (\w+): \w+ = ([0-9_]+);", text)}

    def value(name):
        if name not in values:
            raise CheckError(f"{RULES_RS} has no constant {name}")
        return values[name]

    layers = {name: (int(a), int(b)) for name, a, b in re.findall(r"Layer::(\w+) => \((\d+), (\d+)\)", text)}
    label_pin = re.findall(r"Layer::(\w+) => Some\(\((\d+), (\d+), (\d+)\)\)", text)
    needed = ("Diff", "Tap", "Nsdm", "Psdm", "Nwell", "Licon", "Li", "Mcon", "Met1")
    missing = [name for name in needed if name not in layers]
    if missing or not label_pin:
        raise CheckError(f"{RULES_RS}: no layer numbers for {', '.join(missing) or 'labels and pins'}")
    known = set(layers.values())
    for _, number, label, pin in label_pin:
        known.update({(int(number), int(label)), (int(number), int(pin))})

    rules = Rules(
        licon_size=value("LICON_1_SIZE"),
        licon_space=value("LICON_2_SPACE"),
        licon_tap_one_dir=value("LICON_7_TAP_ENCLOSURE_ONE_DIR"),
        tap_contact_all_round=read_tap_contacts(value("LICON_1_SIZE")),
        mcon_size=value("MCON_1_SIZE"),
        mcon_space=value("MCON_2_SPACE"),
        met1_over_mcon=value("MET1_4_MCON_ENCLOSURE"),
        layers=layers,
        known=known,
    )
    return rules


def read_tap_contacts(licon_size):
    """All-round tap enclosure of psc and nsc from the wiring section of the Magic tech file"""
    if "PDK_ROOT" not in os.environ:
        raise CheckError("PDK_ROOT is not set, so the Magic tech file cannot be read")
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    try:
        lines = tech.read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the Magic tech file: {error}") from None
    section = None
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None and words == ["wiring"]:
            section = "wiring"
        elif section == "wiring" and words == ["end"]:
            break
        elif section == "wiring" and words[0] == "contact" and len(words) >= 5 and words[1] in ("psc", "nsc"):
            # contact psc 170 psd 40 60 li 0 80: cut size, then the tap's all-round and one-way enclosure
            size, all_round = int(words[2]), int(words[4])
            if size != licon_size:
                raise CheckError(f"{tech}: contact {words[1]} is {size} nm, licon.1 in rules.rs is {licon_size} nm")
            found[words[1]] = all_round
    if set(found) != {"psc", "nsc"}:
        raise CheckError(f"{tech}: no wiring contact line for psc and nsc")
    return {"p": found["psc"], "n": found["nsc"]}


# GEOMETRY HELPERS

def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def box_inside_annulus(box, outer, inner):
    return outer.contains(box.p1) and outer.contains(box.p2) and not box.overlaps(inner)


def enclosure_fault(box, outer, inner, all_round, one_dir):
    """None when a ring between outer and inner encloses a cut all round and, in one direction, by licon.7"""
    if not box_inside_annulus(box.enlarged(all_round, all_round), outer, inner):
        return "all round"
    across = box_inside_annulus(box.enlarged(one_dir, 0), outer, inner)
    along = box_inside_annulus(box.enlarged(0, one_dir), outer, inner)
    return None if across or along else "one direction"


def longest_stretch(intervals, low, high):
    """Longest part of [low, high] that no interval covers"""
    longest = 0
    reached = low
    for start, end in sorted(intervals):
        if start > reached:
            longest = max(longest, min(start, high) - reached)
        reached = max(reached, end)
        if reached >= high:
            break
    return max(longest, high - reached)


# LAYOUT

@dataclass
class Group:
    name: str
    diffusion: db.Region
    box: db.Box
    kind: str = None


class Judge:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules
        self.layout = db.Layout()
        if not Path(path).is_file():
            raise CheckError("no such file")
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"not a readable GDS ({str(error).splitlines()[0]})") from None
        self.dbu = self.layout.dbu
        self.check_layers()
        tops = self.layout.top_cells()
        if not tops:
            raise CheckError("no top cell")
        if len(tops) > 1:
            raise CheckError(f"{len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))}), one is expected")
        self.top = tops[0]

    def check_layers(self):
        unknown = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in self.rules.known:
                continue
            if any(not cell.shapes(index).is_empty() for cell in self.layout.each_cell()):
                unknown.append(f"{info.layer}/{info.datatype}")
        if unknown:
            raise CheckError(f"shapes on layer {', '.join(unknown)}, which is not a layer of rules.rs")

    def to_dbu(self, nm):
        value = nm / (self.dbu * 1000)
        if abs(value - round(value)) > 1e-9:
            raise CheckError(f"{nm} nm is off the database unit of {self.dbu} um")
        return round(value)

    def flat(self, name, cell=None):
        number, datatype = self.rules.layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region((cell or self.top).begin_shapes_rec(index)).merged()

    # DEVICE GROUPS

    def groups(self):
        def matches(cell):
            return cell.name.startswith(GROUP_PREFIXES)

        innermost = set()
        for cell in self.layout.each_cell():
            if matches(cell) and not any(matches(self.layout.cell(index)) for index in cell.called_cells()):
                innermost.add(cell.cell_index())

        found = []

        def walk(cell, trans):
            if cell.cell_index() in innermost:
                diffusion = self.flat("Diff", cell).transformed(trans)
                found.append(Group(cell.name, diffusion, diffusion.bbox()))
                return
            for instance in cell.each_inst():
                for step in instance.cell_inst.each_cplx_trans():
                    walk(instance.cell, trans * step)

        walk(self.top, db.ICplxTrans())
        return found

    def place(self, group):
        box = group.box
        if box.empty():
            return "with no diffusion"
        centre = box.center()
        return f"at ({um(centre.x, self.dbu)}, {um(centre.y, self.dbu)}) um, diffusion {box_text(box, self.dbu)}"

    # JUDGEMENT

    def judge(self):
        groups = self.groups()
        if not groups:
            return [f"nothing to judge, no cell named {' or '.join(p + '*' for p in GROUP_PREFIXES)}"], 0, 0

        tap = self.flat("Tap")
        nsdm = self.flat("Nsdm")
        psdm = self.flat("Psdm")
        self.nwell = self.flat("Nwell")
        self.licon = self.flat("Licon")
        self.li = self.flat("Li")
        self.mcon = self.flat("Mcon")
        self.met1 = self.flat("Met1")
        world = self.top.bbox().enlarged(self.to_dbu(1000), self.to_dbu(1000))
        self.p_regions = (db.Region(world) - self.nwell).merged()
        self.n_regions = self.nwell
        self.taps = {"p": (tap & psdm).merged(), "n": (tap & nsdm).merged()}
        self.groups_found = groups

        lines = []
        unringed = 0
        for group in groups:
            ringed, verdict = self.judge_group(group, nsdm, psdm)
            kind = {"n": "nFET", "p": "pFET"}.get(group.kind, "kind unknown")
            if not ringed:
                unringed += 1
            lines.append(f"{'ringed' if ringed else 'UNRINGED'} {group.name} ({kind}) {self.place(group)}: {verdict}")
        return lines, len(groups), unringed

    def judge_group(self, group, nsdm, psdm):
        diffusion = group.diffusion
        if diffusion.is_empty():
            return False, "kind cannot be told, the cell holds no diffusion"
        under_n = (diffusion - nsdm).is_empty() and (diffusion & psdm).is_empty()
        under_p = (diffusion - psdm).is_empty() and (diffusion & nsdm).is_empty()
        in_nwell = (diffusion - self.nwell).is_empty()
        clear_of_nwell = (diffusion & self.nwell).is_empty()
        if under_n and clear_of_nwell:
            group.kind, wells, well_name = "n", self.p_regions, "p region"
        elif under_p and in_nwell:
            group.kind, wells, well_name = "p", self.n_regions, "n-well"
        elif under_n or under_p:
            return False, "kind cannot be told, " + ("n diffusion over n-well" if under_n else "p diffusion outside n-well")
        else:
            return False, "kind cannot be told, the diffusion is not wholly under nsdm or wholly under psdm"

        own_well = wells.interacting(diffusion)
        if own_well.count() != 1 or not (diffusion - own_well).is_empty():
            return False, f"its diffusion spans more than one {well_name}"
        tap_kind = TAP_KIND[group.kind]
        kind_name = f"{tap_kind}+"
        rings = self.rings_round(self.taps[tap_kind].inside(own_well), diffusion)
        if not rings:
            return False, "no ring, " + self.why_no_ring(group, tap_kind, own_well, well_name)

        polygon, hole = min(rings, key=lambda ring: ring[1].area())
        outer = polygon.bbox()
        if polygon.holes() != 1 or not db.Polygon(list(polygon.each_point_hull())).is_box() or not hole.is_box():
            return False, f"no ring judged, the {kind_name} tap round it {box_text(outer, self.dbu)} is not a rectangular annulus, which this rule does not judge"
        inner = hole.bbox()
        hole_region = db.Region(inner)
        for other in self.groups_found:
            if other is not group and not (other.diffusion & hole_region).is_empty():
                return False, f"no ring of its own, the {kind_name} ring {box_text(outer, self.dbu)} also holds {other.name} {self.place(other)}"

        faults, licon_longest, mcon_longest = self.contacts(tap_kind, outer, inner)
        ring = f"{kind_name} ring {box_text(outer, self.dbu)} um"
        if faults:
            return False, f"no contacted ring, {ring}: " + "; ".join(faults)
        return True, (
            f"{ring}, longest stretch without licon {um(licon_longest, self.dbu)} um, "
            f"without mcon {um(mcon_longest, self.dbu)} um"
        )

    def rings_round(self, taps, diffusion):
        rings = []
        for polygon in taps.each():
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                if (diffusion - db.Region(hole)).is_empty():
                    rings.append((polygon, hole))
        return rings

    def why_no_ring(self, group, tap_kind, own_well, well_name):
        kind_name = f"{tap_kind}+"
        other = TAP_KIND[tap_kind]
        for polygon in self.taps[tap_kind].inside(own_well).each():
            if polygon.bbox().contains(group.box.p1) and polygon.bbox().contains(group.box.p2):
                return f"the {kind_name} tap round it {box_text(polygon.bbox(), self.dbu)} is open"
        away = self.rings_round(self.taps[tap_kind] - self.taps[tap_kind].inside(own_well), group.diffusion)
        if away:
            polygon = min(away, key=lambda ring: ring[1].area())[0]
            return f"the {kind_name} ring {box_text(polygon.bbox(), self.dbu)} round it lies outside its own {well_name}"
        wrong = self.rings_round(self.taps[other], group.diffusion)
        if wrong:
            polygon = min(wrong, key=lambda ring: ring[1].area())[0]
            article = "an" if other == "n" else "a"
            return f"only {article} {other}+ ring {box_text(polygon.bbox(), self.dbu)} round it, where {kind_name} is needed"
        return f"no {kind_name} tap round it in its own {well_name}"

    # CONTACTS

    def contacts(self, tap_kind, outer, inner):
        rules = self.rules
        ring = db.Region(outer) - db.Region(inner)
        all_round = self.to_dbu(rules.tap_contact_all_round[tap_kind])
        one_dir = self.to_dbu(rules.licon_tap_one_dir)
        licon_size = self.to_dbu(rules.licon_size)
        mcon_size = self.to_dbu(rules.mcon_size)
        met1_over = self.to_dbu(rules.met1_over_mcon)

        # licons in the tap, under li
        candidates = self.licon.interacting(ring)
        covered = {polygon.bbox() for polygon in candidates.inside(self.li).each()}
        licons, refused = [], {}
        for polygon in candidates.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != licon_size or box.height() != licon_size:
                reason = "licon.1 size"
            elif enclosure_fault(box, outer, inner, all_round, one_dir):
                reason = {
                    "all round": f"tap enclosure under {um(all_round, self.dbu)} um all round",
                    "one direction": f"licon.7 tap enclosure under {um(one_dir, self.dbu)} um",
                }[enclosure_fault(box, outer, inner, all_round, one_dir)]
            elif box not in covered:
                reason = "no li cover"
            else:
                licons.append(box)
                continue
            refused[reason] = refused.get(reason, 0) + 1

        # mcons on the ring's li, under met1
        ring_li = self.li.interacting(db.Region(licons)) if licons else db.Region()
        candidates = self.mcon.interacting(ring)
        on_li = {polygon.bbox() for polygon in candidates.inside(ring_li).each()}
        met1_enclosed = db.Region([polygon.bbox().enlarged(met1_over, met1_over) for polygon in candidates.each()])
        met1_enclosed.merged_semantics = False
        under_met1 = {polygon.bbox().enlarged(-met1_over, -met1_over) for polygon in met1_enclosed.inside(self.met1).each()}
        mcons = []
        for polygon in candidates.each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != mcon_size or box.height() != mcon_size:
                reason = "mcon.1 size"
            elif not box_inside_annulus(box, outer, inner):
                reason = "mcon off the tap"
            elif box not in on_li:
                reason = "mcon off the ring's li"
            elif box not in under_met1:
                reason = "m1.4 enclosure"
            else:
                mcons.append(box)
                continue
            refused[reason] = refused.get(reason, 0) + 1

        faults = []
        longest = {}
        for layer, cuts, bound in (("licon", licons, rules.licon_stretch), ("mcon", mcons, rules.mcon_stretch)):
            bound = self.to_dbu(bound)
            longest[layer] = 0
            for side in SIDES:
                stretch, count = self.side_stretch(side, cuts, outer, inner)
                longest[layer] = max(longest[layer], stretch)
                if count == 0:
                    faults.append(f"{side} side has no {layer}")
                elif stretch > bound:
                    faults.append(
                        f"{side} side has {um(stretch, self.dbu)} um without {layer}, over {um(bound, self.dbu)} um"
                    )
        if faults and refused:
            faults.append("cuts refused: " + ", ".join(f"{count} for {reason}" for reason, count in sorted(refused.items())))
        return faults, longest["licon"], longest["mcon"]

    # Stretches run along the inner edge of each side, which faces the devices, so the corner
    # squares need no cut of their own.
    def side_stretch(self, side, cuts, outer, inner):
        if side in ("bottom", "top"):
            band = (outer.bottom, inner.bottom) if side == "bottom" else (inner.top, outer.top)
            span = (inner.left, inner.right)
            spans = [(box.left, box.right) for box in cuts if band[0] <= box.bottom and box.top <= band[1]]
        else:
            band = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
            span = (inner.bottom, inner.top)
            spans = [(box.bottom, box.top) for box in cuts if band[0] <= box.left and box.right <= band[1]]
        beside = [(start, end) for start, end in spans if end > span[0] and start < span[1]]
        return longest_stretch(beside, *span), len(beside)


# COMMAND LINE

def main(arguments):
    if not arguments:
        print("usage: guard_rings.py GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        rules = read_rules()
    except CheckError as error:
        print(f"guard_rings: FAIL, {error}")
        return 1

    total = unringed = refused = 0
    for path in arguments:
        try:
            lines, count, missing = Judge(path, rules).judge()
        except CheckError as error:
            print(f"{path}: ERROR {error}")
            refused += 1
            continue
        for line in lines:
            print(f"{path}: {line}")
        total += count
        unringed += missing

    files = f"{len(arguments)} file{'s' if len(arguments) != 1 else ''}"
    if unringed or refused:
        print(f"guard_rings: FAIL, {unringed} of {total} device groups unringed, {refused} of {files} not judged")
        return 1
    print(f"guard_rings: PASS, {total} device group{'s' if total != 1 else ''} ringed in {files}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
