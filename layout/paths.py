#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LAYERS, PIN_DATATYPE  # noqa: E402
from rules import LayoutError, flat, read_layout  # noqa: E402

# the poly resistor marker as in the kit's lvs layer definitions, the mim layers as in its drc ones
ACTIV = LAYERS["Activ"]
GATPOLY = LAYERS["GatPoly"]
POLYRES = (128, 0)
MIM = (36, 0)
VMIM = (129, 0)

# conductors from the bottom up, cuts between the metals
STACK = {
    name: LAYERS[name]
    for name in (
        "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
        "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
    )
}
METALS = [name for name in STACK if "Metal" in name]

# typical values of the kit's parasitics, in ohm a cut and ohm/sq
CUT_OHMS = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}
GATE_CONTACT_OHMS = 15.0
ACTIVE_CONTACT_OHMS = 17.0
SHEET_OHMS = {
    "Metal1": 0.110,
    "Metal2": 0.088,
    "Metal3": 0.088,
    "Metal4": 0.088,
    "Metal5": 0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}

Strap = namedtuple("Strap", "layers contacts")
Plate = namedtuple("Plate", "layers side")
Budget = namedtuple("Budget", "nets ohms")
Paths = namedtuple("Paths", "routes budgets")

# only the contacts that carry m1's signal load the path. g1 also reaches the drain of the rb
# bypass, which is off in operation, so its active contacts are left out there.
STRAPS = {
    "g1": Strap(("Metal2", "Metal3", "Metal4"), "gate"),
    "src": Strap(("Metal2", "Metal3", "Metal4"), "active"),
}

# a capacitor is open in the connectivity, so the path through cout is two pieces, each from its
# landing to a plate. the vmim cuts and the plates themselves belong to the device and its model.
PLATES = {
    "out": Plate(("TopMetal1",), "top"),
    "rfout": Plate(("Metal5",), "bottom"),
}
PLATE_METAL = {"top": "TopMetal1", "bottom": "Metal5"}

# the routes of each drawn block, chosen by the gds's top cell
CELLS = {
    "peggain_core": Paths(STRAPS, [Budget(("g1",), 3.0), Budget(("src",), 0.5)]),
    "tuned_load": Paths(PLATES, [Budget(("out", "rfout"), 0.5)]),
}

# step of the strap integral, in um
GRID = 0.1

Level = namedtuple("Level", "name cuts ohms")
Route = namedtuple("Route", "net levels strap_layers strap")


def flat_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


# connectivity

class Extraction:
    # source and drain are the active less the gate, and a poly resistor body is cut out of
    # gatpoly so that it does not join its two heads. a mim joins its top plate's topmetal1
    # through vmim and never its metal5, so a capacitor stays open.

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        activ = flat(layout, cell, ACTIV)
        gatpoly = flat(layout, cell, GATPOLY)
        self.source_drain = activ - gatpoly
        self.poly = gatpoly - flat(layout, cell, POLYRES)
        self.gate_poly = self.poly.merged().interacting(activ)
        self.layers = {name: flat(layout, cell, layer) for name, layer in STACK.items()}
        self.labels = {metal: flat_texts(layout, cell, (STACK[metal][0], PIN_DATATYPE)) for metal in METALS}
        self.mim = flat(layout, cell, MIM)
        self.vmim = flat(layout, cell, VMIM)

        self.netlist = db.LayoutToNetlist(cell.name, layout.dbu)
        self.netlist.register(self.source_drain, "source_drain")
        self.netlist.register(self.poly, "poly")
        for name, region in self.layers.items():
            self.netlist.register(region, name)
        for metal, texts in self.labels.items():
            self.netlist.register(texts, metal + "_label")
        self.netlist.register(self.mim, "MIM")
        self.netlist.register(self.vmim, "Vmim")

        conductors = [self.source_drain, self.poly, *(self.layers[name] for name in STACK)]
        for region in conductors:
            self.netlist.connect(region)
        self.netlist.connect(self.source_drain, self.layers["Cont"])
        self.netlist.connect(self.poly, self.layers["Cont"])
        names = list(STACK)
        for lower, upper in zip(names, names[1:]):
            self.netlist.connect(self.layers[lower], self.layers[upper])
        for metal, texts in self.labels.items():
            self.netlist.connect(self.layers[metal], texts)
        self.netlist.connect(self.mim)
        self.netlist.connect(self.vmim)
        self.netlist.connect(self.layers["TopMetal1"], self.vmim)
        self.netlist.connect(self.vmim, self.mim)
        self.netlist.extract_netlist()

    def shapes(self, net, name):
        return self.netlist.shapes_of_net(net, self.layers[name], True).merged()


def find_label(extraction, net_name):
    found = [
        (metal, text.position())
        for metal, texts in extraction.labels.items()
        for text in texts.each()
        if text.string == net_name
    ]
    if not found:
        raise LayoutError(f"{net_name}: no label on any metal")
    if len(found) > 1:
        where = ", ".join(metal for metal, _ in found)
        raise LayoutError(f"{net_name}: {len(found)} labels ({where}), expected one")
    return found[0]


def landing(extraction, net_name):
    metal, point = find_label(extraction, net_name)
    net = extraction.netlist.probe_net(extraction.layers[metal], point)
    if net is None:
        raise LayoutError(f"{net_name}: label on {metal} lies on no {metal} shape")
    spot = db.Region(db.Box(point, point).enlarged(1, 1))
    pad = extraction.shapes(net, metal).interacting(spot)
    return net, metal, pad


# path levels

def levels_below(metal):
    names = list(STACK)
    return [name for name in reversed(names[:names.index(metal)]) if name not in METALS]


def levels_between(upper, lower):
    names = list(STACK)
    return [name for name in reversed(names[names.index(lower) + 1:names.index(upper)]) if name not in METALS]


def device_contacts(extraction, net):
    contacts = extraction.shapes(net, "Cont")
    gate = contacts.interacting(extraction.gate_poly)
    active = (contacts - gate).interacting(extraction.source_drain)
    return gate, active


def cut_levels(extraction, net_name, net, names, gate=None, active=None):
    levels = []
    for name in names:
        if name == "Cont":
            cuts = gate.count() + active.count()
            conductance = gate.count() / GATE_CONTACT_OHMS + active.count() / ACTIVE_CONTACT_OHMS
        else:
            cuts = extraction.shapes(net, name).count()
            conductance = cuts / CUT_OHMS[name]
        if cuts == 0:
            raise LayoutError(f"{net_name}: broken path, no {name} cut of the net")
        levels.append(Level(name, cuts, 1 / conductance))
    return levels


def plate_cuts(extraction, net_name, net, side):
    # the vmim cuts stand for the plate's load, spread as the displacement current is
    if side == "top":
        plates = extraction.netlist.shapes_of_net(net, extraction.mim, True)
    else:
        plates = extraction.mim & extraction.shapes(net, "Metal5")
    cuts = extraction.vmim.interacting(plates)
    if cuts.is_empty():
        raise LayoutError(f"{net_name}: no capacitor with its {side} plate on the net")
    return cuts


# strap

def along_x(region, vertical):
    # a vertical strap is mirrored onto the x axis so the integral runs along x only
    return region.transformed(db.Trans(db.Trans.M45)) if vertical else region


def cross_sections(region, edges, dbu):
    # cross-section in um, averaged over each step of the grid
    box = region.bbox()
    widths = np.zeros(len(edges) - 1)
    for index, (low, high) in enumerate(zip(edges, edges[1:])):
        left, right = round(min(low, high) / dbu), round(max(low, high) / dbu)
        if right <= left:
            continue
        slab = db.Region(db.Box(left, box.bottom, right, box.top))
        widths[index] = (region & slab).area() / (right - left) * dbu
    return widths


def side_resistance(positions, start, stop, conductance):
    # the share is taken of every contact, so the two sides add without weights
    if stop == start:
        return 0.0
    count = max(1, math.ceil(abs(stop - start) / GRID))
    edges = np.linspace(start, stop, count + 1)
    middles = (edges[:-1] + edges[1:]) / 2
    beyond = positions[None, :] < middles[:, None] if stop < start else positions[None, :] > middles[:, None]
    share = beyond.sum(axis=1) / len(positions)
    g = np.asarray(conductance(edges), dtype=float)

    loaded = share > 0
    empty = loaded & (g <= 0)
    if empty.any():
        raise LayoutError(f"no strap metal at {middles[empty][0]:.2f} um along the strap")
    steps = np.abs(np.diff(edges))
    return float(np.sum(share[loaded] ** 2 / g[loaded] * steps[loaded]))


def strap_resistance(positions, feed, conductance):
    positions = np.asarray(positions, dtype=float)
    low, high = feed
    left = side_resistance(positions, low, min(low, positions.min()), conductance)
    right = side_resistance(positions, high, max(high, positions.max()), conductance)
    return left + right


def strap(extraction, net_name, net, pad, contacts, layers, vertical):
    metals = {}
    for name in layers:
        shapes = extraction.shapes(net, name)
        if shapes.is_empty():
            raise LayoutError(f"{net_name}: no {name} shape of the net for the strap")
        metals[name] = along_x(shapes, vertical)

    dbu = extraction.dbu
    positions = [polygon.bbox().center().x * dbu for polygon in along_x(contacts, vertical).each()]
    feed_box = along_x(pad, vertical).bbox()
    feed = (feed_box.left * dbu, feed_box.right * dbu)

    def conductance(edges):
        return sum(cross_sections(region, edges, dbu) / SHEET_OHMS[name] for name, region in metals.items())

    try:
        return strap_resistance(positions, feed, conductance)
    except LayoutError as error:
        raise LayoutError(f"{net_name}: {error}") from None


# measure

# the cut levels from the landing down to the device contacts or the plate are in series, each
# with its cuts in parallel, and the strap adds the power-equivalent resistance of the load along it
def measure(extraction, net_name, spec):
    if isinstance(spec, Plate):
        return measure_plate(extraction, net_name, spec)
    net, metal, pad = landing(extraction, net_name)
    gate, active = device_contacts(extraction, net)
    if spec.contacts == "gate":
        active = db.Region()
    elif spec.contacts == "active":
        gate = db.Region()
    levels = cut_levels(extraction, net_name, net, levels_below(metal), gate, active)
    extent = (gate + active).bbox()
    vertical = extent.height() > extent.width()
    ohms = strap(extraction, net_name, net, pad, gate + active, spec.layers, vertical)
    return Route(net_name, levels, spec.layers, ohms)


def measure_plate(extraction, net_name, spec):
    net, metal, pad = landing(extraction, net_name)
    plate_metal = PLATE_METAL[spec.side]
    if METALS.index(metal) < METALS.index(plate_metal):
        raise LayoutError(f"{net_name}: landing on {metal} lies below the {spec.side} plate's {plate_metal}")
    levels = cut_levels(extraction, net_name, net, levels_between(metal, plate_metal))
    load = plate_cuts(extraction, net_name, net, spec.side)

    # the strap runs along the axis from the landing to the plate
    offset = load.bbox().center() - pad.bbox().center()
    vertical = abs(offset.y) > abs(offset.x)
    ohms = strap(extraction, net_name, net, pad, load, spec.layers, vertical)
    return Route(net_name, levels, spec.layers, ohms)


def total(route):
    return sum(level.ohms for level in route.levels) + route.strap


def spent(routes, budget):
    return sum(total(routes[net]) for net in budget.nets)


def over(routes, budget):
    return spent(routes, budget) > budget.ohms


# reporting

def route_lines(route):
    lines = [f"{route.net} {level.name}: {level.cuts} cuts, {level.ohms:.3f} ohm" for level in route.levels]
    lines.append(f"{route.net} strap {'+'.join(route.strap_layers)}: {route.strap:.3f} ohm")
    return lines


def report_lines(routes, budget):
    lines = [line for net in budget.nets for line in route_lines(routes[net])]
    verdict = "over budget" if over(routes, budget) else "within"
    lines.append(f"{'+'.join(budget.nets)}: {spent(routes, budget):.2f} ohm, budget {budget.ohms} ohm, {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the series resistance of the RF paths on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure, flattened (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_layout(arguments.gds, arguments.top)
        if cell.name not in CELLS:
            known = ", ".join(CELLS)
            raise LayoutError(f"{arguments.gds}: no paths are known for cell {cell.name} (only {known})")
        paths = CELLS[cell.name]
        extraction = Extraction(layout, cell)
        routes = {net_name: measure(extraction, net_name, spec) for net_name, spec in paths.routes.items()}
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for budget in paths.budgets:
        print("\n".join(report_lines(routes, budget)))
    return 1 if any(over(routes, budget) for budget in paths.budgets) else 0


if __name__ == "__main__":
    sys.exit(main())
