"""Series resistance and Q of a cap_cmim array from a resistor grid of its drawn plates.

The TOP and BOTTOM nets are read from the drawn layout: their Metal5, MIM
top plates and TopMetal1, and the Vmim and TopVia1 between them. One
rectilinear mesh covers the cell, with a line along every drawn edge and
no two lines further apart than the step. Each mesh cell of each sheet is a
node, joined to its neighbours by the sheet resistance over the distance
between the cells' centres. A cut joins the two sheets it meets in each
mesh cell it covers, by the share of its area that lies there. The MIM's
capacitance, area and perimeter terms, lies between each mesh cell of a
top plate and the Metal5 cell under it. The cells under a port's pin form
one node. The complex nodal matrix is solved at one frequency with BOTTOM
as the reference and 1 A into TOP, so the impedance is TOP's voltage, and
its real part is the series resistance. The same part is the sum of each
resistor's loss, which is kept by net, layer and part of the array.

The grid leaves out inductance, the skin effect, the substrate and the
plates' capacitance to VSS. skin_factor gives the rise of a sheet's
resistance with the current crowded to one face, and the command prints the
series resistance with every sheet at that factor as an upper bound.

Usage: python -m rfprimitives.extraction.plate_grid FILE.gds [--cell NAME] [--frequency HZ] [--step UM]
"""
import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg
from threadpoolctl import threadpool_limits

from rfprimitives.cells import cap_array
from rfprimitives.layout import files
from rfprimitives.layout.technology import (CMIM_AREA_F_PER_UM2, CMIM_PERIMETER_F_PER_UM, LAYERS,
                                            TOP_METAL_THICKNESS, TOP_SHEET_RESISTANCE)

FREQUENCY = 5.25e9
# largest mesh cell, um
STEP = 0.5

# SG13G2 Process Specification, Rev. 1.2, section 2.13, typical, ohm per square (RSMET5, RSTM1)
METAL5_SHEET = 0.088
# the specification gives the MIM top plate's thickness, 150 nm (TMIMTOP, section 2.16), and no sheet
# resistance; this is Metal5's resistivity over that thickness, 0.088 * 0.49 / 0.15, and the manual
# gives the result from a tenth of it to ten times it
MIM_SHEET = 0.2875
SHEETS = {"Metal5": METAL5_SHEET, "MIM": MIM_SHEET, "TopMetal1": TOP_SHEET_RESISTANCE["TopMetal1"]}
# section 2.16, um
THICKNESS = {"Metal5": 0.49, "MIM": 0.15, "TopMetal1": TOP_METAL_THICKNESS["TopMetal1"]}

# section 2.14, typical, ohm a cut (RTV1); section 2.14 gives no Vmim figure, and Vmim is a cut of
# TopVia1's size (TV1.a) from TopMetal1 down to the top plate, so it takes RTV1 too
CUT_OHMS = {"TopVia1": 2.2, "Vmim": 2.2}
# TV1.a squared, um2; a drawn cut counts its area over this
CUT_AREA = 0.42 * 0.42
# the sheets each cut joins, lower first
CUTS = {"TopVia1": ("Metal5", "TopMetal1"), "Vmim": ("MIM", "TopMetal1")}

# the layers the grid holds, and those it does not, which a port's net must not reach
GRID_LAYERS = ("Metal5", "MIM", "TopMetal1", "TopVia1", "Vmim")
OTHER_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "TopVia2", "TopMetal2")
CONNECTIONS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
               ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"), ("MIM", "Vmim", "TopMetal1"),
               ("TopMetal1", "TopVia2", "TopMetal2"))
PORT_METALS = {"TOP": "TopMetal1", "BOTTOM": "Metal5"}

MU0 = 4e-7 * math.pi
# the sum of the resistors' losses and the real part of the impedance, relative
ENERGY_TOLERANCE = 1e-5


class GridError(Exception):
    """A layout or network that the grid cannot hold."""


@dataclass
class Network:
    """Sheets, cuts, capacitors and ports, each a region in database units of dbu um."""
    dbu: float
    # (net, layer): region
    sheets: dict
    # (net, cut layer): region of its cuts
    cuts: dict = field(default_factory=dict)
    # (top plate sheet, Metal5 sheet, MIM region)
    capacitors: list = field(default_factory=list)
    # name: (sheet, pin region), the first driven and the second the reference
    ports: dict = field(default_factory=dict)
    # (name, region), the first that holds a mesh cell names its part
    parts: list = field(default_factory=list)
    name: str = "network"


@dataclass
class Result:
    frequency: float
    impedance: complex
    # (net, layer, part): ohm of the series resistance
    losses: dict
    # of the capacitors as the grid holds them, area and perimeter
    plate_capacitance: float
    nodes: int

    @property
    def resistance(self):
        return self.impedance.real

    @property
    def capacitance(self):
        return -1 / (2 * math.pi * self.frequency * self.impedance.imag)

    @property
    def q(self):
        return -self.impedance.imag / self.impedance.real

    def by_layer(self):
        found = {}
        for (_, layer, _), ohm in self.losses.items():
            found[layer] = found.get(layer, 0.0) + ohm
        return found

    def skin_bound(self, factors=None):
        """Series resistance with each layer's loss raised by its skin factor at this frequency."""
        factors = factors or {layer: skin_factor(layer, self.frequency) for layer in THICKNESS}
        return self.resistance + sum((factors.get(layer, 1.0) - 1) * ohm for layer, ohm in self.by_layer().items())


def skin_factor(layer, frequency):
    """AC over DC resistance of a sheet whose current crowds to one face: x (sinh 2x + sin 2x) / (cosh 2x - cos 2x).

    x is the thickness over the skin depth; the rest of the conductor is at the
    other face, as TopMetal1 lies over its return in Metal5.
    """
    thickness = THICKNESS[layer] * 1e-6
    resistivity = SHEETS[layer] * thickness
    depth = math.sqrt(resistivity / (math.pi * frequency * MU0))
    x = thickness / depth
    if x < 1e-3:
        return 1.0
    return x * (math.sinh(2 * x) + math.sin(2 * x)) / (math.cosh(2 * x) - math.cos(2 * x))


def layer_index(layout, name):
    index = layout.find_layer(*LAYERS[name])
    return index if index is not None else layout.layer(*LAYERS[name])


def pin_box(layout, cell, metal, text):
    """The pin shape on the metal's pin layer under its port label."""
    try:
        at = cap_array.port_label(layout, cell, metal, text)
    except cap_array.LayoutError as error:
        raise GridError(str(error)) from None
    pins = db.Region(cell.begin_shapes_rec(layer_index(layout, metal + ".pin")))
    under = pins.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
    if under.count() != 1:
        raise GridError(f"{cell.name}: {text} label at {at.to_dtype(layout.dbu)} on {under.count()} "
                        f"{metal} pins, not one")
    return at, under.merged()


def flattened(layout, cell):
    """A flat copy of the cell in a layout of its own, so that every net lies in one circuit."""
    copy = db.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)
    return copy, flat


def array_network(layout, cell):
    """The TOP and BOTTOM nets of a drawn cap_cmim array as a network."""
    layout, cell = flattened(layout, cell)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    made = {}
    for name in GRID_LAYERS + OTHER_LAYERS:
        made[name] = l2n.make_layer(layer_index(layout, name), name)
        l2n.connect(made[name])
    for lower, cut, upper in CONNECTIONS:
        l2n.connect(made[lower], made[cut])
        l2n.connect(made[cut], made[upper])
    l2n.extract_netlist()

    nets, ports = {}, {}
    for port, metal in PORT_METALS.items():
        at, pin = pin_box(layout, cell, metal, port)
        net = l2n.probe_net(made[metal], at)
        if net is None:
            raise GridError(f"{cell.name}: {port} label on no {metal}")
        nets[port] = net
        ports[port] = ((port, metal), pin)
    if nets["TOP"].cluster_id == nets["BOTTOM"].cluster_id:
        raise GridError(f"{cell.name}: TOP and BOTTOM are one net")

    sheets, cuts = {}, {}
    for port, net in nets.items():
        for name in GRID_LAYERS + OTHER_LAYERS:
            shapes = l2n.shapes_of_net(net, made[name], True).merged()
            if shapes.is_empty():
                continue
            if name in OTHER_LAYERS:
                raise GridError(f"{cell.name}: {port} reaches {name}, which the grid does not hold")
            if name in CUTS:
                # unmerged, so each cut keeps its own area
                cuts[(port, name)] = l2n.shapes_of_net(net, made[name], True)
            else:
                sheets[(port, name)] = shapes
    if ("TOP", "MIM") not in sheets:
        raise GridError(f"{cell.name}: TOP reaches no MIM")
    if ("BOTTOM", "MIM") in sheets:
        raise GridError(f"{cell.name}: BOTTOM reaches a MIM top plate")
    if ("BOTTOM", "Metal5") not in sheets:
        raise GridError(f"{cell.name}: BOTTOM has no Metal5")

    mims = sheets[("TOP", "MIM")]
    outside = mims - sheets[("BOTTOM", "Metal5")]
    if not outside.is_empty():
        raise GridError(f"{cell.name}: TOP's MIM at {outside.bbox().to_dtype(layout.dbu)} not over BOTTOM's Metal5")
    # a MIM over BOTTOM that TOP does not reach is an open unit
    every = db.Region(cell.begin_shapes_rec(layer_index(layout, "MIM")))
    open_units = (every & sheets[("BOTTOM", "Metal5")]) - mims
    if not open_units.is_empty():
        raise GridError(f"{cell.name}: MIM at {open_units.bbox().to_dtype(layout.dbu)} over BOTTOM's Metal5 "
                        "is not on TOP")
    try:
        boxes = cap_array.mim_boxes(layout, cell)
    except cap_array.LayoutError as error:
        raise GridError(str(error)) from None
    enclosure = round(cap_array.METAL5_ENCLOSURE / layout.dbu)
    units = db.Region()
    for box in boxes:
        unit = db.Region(box.to_itype(layout.dbu))
        if not (unit & mims).is_empty():
            units += unit.sized(enclosure)
    units.merge()
    array = db.Region(units.bbox())
    extent = db.Region()
    for region in sheets.values():
        extent += db.Region(region.bbox())
    parts = [("units", units), ("strips", array - units), ("buses", db.Region(extent.bbox()) - array)]
    capacitors = [(("TOP", "MIM"), ("BOTTOM", "Metal5"), mims)]
    return Network(layout.dbu, sheets, cuts, capacitors, ports, parts, cell.name)


def read(path, cell=None):
    """The network of a cap_cmim array in a GDS file."""
    try:
        layout, top = files.read_layout(path, cell)
    except files.ReadError as error:
        raise GridError(str(error)) from None
    return array_network(layout, top)


def mesh_lines(values, step):
    """Sorted mesh lines through every value, no two further apart than step, in database units."""
    values = sorted(set(values))
    lines = [values[0]]
    for low, high in zip(values, values[1:]):
        count = max(1, math.ceil((high - low) / step - 1e-9))
        lines.extend(round(low + (high - low) * k / count) for k in range(1, count + 1))
    return np.array(lines, dtype=np.int64)


def corners(region):
    xs, ys = [], []
    for polygon in region.each():
        for edge in polygon.each_edge():
            if edge.dx() != 0 and edge.dy() != 0:
                raise GridError(f"edge {edge} is neither horizontal nor vertical")
            xs.extend((edge.p1.x, edge.p2.x))
            ys.extend((edge.p1.y, edge.p2.y))
    return xs, ys


def cover(region, xs, ys):
    """The mesh cells inside a region whose edges lie on mesh lines, by even-odd fill of its vertical edges."""
    flips = np.zeros((len(xs), len(ys) - 1), dtype=np.int8)
    for polygon in region.merged().each():
        for edge in polygon.each_edge():
            if edge.dx() != 0:
                continue
            column = np.searchsorted(xs, edge.p1.x)
            low, high = sorted((edge.p1.y, edge.p2.y))
            flips[column, np.searchsorted(ys, low):np.searchsorted(ys, high)] ^= 1
    return (np.cumsum(flips, axis=0)[:-1] % 2).astype(bool)


def cut_areas(region, xs, ys):
    """Area in square database units of the region's cuts inside each mesh cell."""
    areas = np.zeros((len(xs) - 1, len(ys) - 1))
    for polygon in region.each():
        if not polygon.is_box():
            raise GridError(f"cut {polygon} is not a rectangle")
        box = polygon.bbox()
        first_x = max(np.searchsorted(xs, box.left, side="right") - 1, 0)
        last_x = np.searchsorted(xs, box.right, side="left")
        first_y = max(np.searchsorted(ys, box.bottom, side="right") - 1, 0)
        last_y = np.searchsorted(ys, box.top, side="left")
        span_x = np.clip(np.minimum(box.right, xs[first_x + 1:last_x + 1])
                         - np.maximum(box.left, xs[first_x:last_x]), 0, None)
        span_y = np.clip(np.minimum(box.top, ys[first_y + 1:last_y + 1])
                         - np.maximum(box.bottom, ys[first_y:last_y]), 0, None)
        areas[first_x:last_x, first_y:last_y] += np.outer(span_x, span_y)
    return areas


class Assembly:
    """Branches of the nodal matrix, each a pair of nodes, an admittance and, for resistors, a loss key."""

    def __init__(self):
        self.first, self.second, self.conductance, self.keys = [], [], [], []
        self.cap_first, self.cap_second, self.capacitance = [], [], []

    def resistors(self, first, second, conductance, keys):
        self.first.append(first)
        self.second.append(second)
        self.conductance.append(conductance)
        self.keys.extend(keys)

    def capacitors(self, first, second, capacitance):
        self.cap_first.append(first)
        self.cap_second.append(second)
        self.capacitance.append(capacitance)


def solve(network, frequency=FREQUENCY, step=STEP, sheets=None, cut_ohms=None):
    """Impedance between the network's two ports at one frequency, and each resistor's share of its real part.

    SuperLU's dense steps run in OpenBLAS, whose waiting threads spin: on a loaded machine
    cap_decap took 158 s with its threads and 1 s with one, so the solve holds them to one.
    """
    with threadpool_limits(limits=1, user_api="blas"):
        return _solve(network, frequency, step, sheets, cut_ohms)


def _solve(network, frequency, step, sheets, cut_ohms):
    sheets = {**SHEETS, **(sheets or {})}
    cut_ohms = {**CUT_OHMS, **(cut_ohms or {})}
    if len(network.ports) != 2:
        raise GridError(f"{network.name}: {len(network.ports)} ports, not two")
    if frequency <= 0 or step <= 0:
        raise GridError(f"{network.name}: frequency {frequency:g} Hz and step {step:g} um must be positive")
    for (_, layer) in network.sheets:
        if sheets.get(layer, 0) <= 0:
            raise GridError(f"{network.name}: no positive sheet resistance for {layer}")
    dbu = network.dbu
    xs, ys = [], []
    regions = list(network.sheets.values()) + [pin for _, pin in network.ports.values()]
    regions += [region for _, region in network.parts] + [region for _, _, region in network.capacitors]
    for region in regions:
        found_x, found_y = corners(region)
        xs += found_x
        ys += found_y
    if not xs:
        raise GridError(f"{network.name}: nothing drawn")
    xs = mesh_lines(xs, step / dbu)
    ys = mesh_lines(ys, step / dbu)
    dx, dy = np.diff(xs) * dbu, np.diff(ys) * dbu
    shape = (len(dx), len(dy))

    part_of = np.full(shape, len(network.parts), dtype=np.int64)
    for number, (_, region) in reversed(list(enumerate(network.parts))):
        part_of[cover(region, xs, ys)] = number
    part_names = [name for name, _ in network.parts] + ["rest" if network.parts else "sheet"]

    # node numbers: each port one node, then every other covered cell of every sheet
    masks, nodes, is_port = {}, {}, {}
    count = len(network.ports)
    for key, region in network.sheets.items():
        mask = cover(region, xs, ys)
        index = np.full(shape, -1, dtype=np.int64)
        port_cells = np.zeros(shape, dtype=bool)
        for number, (port_sheet, pin) in enumerate(network.ports.values()):
            if port_sheet == key:
                under = cover(pin, xs, ys) & mask
                if not under.any():
                    raise GridError(f"{network.name}: a port's pin covers none of {key[1]} of {key[0]}")
                index[under] = number
                port_cells |= under
        free = mask & ~port_cells
        index[free] = np.arange(count, count + free.sum())
        count += int(free.sum())
        masks[key], nodes[key], is_port[key] = mask, index, port_cells
    for name, (port_sheet, _) in network.ports.items():
        if port_sheet not in network.sheets:
            raise GridError(f"{network.name}: port {name} on {port_sheet}, which is not drawn")

    assembly = Assembly()
    for key, mask in masks.items():
        net, layer = key
        rho = sheets[layer]
        index, port_cells = nodes[key], is_port[key]
        for axis, (along, across) in enumerate(((dx, dy), (dy, dx))):
            if axis == 0:
                both = mask[:-1, :] & mask[1:, :]
                i, j = np.nonzero(both)
                a, b = (i, j), (i + 1, j)
                length_a, length_b, width = along[i] / 2, along[i + 1] / 2, across[j]
            else:
                both = mask[:, :-1] & mask[:, 1:]
                i, j = np.nonzero(both)
                a, b = (i, j), (i, j + 1)
                length_a, length_b, width = along[j] / 2, along[j + 1] / 2, across[i]
            # a port's cells are one node, so the path starts at the pin's edge
            length_a = np.where(port_cells[a], 0.0, length_a)
            length_b = np.where(port_cells[b], 0.0, length_b)
            keep = (length_a + length_b) > 0
            first, second = index[a][keep], index[b][keep]
            length_a, length_b, width = length_a[keep], length_b[keep], width[keep]
            conductance = width / (rho * (length_a + length_b))
            share_a = length_a / (length_a + length_b)
            parts_a, parts_b = part_of[a][keep], part_of[b][keep]
            # each half of a resistor belongs to its own cell's part
            keys = [(net, layer, part_names[pa]) if pa == pb else ((net, layer, part_names[pa]),
                                                                   (net, layer, part_names[pb]), share)
                    for pa, pb, share in zip(parts_a.tolist(), parts_b.tolist(), share_a.tolist())]
            assembly.resistors(first, second, conductance, keys)

    for (net, cut), region in network.cuts.items():
        lower, upper = CUTS[cut]
        if (net, lower) not in masks or (net, upper) not in masks:
            raise GridError(f"{network.name}: {cut} of {net} without {lower} and {upper} of {net}")
        areas = cut_areas(region, xs, ys) * dbu * dbu
        if abs(areas.sum() - region.area() * dbu * dbu) > 1e-6 * region.area() * dbu * dbu:
            raise GridError(f"{network.name}: {cut} of {net} beyond its sheets")
        placed = areas > 0
        landed = placed & masks[(net, lower)] & masks[(net, upper)]
        if (placed & ~landed).any():
            i, j = np.argwhere(placed & ~landed)[0]
            raise GridError(f"{network.name}: {cut} of {net} at ({xs[i] * dbu:.3f}, {ys[j] * dbu:.3f}) not between "
                            f"{lower} and {upper}")
        i, j = np.nonzero(landed)
        first, second = nodes[(net, lower)][i, j], nodes[(net, upper)][i, j]
        keep = first != second
        conductance = areas[i, j][keep] / CUT_AREA / cut_ohms[cut]
        keys = [(net, cut, part_names[part]) for part in part_of[i, j][keep].tolist()]
        assembly.resistors(first[keep], second[keep], conductance, keys)

    plate_capacitance = 0.0
    for top_key, bottom_key, region in network.capacitors:
        plate = cover(region, xs, ys)
        if top_key not in masks or bottom_key not in masks:
            raise GridError(f"{network.name}: a capacitor between {top_key} and {bottom_key}, which are not drawn")
        if (plate & ~(masks[top_key] & masks[bottom_key])).any():
            raise GridError(f"{network.name}: MIM of {top_key[0]} not between its plate and {bottom_key[0]}'s Metal5")
        edges = np.zeros(shape)
        padded = np.pad(plate, 1)
        edges += (~padded[:-2, 1:-1]) * dy[None, :] + (~padded[2:, 1:-1]) * dy[None, :]
        edges += (~padded[1:-1, :-2]) * dx[:, None] + (~padded[1:-1, 2:]) * dx[:, None]
        farads = (CMIM_AREA_F_PER_UM2 * np.outer(dx, dy) + CMIM_PERIMETER_F_PER_UM * edges) * plate
        i, j = np.nonzero(plate)
        assembly.capacitors(nodes[top_key][i, j], nodes[bottom_key][i, j], farads[i, j])
        plate_capacitance += float(farads.sum())

    first = np.concatenate(assembly.first) if assembly.first else np.zeros(0, dtype=np.int64)
    second = np.concatenate(assembly.second) if assembly.second else np.zeros(0, dtype=np.int64)
    conductance = np.concatenate(assembly.conductance) if assembly.conductance else np.zeros(0)
    # every node must reach a port through resistors alone, or the grid lost a joint the layout has
    graph = scipy.sparse.coo_matrix((np.ones(len(first)), (first, second)), shape=(count, count))
    _, label = scipy.sparse.csgraph.connected_components(graph, directed=False)
    for key, index in nodes.items():
        numbers = index[index >= 0]
        stray = ~np.isin(label[numbers], label[:len(network.ports)])
        if stray.any():
            i, j = np.argwhere(np.isin(index, numbers[stray]))[0]
            raise GridError(f"{network.name}: {key[1]} of {key[0]} at ({xs[i] * dbu:.3f}, {ys[j] * dbu:.3f}) "
                            "reaches no port")

    omega = 2 * math.pi * frequency
    admittance = conductance.astype(complex)
    pairs_first, pairs_second = [first], [second]
    if assembly.capacitance:
        pairs_first.append(np.concatenate(assembly.cap_first))
        pairs_second.append(np.concatenate(assembly.cap_second))
        admittance = np.concatenate([admittance, 1j * omega * np.concatenate(assembly.capacitance)])
    a, b = np.concatenate(pairs_first), np.concatenate(pairs_second)
    graph = scipy.sparse.coo_matrix((np.ones(len(a)), (a, b)), shape=(count, count))
    _, label = scipy.sparse.csgraph.connected_components(graph, directed=False)
    if label[0] != label[1]:
        raise GridError(f"{network.name}: the ports are not joined")
    rows = np.concatenate([a, b, a, b])
    columns = np.concatenate([a, b, b, a])
    values = np.concatenate([admittance, admittance, -admittance, -admittance])
    matrix = scipy.sparse.coo_matrix((values, (rows, columns)), shape=(count, count)).tocsc()
    # the second port is the reference
    keep = np.arange(count) != 1
    reduced = matrix[keep][:, keep]
    current = np.zeros(count - 1, dtype=complex)
    current[0] = 1.0
    voltages = np.zeros(count, dtype=complex)
    with np.errstate(all="raise"):
        try:
            voltages[keep] = scipy.sparse.linalg.spsolve(reduced, current)
        except (RuntimeError, FloatingPointError) as error:
            raise GridError(f"{network.name}: the grid cannot be solved ({error})") from None
    if not np.all(np.isfinite(voltages)):
        raise GridError(f"{network.name}: the grid cannot be solved, the ports are not joined")
    impedance = complex(voltages[0])

    # with 1 A in, each resistor's loss is its share of the series resistance
    loss = conductance * np.abs(voltages[first] - voltages[second]) ** 2
    losses = {}
    keys = assembly.keys
    for key, value in zip(keys, loss.tolist()):
        if len(key) == 3 and isinstance(key[0], tuple):
            # a half in a port's pin has no length and takes no share
            for part_key, part_share in ((key[0], key[2]), (key[1], 1 - key[2])):
                if part_share > 0:
                    losses[part_key] = losses.get(part_key, 0.0) + value * part_share
        else:
            losses[key] = losses.get(key, 0.0) + value
    # the losses must add up to the real part, or rounding has eaten it
    total = float(loss.sum())
    if not abs(total - impedance.real) <= ENERGY_TOLERANCE * abs(total):
        raise GridError(f"{network.name}: resistor losses {total:.6g} ohm and Re Z {impedance.real:.6g} ohm disagree "
                        f"at {frequency:g} Hz, the solution is not precise enough")
    return Result(frequency, impedance, losses, plate_capacitance, count)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--frequency", type=float, default=FREQUENCY)
    parser.add_argument("--step", type=float, default=STEP, help="largest mesh cell, um")
    arguments = parser.parse_args(argv)
    try:
        network = read(arguments.gds, arguments.cell)
        result = solve(network, arguments.frequency, arguments.step)
    except GridError as error:
        print(f"plate grid: {error}", file=sys.stderr)
        return 1
    if result.impedance.real <= 0 or result.impedance.imag >= 0:
        print(f"plate grid: {network.name}: impedance {result.impedance:g} is not a lossy capacitor", file=sys.stderr)
        return 1
    bound = result.skin_bound()
    print(f"resistance_ohm = {result.resistance:.6g}")
    print(f"capacitance_pf = {result.capacitance * 1e12:.6g}")
    print(f"q = {result.q:.6g}")
    print(f"resistance_skin_bound_ohm = {bound:.6g}")
    print(f"q_skin_bound = {-result.impedance.imag / bound:.6g}")
    for (net, layer, part), ohm in sorted(result.losses.items()):
        print(f"loss_ohm {net} {layer} {part} = {ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
