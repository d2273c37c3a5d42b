#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

import misses

ROOT = Path(__file__).resolve().parents[1]
RULES_RS = ROOT / "crates" / "rxcells" / "src" / "rules.rs"
VIEW = ROOT / "views" / "qpmixer.spice"
LIMITS = ROOT / "signoff" / "qpmixer.limits.toml"
STARTS = ROOT / "benches" / "vg_start.tsv"
RUNS = ROOT / "build" / "geometry"

LO_BOUND_OHMS = 1.0
LOSS_BOUND_DB = 0.5
PAIR_BOUND = 0.05
FREQUENCY = 2.4e9  # LO and RF
LO_AMPLITUDE = 0.40  # a side, as the benches' default
LO_PORT_OHMS = 10.0
CELL_UM = 0.5

SOLVER_TOLERANCE = 1e-10  # residual over the injected current
TRAN_STEPS = 400  # a period
TRAN_PERIODS = 3  # the last one is averaged

# ngspice 45 starts two OpenMP threads unless num_threads is set; the other lines are the kit's spinit.
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class Failure(Exception):
    pass


# How far a listed miss may stray from the figure of its row check:miss:geometry.ITEM, either way
MARGINS = {"lo": 0.02, "rf_loss": 0.02, "pair": 0.2}  # ohm, dB, percentage points


def miss_line(item, value, bound, unit, margin, words):
    """A figure past an upper bound, in the line that `rxbuild listed geometry` reads"""
    return misses.miss_line(f"geometry.{item}", value, bound, unit, margin, words)


# RULES AND LAYERS

ROUTING = ("Poly", "Li", "Met1", "Met2", "Met3")
LABELLED = ("Li", "Met1", "Met2", "Met3")
CUT_SIZES = {"Licon": "LICON_1_SIZE", "Mcon": "MCON_1_SIZE", "Via1": "VIA_1A_SIZE", "Via2": "VIA2_1A_SIZE"}
LAYERS_NEEDED = ("Diff", "Tap", "Poly", "PolyRes", "Psdm", "Licon", "Li", "Mcon", "Met1", "Via1", "Met2", "Via2", "Met3")
NET_LAYERS = ("Sd", "Tap", "Poly", "Licon", "Li", "Mcon", "Met1", "Via1", "Met2", "Via2", "Met3")

# Each cut joins the layer below it to the layer above; a licon lands on poly, diffusion or tap.
CUTS = (("Licon", None, "Li"), ("Mcon", "Li", "Met1"), ("Via1", "Met1", "Met2"), ("Via2", "Met2", "Met3"))


@dataclass
class Rules:
    layers: dict  # name in rules.rs to (layer, datatype)
    labels: dict  # routing layer name to (label, pin) datatypes
    cut_sizes: dict  # cut layer name to its side in nm


def read_rules(path=RULES_RS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read the layer numbers: {error}") from None
    values = {name: int(value.replace("_", "")) for name, value in re.findall(r"pub const (\w+): \w+ = ([0-9_]+);", text)}
    layers = {name: (int(a), int(b)) for name, a, b in re.findall(r"Layer::(\w+) => \((\d+), (\d+)\)", text)}
    labels = {name: (int(label), int(pin)) for name, _, label, pin in re.findall(r"Layer::(\w+) => Some\(\((\d+), (\d+), (\d+)\)\)", text)}
    missing = [name for name in LAYERS_NEEDED if name not in layers]
    missing += [f"labels of {name}" for name in LABELLED if name not in labels]
    missing += [constant for constant in CUT_SIZES.values() if constant not in values]
    if missing:
        raise Failure(f"{path}: nothing for {', '.join(missing)}")
    return Rules(layers, labels, {cut: values[constant] for cut, constant in CUT_SIZES.items()})


# MAGIC'S RESISTANCES
# Values of the default variant of the first extract style (ngspice), milliohms a square or a cut.

TECH_VALUES = {
    "Poly": ("resist", "(allpolynonres)/active"),
    "Li": ("resist", "(allli)/locali"),
    "Met1": ("resist", "(allm1)/metal1"),
    "Met2": ("resist", "(allm2)/metal2"),
    "Met3": ("resist", "(allm3)/metal3"),
    "ndc": ("contact", "ndc,nsc"),
    "pdc": ("contact", "pdc,psc"),
    "pc": ("contact", "pc,xpc"),
    "Mcon": ("contact", "mcon"),
    "Via1": ("contact", "m2c"),
    "Via2": ("contact", "m3c"),
}


@dataclass
class Value:
    ohms: float
    source: str  # file:line and the line itself


def kit_file(*parts):
    if "PDK_ROOT" not in os.environ:
        raise Failure("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]).joinpath("sky130A", "libs.tech", *parts)


def read_tech(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the tech file: {error}") from None
    wanted = {entry: name for name, entry in TECH_VALUES.items()}
    found = {}
    section = style = None
    variants = None  # None while every variant applies
    for number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if section is None:
            if words == ["extract"]:
                section = "extract"
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if style is not None:
                break
            style = words[1] if len(words) > 1 else ""
            if not style.startswith("ngspice"):
                raise Failure(f"{path}:{number}: the first extract style is {style}, not ngspice")
            continue
        if words[0] == "variants":
            names = " ".join(words[1:])
            variants = None if names == "*" else {name.strip("()") for name in names.split(",")}
            continue
        if words[0] not in ("resist", "contact") or len(words) < 2:
            continue
        if variants is not None and "" not in variants:
            continue
        name = wanted.get((words[0], words[1]))
        if name is None:
            continue
        where = f"{Path(path).name}:{number} '{' '.join(words)}'"
        if len(words) not in (3, 4):
            raise Failure(f"{where}: cannot read the line")
        try:
            milliohms = float(words[2])
        except ValueError:
            raise Failure(f"{where}: '{words[2]}' is not a number") from None
        if not math.isfinite(milliohms) or milliohms <= 0:
            raise Failure(f"{where}: the value must be positive")
        if name in found:
            raise Failure(f"{where}: {words[0]} {words[1]} given twice")
        found[name] = Value(milliohms / 1000, where)
    if section is None:
        raise Failure(f"{path}: no extract section")
    missing = [f"{keyword} {types}" for name, (keyword, types) in TECH_VALUES.items() if name not in found]
    if missing:
        raise Failure(f"{path}: no line for {', '.join(missing)} in the default ngspice extract style")
    return found


# LAYOUT

@dataclass
class Label:
    text: str
    layer: str
    point: db.Point


@dataclass
class Net:
    name: str
    dbu: float
    label: Label
    pin: db.Region  # the pin shape under the label, empty without one
    shapes: dict  # layer name to the net's region
    gates: db.Region  # poly AND diff of every net
    psdm: db.Region


class Block:
    def __init__(self, gds, rules):
        self.rules = rules
        self.layout = db.Layout()
        try:
            if not Path(gds).is_file():
                raise OSError(f"no file {gds}")
            self.layout.read(str(gds))
        except (OSError, RuntimeError) as error:
            raise Failure(f"cannot read the GDS: {error}") from None
        tops = list(self.layout.each_top_cell())
        if len(tops) != 1:
            raise Failure(f"{gds} has {len(tops)} top cells, not one")
        top = self.layout.cell(tops[0])
        self.dbu = self.layout.dbu

        # Pins are labelled in the top cell itself.
        self.labels = []
        self.pins = {}
        for name in LABELLED:
            number = rules.layers[name][0]
            label, pin = rules.labels[name]
            index = self.layout.find_layer(number, label)
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        disp = shape.text.trans.disp
                        self.labels.append(Label(shape.text.string, name, db.Point(disp.x, disp.y)))
            index = self.layout.find_layer(number, pin)
            self.pins[name] = db.Region(top.shapes(index)) if index is not None else db.Region()

        top.flatten(-1, True)
        flat = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*rules.layers[name]))) for name in LAYERS_NEEDED}
        self.gates = flat["Poly"] & flat["Diff"]
        self.psdm = flat["Psdm"]

        # CONNECTIVITY
        # Source and drain diffusion is diff NOT poly, and poly under the resistor marker is a resistor body.
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.regions = {name: self.l2n.make_layer(self.layout.layer(*rules.layers[name]), name) for name in LAYERS_NEEDED}
        regions = self.regions
        regions["Poly"] = regions["Poly"] - regions["PolyRes"]
        regions["Sd"] = regions["Diff"] - self.l2n.make_layer(self.layout.layer(*rules.layers["Poly"]), "PolyDrawn")
        self.l2n.register(regions["Poly"], "PolyConductor")
        self.l2n.register(regions["Sd"], "Sd")
        for name in NET_LAYERS:
            self.l2n.connect(regions[name])
        for below in ("Sd", "Tap", "Poly"):
            self.l2n.connect(regions[below], regions["Licon"])
        for cut, below, above in CUTS:
            if below is not None:
                self.l2n.connect(regions[below], regions[cut])
            self.l2n.connect(regions[cut], regions[above])
        self.l2n.extract_netlist()

    def net(self, name):
        labels = [label for label in self.labels if label.text == name]
        if not labels:
            raise Failure(f"no label {name} in the top cell")
        if len(labels) > 1:
            raise Failure(f"{name} is labelled {len(labels)} times in the top cell")
        label = labels[0]
        probe = self.l2n.probe_net(self.regions[label.layer], label.point)
        if probe is None:
            raise Failure(f"label {name} at {self.where(label.point)} sits on no {label.layer} shape")
        shapes = {layer: self.l2n.shapes_of_net(probe, self.regions[layer], True) for layer in NET_LAYERS}
        point = label.point
        pin = self.pins[label.layer].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
        if pin.count() > 1:
            raise Failure(f"label {name} sits on {pin.count()} pin shapes")
        return Net(name, self.dbu, label, pin & shapes[label.layer], shapes, self.gates, self.psdm)

    def where(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"


# MESH
# Each merged polygon of a layer is cut on a grid with lines at its own vertices and at those of the
# extra shapes inside it, refined so that no cell is longer than the cell size. Neighbouring cells
# are joined by R_sheet times the distance between their centres over the shared edge.

@dataclass
class Mesh:
    xs: np.ndarray
    ys: np.ndarray
    index: np.ndarray  # node of each cell, -1 outside
    terminal: np.ndarray  # terminal of each cell, -1 for none

    @property
    def box(self):
        return self.xs[0], self.ys[0], self.xs[-1], self.ys[-1]

    def locate(self, x, y):
        i = np.searchsorted(self.xs, x, side="right") - 1
        j = np.searchsorted(self.ys, y, side="right") - 1
        inside = (i >= 0) & (i < len(self.xs) - 1) & (j >= 0) & (j < len(self.ys) - 1)
        nodes = np.full(len(x), -1)
        nodes[inside] = self.index[j[inside], i[inside]]
        return nodes


def grid_lines(edges, step):
    edges = np.unique(np.asarray(edges, dtype=float))
    lines = [edges[:1]]
    for low, high in zip(edges[:-1], edges[1:]):
        parts = max(1, math.ceil((high - low) / step - 1e-9))
        lines.append(low + (high - low) * np.arange(1, parts + 1) / parts)
    return np.concatenate(lines)


def fill(polygon, xs, ys):
    """Cells of the grid inside a Manhattan polygon whose vertices are all on grid lines."""
    toggles = np.zeros((len(ys) - 1, len(xs)), dtype=np.int8)
    for edge in polygon.each_edge():
        if edge.p1.x == edge.p2.x:
            column = np.searchsorted(xs, edge.p1.x)
            low, high = sorted((edge.p1.y, edge.p2.y))
            first, last = np.searchsorted(ys, low), np.searchsorted(ys, high)
            if column >= len(xs) or xs[column] != edge.p1.x or ys[min(first, len(ys) - 1)] != low or ys[min(last, len(ys) - 1)] != high:
                raise Failure(f"edge {edge} is off the mesh's grid lines")
            toggles[first:last, column] ^= 1
        elif edge.p1.y != edge.p2.y:
            raise Failure(f"non-Manhattan edge {edge}")
    return (np.cumsum(toggles, axis=1)[:, :-1] % 2).astype(bool)


class Network:
    def __init__(self):
        self.count = 0
        self.ends = ([], [])
        self.conductances = []
        self.kinds = []

    def add(self, count):
        first = self.count
        self.count += count
        return first

    def join(self, a, b, conductance, kind):
        a, b, conductance = np.broadcast_arrays(np.asarray(a), np.asarray(b), np.asarray(conductance, dtype=float))
        self.ends[0].append(a.ravel())
        self.ends[1].append(b.ravel())
        self.conductances.append(conductance.ravel())
        self.kinds.append(np.full(a.size, kind, dtype=object))

    def arrays(self):
        if not self.conductances:
            return np.zeros(0, int), np.zeros(0, int), np.zeros(0), np.zeros(0, dtype=object)
        return (np.concatenate(self.ends[0]).astype(int), np.concatenate(self.ends[1]).astype(int),
                np.concatenate(self.conductances), np.concatenate(self.kinds))


def mesh_layer(network, region, extra, sheet, step, kind, terminals=()):
    """Cells inside a terminal are held at one potential, so that the terminal's edge, not its
    cells' centres, is where the resistance starts."""
    meshes = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        xs = [point.x for point in polygon.each_point_hull()]
        ys = [point.y for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            xs += [point.x for point in polygon.each_point_hole(hole)]
            ys += [point.y for point in polygon.each_point_hole(hole)]
        for shape in (extra & db.Region(box)).each():
            for point in shape.each_point_hull():
                xs.append(point.x)
                ys.append(point.y)
        xs, ys = grid_lines(xs, step), grid_lines(ys, step)
        inside = fill(polygon, xs, ys)
        index = np.full(inside.shape, -1)
        count = int(inside.sum())
        index[inside] = network.add(count) + np.arange(count)
        terminal = np.full(inside.shape, -1)
        for number, held in enumerate(terminals):
            for part in (held & db.Region(box)).merged().each():
                terminal[fill(part, xs, ys) & inside] = number
        dx, dy = np.diff(xs), np.diff(ys)
        half_x = np.where(terminal >= 0, 0.0, dx[None, :] / 2)
        half_y = np.where(terminal >= 0, 0.0, dy[:, None] / 2)

        with np.errstate(divide="ignore"):
            across = inside[:, :-1] & inside[:, 1:]
            conductance = dy[:, None] / (sheet * (half_x[:, :-1] + half_x[:, 1:]))
            network.join(index[:, :-1][across], index[:, 1:][across], conductance[across], kind)
            along = inside[:-1, :] & inside[1:, :]
            conductance = dx[None, :] / (sheet * (half_y[:-1, :] + half_y[1:, :]))
            network.join(index[:-1, :][along], index[1:, :][along], conductance[along], kind)
        meshes.append(Mesh(xs, ys, index, terminal))
    return meshes


def locate(meshes, x, y):
    nodes = np.full(len(x), -1)
    for mesh in meshes:
        x0, y0, x1, y1 = mesh.box
        near = (nodes < 0) & (x >= x0) & (x < x1) & (y >= y0) & (y < y1)
        if near.any():
            nodes[near] = mesh.locate(x[near], y[near])
    return nodes


def cells_in(meshes, region):
    """Nodes of the cells whose area lies in a region drawn on the meshes' grid lines."""
    nodes, areas = [], []
    for mesh in meshes:
        x0, y0, x1, y1 = mesh.box
        clip = region & db.Region(db.Box(int(x0), int(y0), int(x1), int(y1)))
        if clip.is_empty():
            continue
        mask = np.zeros(mesh.index.shape, dtype=bool)
        for polygon in clip.merged().each():
            mask |= fill(polygon, mesh.xs, mesh.ys)
        mask &= mesh.index >= 0
        nodes.append(mesh.index[mask])
        areas.append((np.diff(mesh.ys)[:, None] * np.diff(mesh.xs)[None, :])[mask])
    if not nodes:
        return np.zeros(0, int), np.zeros(0)
    return np.concatenate(nodes), np.concatenate(areas)


def check_cuts(net, layer, boxes, size):
    for box in boxes:
        if box.width() != size or box.height() != size:
            raise Failure(f"{net.name}: {layer} cut of {box.width() * net.dbu:.3f} x {box.height() * net.dbu:.3f} um "
                          f"at ({box.center().x * net.dbu:.3f}, {box.center().y * net.dbu:.3f}) um is not one cut of "
                          f"{size * net.dbu:.3f} um, so its resistance is not the kit's per-cut value")


# NETWORK OF A NET

@dataclass
class Result:
    ohms: float
    shares: dict  # kind to its part of the dissipated power, in ohms
    nodes: int
    iterations: int
    detail: dict = field(default_factory=dict)


def build(net, tech, rules, cell_um, extra=None, end=None):
    """The net's routing layers and the cuts between them; licons onto diffusion are left to the
    caller. The pin is terminal 0 of its layer, and an end region, given as (layer, region), is
    terminal 1 of its own."""
    network = Network()
    step = cell_um / net.dbu
    meshes = {}
    for layer in ROUTING:
        lines = (extra or {}).get(layer, db.Region()).dup()
        terminals = [net.pin if layer == net.label.layer else db.Region()]
        if end is not None and end[0] == layer:
            terminals.append(end[1])
        for held in terminals:
            lines += held
        meshes[layer] = mesh_layer(network, net.shapes[layer], lines, tech[layer].ohms, step, layer, terminals)

    # CUTS BETWEEN ROUTING LAYERS
    # A cut is a node joined to the cells under it and over it by conductances in proportion to
    # the cut's area on each cell, each side taking half the cut's resistance.
    for cut, below, above in CUTS:
        region = net.shapes[cut]
        if cut == "Licon":
            region = region.interacting(net.shapes["Poly"])
            below, value, kind = "Poly", tech["pc"], "pc"
        else:
            value, kind = tech[cut], cut
        boxes = [polygon.bbox() for polygon in region.each()]
        if not boxes:
            continue
        check_cuts(net, cut, boxes, rules.cut_sizes[cut])
        nodes = network.add(len(boxes)) + np.arange(len(boxes))
        for layer in (below, above):
            index, cells, shares = overlaps(net, meshes[layer], boxes, cut, layer)
            network.join(nodes[index], cells, 2 * shares / value.ohms, kind)
    return network, meshes


def overlaps(net, meshes, boxes, cut, layer):
    """Cells of a layer under each cut, with the share of the cut's area on each."""
    left, bottom, right, top = (np.array([getattr(box, side) for box in boxes]) for side in ("left", "bottom", "right", "top"))
    index, cells, areas = [], [], []
    for mesh in meshes:
        x0, y0, x1, y1 = mesh.box
        for k in np.flatnonzero((left < x1) & (right > x0) & (bottom < y1) & (top > y0)):
            i0 = max(np.searchsorted(mesh.xs, left[k], side="right") - 1, 0)
            i1 = min(np.searchsorted(mesh.xs, right[k], side="left"), len(mesh.xs) - 1)
            j0 = max(np.searchsorted(mesh.ys, bottom[k], side="right") - 1, 0)
            j1 = min(np.searchsorted(mesh.ys, top[k], side="left"), len(mesh.ys) - 1)
            wide = np.minimum(mesh.xs[i0 + 1:i1 + 1], right[k]) - np.maximum(mesh.xs[i0:i1], left[k])
            high = np.minimum(mesh.ys[j0 + 1:j1 + 1], top[k]) - np.maximum(mesh.ys[j0:j1], bottom[k])
            area = high[:, None] * wide[None, :]
            under = mesh.index[j0:j1, i0:i1]
            keep = (under >= 0) & (area > 0)
            index.append(np.full(int(keep.sum()), k))
            cells.append(under[keep])
            areas.append(area[keep])
    index = np.concatenate(index) if index else np.zeros(0, int)
    cells = np.concatenate(cells) if cells else np.zeros(0, int)
    areas = np.concatenate(areas) if areas else np.zeros(0)
    covered = np.bincount(index, areas, len(boxes))
    if (covered <= 0).any():
        point = boxes[int(np.flatnonzero(covered <= 0)[0])].center()
        raise Failure(f"{net.name}: {cut} cut at ({point.x * net.dbu:.3f}, {point.y * net.dbu:.3f}) um has no {layer} on it")
    return index, cells, areas / covered[index]


def terminal_nodes(meshes, number):
    nodes = [mesh.index[mesh.terminal == number] for mesh in meshes]
    return np.concatenate(nodes) if nodes else np.zeros(0, int)


def pin_nodes(net, meshes):
    nodes = terminal_nodes(meshes[net.label.layer], 0)
    if nodes.size == 0:
        nodes = locate(meshes[net.label.layer], np.array([net.label.point.x]), np.array([net.label.point.y]))
        if nodes[0] < 0:
            raise Failure(f"{net.name}: the label's point is on no cell of {net.label.layer}")
    return nodes


def lo_sinks(net, tech, rules, network, meshes):
    """Every licon on the net's source diffusion, taking its strip's share of the current in
    proportion to the width of the other nets' gates along the strip, in equal parts."""
    gates = net.gates - net.shapes["Poly"]
    gate_edges = gates.edges()
    sinks, weights = [], []
    strips = 0
    for polygon in net.shapes["Sd"].merged().each():
        strip = db.Region(polygon)
        width = (strip.edges() & gate_edges).length() * net.dbu
        licons = net.shapes["Licon"].interacting(strip)
        if width == 0:
            continue
        if licons.is_empty():
            point = polygon.bbox().center()
            raise Failure(f"{net.name}: the diffusion at ({point.x * net.dbu:.3f}, {point.y * net.dbu:.3f}) um borders "
                          f"{width:.3f} um of gate and has no contact")
        boxes = [licon.bbox() for licon in licons.each()]
        check_cuts(net, "Licon", boxes, rules.cut_sizes["Licon"])
        value, kind = (tech["pdc"], "pdc") if not licons.interacting(net.psdm).is_empty() else (tech["ndc"], "ndc")
        nodes = network.add(len(boxes)) + np.arange(len(boxes))
        index, cells, shares = overlaps(net, meshes["Li"], boxes, "Licon", "Li")
        network.join(nodes[index], cells, shares / value.ohms, kind)
        sinks.append(nodes)
        weights.append(np.full(len(boxes), width / len(boxes)))
        strips += 1
    if not sinks:
        raise Failure(f"{net.name}: no diffusion of the net borders a gate of another net")
    weights = np.concatenate(weights)
    total = weights.sum()
    detail = {"strips": strips, "gate width um": total, "licons": len(weights)}
    return np.concatenate(sinks), weights / total, detail


def gate_sinks(net, meshes):
    """The poly cells over diffusion, each drawing current in proportion to its area."""
    nodes, areas = cells_in(meshes["Poly"], net.shapes["Poly"] & net.gates)
    if nodes.size == 0:
        raise Failure(f"{net.name}: no gate (poly AND diff) on the net")
    detail = {"gate area um2": areas.sum() * net.dbu ** 2, "gate cells": nodes.size}
    return nodes, areas / areas.sum(), detail


def lo_resistance(net, tech, rules, cell_um=CELL_UM):
    network, meshes = build(net, tech, rules, cell_um)
    sinks, weights, detail = lo_sinks(net, tech, rules, network, meshes)
    result = solve(network, pin_nodes(net, meshes), sinks, weights, net.name)
    result.detail.update(detail)
    return result


def rf_resistance(net, tech, rules, cell_um=CELL_UM):
    network, meshes = build(net, tech, rules, cell_um, extra={"Poly": net.shapes["Poly"] & net.gates})
    sinks, weights, detail = gate_sinks(net, meshes)
    result = solve(network, pin_nodes(net, meshes), sinks, weights, net.name)
    result.detail.update(detail)
    return result


def path_resistance(net, tech, rules, layer, end, cell_um=CELL_UM):
    """From the pin to a region of one layer held at one potential, for hand checks of the mesh."""
    network, meshes = build(net, tech, rules, cell_um, end=(layer, end))
    nodes = terminal_nodes(meshes[layer], 1)
    if nodes.size == 0:
        raise Failure(f"{net.name}: the end region covers no cell of {layer}")
    sink = network.add(1)
    network.join(nodes, sink, np.inf, "end")
    return solve(network, pin_nodes(net, meshes), np.array([sink]), np.array([1.0]), net.name)


# SOLVE
# A unit current enters at the pin and leaves at the sinks with fixed weights. With the pin held at
# zero, R = V_pin - sum(weight x V_sink), which equals the dissipated power over the current squared.

def solve(network, pin, sinks, weights, name):
    a, b, conductance, kinds = network.arrays()
    count = network.count

    # Joins of infinite conductance and the pin's cells become single nodes.
    short = np.isinf(conductance)
    alias = components(count, [(np.full(pin.size, pin[0]), pin), (a[short], b[short])])
    a, b, conductance, kinds = alias[a[~short]], alias[b[~short]], conductance[~short], kinds[~short]
    loop = a == b
    a, b, conductance, kinds = a[~loop], b[~loop], conductance[~loop], kinds[~loop]
    pin_node, sink_nodes = alias[pin[0]], alias[sinks]

    # Only the part joined to the pin carries current.
    group = components(count, [(a, b)])
    reached = group == group[pin_node]
    stranded = (~reached[sink_nodes]) & (weights > 0)
    if stranded.any():
        raise Failure(f"{name}: {int(stranded.sum())} sinks are not joined to the pin")
    keep = reached[a]
    a, b, conductance, kinds = a[keep], b[keep], conductance[keep], kinds[keep]
    nodes = np.flatnonzero(reached)
    number = np.full(count, -1)
    number[nodes] = np.arange(nodes.size)
    a, b, pin_node, sink_nodes = number[a], number[b], number[pin_node], number[sink_nodes]

    current = -np.bincount(sink_nodes, weights, nodes.size)
    voltage, iterations = conjugate_gradient(nodes.size, a, b, conductance, pin_node, current, name)
    ohms = -dot(weights, voltage[sink_nodes])
    power = conductance * (voltage[a] - voltage[b]) ** 2
    shares = {kind: float(power[kinds == kind].sum()) for kind in sorted(set(kinds.tolist()))}
    return Result(ohms, shares, nodes.size, iterations)


def components(count, joins):
    """The lowest node of each node's connected group."""
    parent = list(range(count))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for left, right in joins:
        for x, y in zip(np.asarray(left).tolist(), np.asarray(right).tolist()):
            x, y = root(x), root(y)
            if x != y:
                parent[max(x, y)] = min(x, y)
    return np.array([root(node) for node in range(count)], dtype=int)


def dot(u, v):
    # Elementwise on purpose, because a threaded BLAS took milliseconds a call on vectors of this size.
    return float(np.sum(u * v))


def conjugate_gradient(size, a, b, conductance, fixed, current, name):
    diagonal = np.bincount(a, conductance, size) + np.bincount(b, conductance, size)
    free = np.ones(size, dtype=bool)
    free[fixed] = False
    inverse = np.zeros(size)
    inverse[free] = 1 / diagonal[free]

    def apply(x):
        flow = conductance * (x[a] - x[b])
        y = np.bincount(a, flow, size) - np.bincount(b, flow, size)
        y[fixed] = 0
        return y

    rhs = current.copy()
    rhs[fixed] = 0
    scale = np.abs(rhs).sum()
    x = np.zeros(size)
    residual = rhs.copy()
    z = inverse * residual
    direction = z.copy()
    rz = dot(residual, z)
    limit = 20 * size + 1000
    for iteration in range(1, limit + 1):
        q = apply(direction)
        alpha = rz / dot(direction, q)
        x += alpha * direction
        residual -= alpha * q
        if np.abs(residual).sum() <= SOLVER_TOLERANCE * scale:
            return x, iteration
        z = inverse * residual
        rz_next = dot(residual, z)
        direction = z + (rz_next / rz) * direction
        rz = rz_next
    raise Failure(f"{name}: the solve did not converge in {limit} iterations")


# GATE CAPACITANCE
# One ngspice transient a corner of the quad devices on the RF nets, each at the corner's VG with
# its drain at the IF start and its source on the LO behind the port's resistance.

def read_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read the corners: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append((str(entry["name"]), str(entry["process"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise Failure(f"{path}: a corner without name, process or temp: {entry}") from None
    if not corners:
        raise Failure(f"{path}: no corners")
    return corners


def read_starts(path, amplitude):
    starts = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the VG and IF starts: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] not in ("vg_start", "if_start"):
            continue
        try:
            if len(words) != 4:
                raise ValueError
            kind, corner, lo, value = words[0], words[1], float(words[2]), float(words[3])
        except ValueError:
            raise Failure(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if abs(lo - amplitude) < 1e-9:
            if (kind, corner) in starts:
                raise Failure(f"{path}:{number}: {kind} for {corner} given twice")
            starts[(kind, corner)] = value
    return starts


@dataclass
class Device:
    name: str
    nodes: list  # drain, gate, source, body as top-level nets
    model: str
    parameters: str


def read_view(path, top="qpmixer"):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the schematic view: {error}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, body = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = cells[words[1]] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)
    if top not in cells:
        raise Failure(f"{path}: no subcircuit {top}")

    devices = []

    def expand(cell, nets, path_names, depth):
        if depth > 20:
            raise Failure(f"{path}: the hierarchy under {top} is deeper than 20")
        for words in cells[cell]["lines"]:
            if words[0][0].lower() != "x":
                continue
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise Failure(f"{path}: cannot read '{' '.join(words)}'")
            target = positional[-1]
            nodes = [nets.get(node, "/".join(path_names + [node])) for node in positional[:-1]]
            if target in cells:
                ports = cells[target]["ports"]
                if len(ports) != len(nodes):
                    raise Failure(f"{path}: {words[0]} gives {len(nodes)} nodes to {target} of {len(ports)} ports")
                expand(target, dict(zip(ports, nodes)), path_names + [words[0]], depth + 1)
            else:
                parameters = " ".join(word for word in words[1:] if "=" in word)
                devices.append(Device("/".join(path_names + [words[0]]), nodes, target, parameters))

    expand(top, {port: port for port in cells[top]["ports"]}, [], 0)
    return devices


def model_lines(process):
    # The section's own lines, with its nested sections opened, because ngspice takes about 10 s
    # of CPU to load the same models through a .lib line.
    library = kit_file("combined", "sky130.lib.spice")
    lines = []

    def section(path, name):
        try:
            text = path.read_text()
        except OSError as error:
            raise Failure(f"cannot read the model library: {error}") from None
        inside = False
        for raw in text.splitlines():
            line = raw.strip()
            if not inside:
                inside = line == f".lib {name}"
                continue
            if line.startswith(".endl"):
                return
            words = [word.strip("\"'") for word in line.split()]
            if line.startswith(".include ") and len(words) == 2:
                lines.append(f".include {path.parent / words[1]}")
            elif line.startswith(".lib ") and len(words) == 3:
                section(path.parent / words[1], words[2])
            elif line.startswith("."):
                lines.append(line)
        raise Failure(f"{path} has no closed section {name}")

    section(library, process)
    return lines


def gate_deck(corner, devices, rf_nets, lo_nets, vg, if_start, amplitude, frequency):
    name, process, temp = corner
    period = 1 / frequency
    step = period / TRAN_STEPS
    lines = [f"Gate capacitance of {', '.join(rf_nets)} at {name}", *model_lines(process), f".temp {temp}", ""]
    lines.append("* LO, behind the port's resistance, opposite phases")
    for net, sign in zip(lo_nets, (1, -1)):
        lines.append(f"v_{net.lower()} {net.lower()}_source 0 sin(0 {sign * amplitude} {frequency:e})")
        lines.append(f"r_{net.lower()} {net.lower()}_source {net.lower()} {LO_PORT_OHMS}")
    lines.append("\n* GATES AND DRAINS")
    drains = sorted({node for device in devices for node in (device.nodes[0], device.nodes[2]) if node not in lo_nets})
    for net in rf_nets:
        lines.append(f"v_{net.lower()} {net.lower()} 0 {vg}")
    for net in drains:
        lines.append(f"v_{net.lower()} {net.lower()} 0 {if_start}")
    lines.append("\n* DEVICES")
    for number, device in enumerate(devices):
        drain, gate, source = (node.lower() for node in device.nodes[:3])
        lines.append(f"xd{number} {drain} {gate} {source} 0 {device.model} {device.parameters}")
    lines.append("")
    vectors = {net: " + ".join(f"@m.xd{number}.m{device.model}[cgg]" for number, device in enumerate(devices) if device.nodes[1] == net) for net in rf_nets}
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(f"@m.xd{number}.m{device.model}[cgg]" for number, device in enumerate(devices)))
    lines.append(f"tran {step:e} {TRAN_PERIODS * period:e} 0 {step:e}")
    for index, net in enumerate(rf_nets):
        lines.append(f"let gate_{index} = {vectors[net]}")
        lines.append(f"meas tran c_gate_{index} avg gate_{index} from={(TRAN_PERIODS - 1) * period:e} to={TRAN_PERIODS * period:e}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gate.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"cannot run ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / "gate.log").write_text(log)
    if result.returncode != 0:
        raise Failure(f"ngspice exited {result.returncode} in {folder}, see gate.log")
    if re.search(r"^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!", log, re.IGNORECASE | re.MULTILINE):
        raise Failure(f"ngspice reported an error in {folder}, see gate.log")
    return log


def gate_capacitances(corners, rf_nets, lo_nets, view, starts_path, amplitude, frequency, runs, jobs):
    devices = [device for device in read_view(view) if device.nodes[1] in rf_nets]
    for net in rf_nets:
        on_net = [device for device in devices if device.nodes[1] == net]
        if not on_net:
            raise Failure(f"{view}: no device has its gate on {net}")
        for device in on_net:
            if not any(node in lo_nets for node in (device.nodes[0], device.nodes[2])):
                raise Failure(f"{view}: {device.name} on {net} has neither drain nor source on {' or '.join(lo_nets)}")
    starts = read_starts(starts_path, amplitude)
    decks = {}
    for corner in corners:
        name = corner[0]
        for kind in ("vg_start", "if_start"):
            if (kind, name) not in starts:
                raise Failure(f"{starts_path}: no {kind} for {name} at {amplitude} V of LO")
        decks[name] = gate_deck(corner, devices, rf_nets, lo_nets, starts[("vg_start", name)], starts[("if_start", name)], amplitude, frequency)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        logs = dict(zip(decks, pool.map(lambda name: run_ngspice(decks[name], Path(runs) / name), decks)))
    capacitances = {}
    for name, log in logs.items():
        for net, value in read_gate_values(log, rf_nets, Path(runs) / name).items():
            capacitances[(net, name)] = value
    return capacitances


def read_gate_values(log, rf_nets, folder):
    values = {}
    for index, net in enumerate(rf_nets):
        found = re.findall(rf"^c_gate_{index}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise Failure(f"ngspice printed no single c_gate_{index}, see {folder / 'gate.log'}")
        try:
            value = float(found[0])
        except ValueError:
            raise Failure(f"ngspice in {folder}: c_gate_{index} = {found[0]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise Failure(f"ngspice in {folder}: c_gate_{index} = {found[0]} is not a positive capacitance")
        values[net] = value
    return values


def loss_db(ohms, farads, frequency=FREQUENCY):
    return 10 * math.log10(1 + (2 * math.pi * frequency * ohms * farads) ** 2)


def worst(figures):
    """The key of the greatest figure; the first in order among equals."""
    if not figures:
        raise Failure("no figure to judge")
    return max(figures, key=lambda key: figures[key])


# NET CAPACITANCE

SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(word):
    match = SPICE_NUMBER.match(word)
    if not match:
        raise ValueError(word)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def read_capacitances(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read the extracted netlist: {error}") from None
    totals = {}
    capacitors = 0
    previous_capacitor = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        where = f"{path}:{number}"
        if line.startswith("+"):
            if previous_capacitor:
                raise Failure(f"{where}: a capacitor line continues, which the check does not read")
            continue
        previous_capacitor = line[0] in "cC"
        if not previous_capacitor:
            continue
        words = line.split()
        if len(words) != 4:
            raise Failure(f"{where}: cannot read '{line}' as NAME NET NET VALUE")
        try:
            value = spice_value(words[3])
        except ValueError:
            raise Failure(f"{where}: '{words[3]}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise Failure(f"{where}: {words[0]} has no positive value")
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + value
        capacitors += 1
    if capacitors == 0:
        raise Failure(f"{path}: no capacitor")
    return totals


def pair_mismatch(first, second):
    if min(first, second) <= 0:
        raise Failure("a pair capacitance is not positive")
    return (max(first, second) - min(first, second)) / min(first, second)


# REPORT

def net_list(text):
    return [] if text == "none" else [name for name in text.split(",") if name]


def pair_list(text):
    if text == "none":
        return []
    pairs = []
    for word in text.split(","):
        names = word.split(":")
        if len(names) != 2 or not all(names):
            raise Failure(f"cannot read the pair '{word}' as NET:NET")
        pairs.append(tuple(names))
    return pairs


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="geometry.py",
        description="LO path resistance, RF gate network loss and pair capacitances of the drawn block. "
        "Give '-' for an input that no part needs, and 'none' to leave a part out.")
    parser.add_argument("gds")
    parser.add_argument("netlist", help="the merged extraction")
    parser.add_argument("--lo", default="LOP,LON", help="LO nets, each held to --lo-bound")
    parser.add_argument("--rf", default="RFP,RFN", help="RF gate nets")
    parser.add_argument("--pairs", default="RFP:RFN,LOP:LON,IFP:IFN")
    parser.add_argument("--lo-bound", type=float, default=LO_BOUND_OHMS, help="ohms")
    parser.add_argument("--loss-bound", type=float, default=LOSS_BOUND_DB, help="dB")
    parser.add_argument("--pair-bound", type=float, default=PAIR_BOUND, help="fraction")
    parser.add_argument("--gate-cap", type=float, help="one gate capacitance in F for every RF net, in place of the ngspice runs")
    parser.add_argument("--cell", type=float, default=CELL_UM, help="longest mesh cell, um")
    parser.add_argument("--tech", help="Magic tech file (default: the kit's sky130A.tech)")
    parser.add_argument("--rules", default=str(RULES_RS))
    parser.add_argument("--view", default=str(VIEW), help="schematic view with the quad's devices")
    parser.add_argument("--limits", default=str(LIMITS), help="corners")
    parser.add_argument("--starts", default=str(STARTS), help="VG and IF starts")
    parser.add_argument("--runs", default=str(RUNS), help="folder for the ngspice runs, one a corner")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    started = time.monotonic()
    lo_nets, rf_nets, pairs = net_list(options.lo), net_list(options.rf), pair_list(options.pairs)
    if not (lo_nets or rf_nets or pairs):
        raise Failure("every part is left out")
    if not options.cell > 0 or options.jobs < 1:
        raise Failure("--cell must be positive and --jobs at least 1")
    if rf_nets and options.gate_cap is None and len(lo_nets) != 2:
        raise Failure("the gate capacitance runs need the two LO nets")
    misses = []

    if lo_nets or rf_nets:
        if options.gds == "-":
            raise Failure("the LO and RF parts need a GDS")
        rules = read_rules(options.rules)
        tech_path = options.tech or kit_file("magic", "sky130A.tech")
        tech = read_tech(tech_path)
        block = Block(options.gds, rules)
        print(f"Resistances from {tech_path}, default ngspice extract style:")
        for name, value in tech.items():
            unit = "ohm/sq" if TECH_VALUES[name][0] == "resist" else "ohm a cut"
            print(f"  {name:<5} {value.ohms:8.3f} {unit:<9} {value.source}")
        print()

    # LO PATH
    if lo_nets:
        print(f"LO path, pin to every source contact, cells of {options.cell} um (diffusion left out)")
        print(f"{'net':<6} {'R (ohm)':>8} {'bound':>6}  {'nodes':>6} {'strips':>6} {'licons':>6}  share of R by layer and cut (ohm)")
        for name in lo_nets:
            result = lo_resistance(block.net(name), tech, rules, options.cell)
            shares = " ".join(f"{kind} {ohms:.3f}" for kind, ohms in result.shares.items())
            verdict = "" if result.ohms <= options.lo_bound else "  PAST"
            print(f"{name:<6} {result.ohms:8.3f} {options.lo_bound:6.2f}  {result.nodes:6d} {result.detail['strips']:6d} "
                  f"{result.detail['licons']:6d}  {shares}{verdict}")
            if result.ohms > options.lo_bound:
                misses.append(miss_line(f"lo.{name}", result.ohms, options.lo_bound, "ohm", MARGINS["lo"], f"{name} path, pin to every source contact"))
        print()

    # RF GATE NETWORK
    if rf_nets:
        resistances = {}
        print(f"RF gate network, pin to every gate cell by area, cells of {options.cell} um")
        print(f"{'net':<6} {'R (ohm)':>8} {'gate um2':>8} {'nodes':>6}  share of R by layer and cut (ohm)")
        for name in rf_nets:
            result = rf_resistance(block.net(name), tech, rules, options.cell)
            resistances[name] = result.ohms
            shares = " ".join(f"{kind} {ohms:.3f}" for kind, ohms in result.shares.items())
            print(f"{name:<6} {result.ohms:8.3f} {result.detail['gate area um2']:8.2f} {result.nodes:6d}  {shares}")
        print()
        if options.gate_cap is not None:
            if not math.isfinite(options.gate_cap) or options.gate_cap <= 0:
                raise Failure("--gate-cap must be a positive capacitance")
            corners = ["given"]
            capacitances = {(net, "given"): options.gate_cap for net in rf_nets}
        else:
            found = read_corners(options.limits)
            corners = [corner[0] for corner in found]
            capacitances = gate_capacitances(found, rf_nets, lo_nets, options.view, options.starts, LO_AMPLITUDE, FREQUENCY, options.runs, options.jobs)
        losses = {(net, corner): loss_db(resistances[net], capacitances[(net, corner)]) for corner in corners for net in rf_nets}
        print(f"Gate network loss at {FREQUENCY / 1e9:.3f} GHz, 10 log10(1 + (2 pi f R C)^2)")
        print(f"{'net':<6} {'corner':<8} {'R (ohm)':>8} {'C (pF)':>8} {'loss (dB)':>9}")
        for corner in corners:
            for net in rf_nets:
                print(f"{net:<6} {corner:<8} {resistances[net]:8.3f} {capacitances[(net, corner)] * 1e12:8.4f} {losses[(net, corner)]:9.4f}")
        net, corner = worst(losses)
        verdict = "" if losses[(net, corner)] <= options.loss_bound else "  PAST"
        print(f"greatest: {net} at {corner}, {losses[(net, corner)]:.4f} dB against {options.loss_bound} dB{verdict}")
        if losses[(net, corner)] > options.loss_bound:
            misses.append(miss_line("rf_loss", losses[(net, corner)], options.loss_bound, "dB", MARGINS["rf_loss"],
                                    f"greatest gate network loss, {net} at {corner}"))
        print()

    # PAIR CAPACITANCE
    if pairs:
        if options.netlist == "-":
            raise Failure("the pair part needs the extracted netlist")
        totals = read_capacitances(options.netlist)
        print(f"Wiring capacitance of the pairs in {options.netlist}, every capacitor with a terminal on the net")
        print(f"{'pair':<10} {'C1 (fF)':>8} {'C2 (fF)':>8} {'mismatch':>9} {'bound':>6}")
        for first, second in pairs:
            for net in (first, second):
                if net not in totals:
                    raise Failure(f"{options.netlist}: no capacitor on {net}")
            mismatch = pair_mismatch(totals[first], totals[second])
            verdict = "" if mismatch <= options.pair_bound else "  PAST"
            print(f"{first + '/' + second:<10} {totals[first] * 1e15:8.2f} {totals[second] * 1e15:8.2f} {mismatch:9.2%} {options.pair_bound:6.0%}{verdict}")
            if mismatch > options.pair_bound:
                misses.append(miss_line(f"pair.{first}_{second}", 100 * mismatch, 100 * options.pair_bound, "%", MARGINS["pair"],
                                        f"{first}/{second} wiring capacitance {totals[first] * 1e15:.2f} and {totals[second] * 1e15:.2f} fF"))
        print()

    print(f"run time {time.monotonic() - started:.1f} s")
    if misses:
        for line in misses:
            print(line)
        print(f"MISS: {len(misses)} figures past their bounds, each to be held to its row of signoff/pending by `rxbuild listed`")
        return 3
    print("PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"geometry: {failure}", file=sys.stderr)
        sys.exit(2)
