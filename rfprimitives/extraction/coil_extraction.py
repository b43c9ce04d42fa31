"""Own extraction of a cell that holds a coil.

Magic cannot extract an inductor, since the spiral is one piece of metal
between its terminals. A copy of the layout loses everything inside each IND
marker, Magic extracts the copy with capacitance, and each coil is put back
as a kit-named instance between the nets of its stubs, with its shunt
branches off in the subcircuit and its oxide and substrate network written
as plain capacitors and resistors at the top level.

Usage: python -m rfprimitives.extraction.coil_extraction build/gds/CELL.gds --record records/CELL.yaml
       --out build/extracted/CELL.spice [--run FOLDER] [--magic magic]
"""
import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

from rfprimitives import records
from rfprimitives.cells import coil_pair, kinds
from rfprimitives.layout import files, kit
from rfprimitives.models import inductor_model, partial_inductance

IND = (27, 0)
# the PCell's terminal names and its cell name with its sizes, both drawn inside the marker
IND_TEXT = (27, 25)
PCELL_TEXT = (63, 0)
# Metal1 to TopMetal2, as Magic reads them: drawing and pin shapes are metal
METAL_LAYERS = (8, 10, 30, 50, 67, 126, 134)
METAL_DATATYPES = (0, 2)
# the layer numbers whose texts name nets, as signoff reads them
LABELLED_LAYERS = (1, 5, 31, 40, 46, 8, 10, 30, 50, 67, 126, 134)
# the terminal's stub is looked for this far round the PCell's terminal label, in um;
# well inside the narrowest stub, 2 um wide, so that it never reaches the next terminal
TERMINAL_REACH = 0.5

# in the kit's order, which the instance keeps: inductor3 as LA, LC, LB and the substrate
TERMINALS = {"inductor2": ("LA", "LB"), "inductor3": ("LA", "LC", "LB")}
SUBSTRATE_PORT = "VSS"
# the substrate's node where no tap ties it to VSS
SUBSTRATE_NODE = "substrate"
MAGIC_TECH = "ihp-sg13g2"


class ExtractionError(Exception):
    pass


@dataclasses.dataclass
class Coil:
    """One coil of the cell as the record gives it; nets maps each PCell terminal to the net of its stub."""
    name: str
    pcell: str
    width: float
    spacing: float
    inner_diameter: float
    turns: int
    nets: dict


@dataclasses.dataclass
class Terminal:
    coil: str
    name: str
    net: str


def _coil(record, name, suffix):
    pcell = record["pcell"]
    if pcell not in TERMINALS:
        raise ExtractionError(f"{record['cell']}: pcell {pcell} is not one of {', '.join(TERMINALS)}")
    return Coil(name, pcell, record["width"], record["spacing"], record["inner_diameter"], record["turns"],
                {terminal: terminal + suffix for terminal in TERMINALS[pcell]})


def coils(record):
    """The coils that the record places, each with the nets that its stubs must carry."""
    kind = record.get("kind")
    # the schematic names a lone coil XL1 and its terminals after the cell's ports
    if kind == "spiral_inductor":
        return [_coil(record, "L1", "")]
    # a pair's coils are XL1 and XL2, each terminal's port with the coil's number
    if kind == "coil_pair":
        return [_coil(coil, f"L{number}", str(number))
                for number, coil in enumerate(coil_pair.pair_coils(record), start=1)]
    raise ExtractionError(f"{record.get('cell')}: kind {kind} holds no coil that this script knows")


def _layer_indexes(layout, number, datatypes=None):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and (datatypes is None or info.datatype in datatypes):
            found.append(index)
    return found


def read_layout(path, cell_name):
    try:
        return files.read_layout(path, cell_name)
    except files.ReadError as error:
        raise ExtractionError(str(error)) from None


def flatten(layout, cell):
    """The cell flattened in place, without the net labels of the cells below it, as signoff reads
    them. The PCell's texts on other layers stay, since they name its terminals and sizes."""
    labelled = [index for index in layout.layer_indexes() if layout.get_info(index).layer in LABELLED_LAYERS]
    for child in cell.called_cells():
        for index in labelled:
            layout.cell(child).shapes(index).clear(db.Shapes.STexts)
    cell.flatten(-1, True)
    return cell


def markers_of(layout, cell):
    """The merged IND markers of a flat cell."""
    markers = db.Region()
    for index in _layer_indexes(layout, IND[0], (IND[1],)):
        markers += db.Region(cell.shapes(index))
    markers.merge()
    if markers.is_empty():
        raise ExtractionError(f"{cell.name}: no IND marker; a coil cell draws one over each coil")
    return markers


def strip(layout, cell, markers):
    """Remove everything inside the markers from a flat cell; shapes that cross an edge keep their outside part."""
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = db.Texts(shapes).not_interacting(markers)
        outside = db.Region(shapes) - markers
        shapes.clear()
        shapes.insert(outside)
        shapes.insert(texts)


def _texts_in(texts, shape):
    return [text for text in texts.interacting(db.Region(shape)).each()]


def _check_pcell(coil, words, where):
    """The PCell drawn in the marker is the record's, by the cell name and sizes it writes there."""
    if coil.pcell not in words:
        found = "; ".join(" ".join(word.split()) for word in words) or "none"
        raise ExtractionError(f"{where}: the marker holds no {coil.pcell} PCell label (found {found})")
    sizes = {}
    for word in words:
        for key, value in re.findall(r"(width|space|diameter|turns)=([-+0-9.eE]+)", word):
            sizes[key] = float(value)
    wanted = {"width": coil.width, "space": coil.spacing, "diameter": coil.inner_diameter, "turns": coil.turns}
    for key, value in wanted.items():
        if key not in sizes:
            raise ExtractionError(f"{where}: the PCell's label gives no {key}")
        # the PCell writes width and space to 0.1 um and the diameter to 0.01 um
        if abs(sizes[key] - value) > 0.051:
            raise ExtractionError(f"{where}: the drawn PCell has {key} {sizes[key]:g}, the record {value:g}")


def _labels(layout, cell):
    """Every net label of the flat cell: (text, layer number, point)."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in LABELLED_LAYERS:
            for text in db.Texts(cell.shapes(index)).each():
                found.append((text.string, info.layer, text.position()))
    return found


def _on(piece, point):
    return db.Region(piece).interacting(db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))).count() > 0


def terminals(layout, cell, markers, coil_list, pcell_texts):
    """Each coil terminal with the net of the stub that leaves its marker, in the flat, stripped cell.

    pcell_texts are the IND texts and the PCell's label as drawn before the marker's contents went.
    The PCell draws each terminal's name on the marker's edge where its stub leaves. The stub's
    metal outside the marker must carry exactly one net label, the one that the record expects,
    and no label of that net may lie anywhere else.
    """
    marker_list = list(markers.each())
    if len(marker_list) != len(coil_list):
        raise ExtractionError(f"{cell.name}: {len(marker_list)} IND markers for {len(coil_list)} coils")
    reach = round(TERMINAL_REACH / layout.dbu)
    metal = {}
    for number in METAL_LAYERS:
        metal[number] = db.Region()
        for index in _layer_indexes(layout, number, METAL_DATATYPES):
            metal[number] += db.Region(cell.shapes(index))
        metal[number].merge()
    labels = _labels(layout, cell)
    found = []
    for coil, marker in _pairs(layout, cell, marker_list, coil_list, metal, labels, pcell_texts):
        where = f"{cell.name}: coil {coil.name}"
        # the PCell writes its sizes on the left edge of the marker's box, just off the octagon or, for many
        # turns round a small diameter, above the marker
        column = partial_inductance.label_column(marker.bbox(), layout.dbu)
        _check_pcell(coil, [text.string for text in _texts_in(pcell_texts[PCELL_TEXT], column)], where)
        points = {}
        for text in _texts_in(pcell_texts[IND_TEXT], marker):
            points.setdefault(text.string, []).append(text.position())
        for name, net in coil.nets.items():
            if name not in points:
                raise ExtractionError(f"{where}: the marker holds no {name} terminal label of the PCell")
            if len(points[name]) > 1:
                raise ExtractionError(f"{where}: the marker holds {len(points[name])} {name} terminal labels")
            point = points[name][0]
            probe = db.Region(db.Box(point.x - reach, point.y - reach, point.x + reach, point.y + reach))
            stubs = [(number, piece) for number in METAL_LAYERS for piece in metal[number].interacting(probe).each()]
            if not stubs:
                raise ExtractionError(f"{where}: no stub leaves the IND marker at terminal {name}")
            on_stub = {text for text, number, position in labels
                       if any(number == layer and _on(piece, position) for layer, piece in stubs)}
            if not on_stub:
                raise ExtractionError(f"{where}: terminal {name}'s stub carries no net label outside the marker")
            if len(on_stub) > 1:
                raise ExtractionError(f"{where}: terminal {name}'s stub carries labels {', '.join(sorted(on_stub))}")
            label = on_stub.pop()
            if label != net:
                raise ExtractionError(f"{where}: terminal {name}'s stub is labelled {label}, "
                                      f"where the record wants {net}")
            for text, number, position in labels:
                if text == net and not any(number == layer and _on(piece, position) for layer, piece in stubs):
                    raise ExtractionError(f"{where}: label {net} at ({position.x * layout.dbu:g}, "
                                          f"{position.y * layout.dbu:g}) um lies off terminal {name}'s stub")
            found.append(Terminal(coil.name, name, net))
    return found


def _stub_labels(layout, marker, name, metal, labels, pcell_texts):
    """The net labels on the stub that leaves a marker at the PCell's terminal name; None without that name."""
    points = [text.position() for text in _texts_in(pcell_texts[IND_TEXT], marker) if text.string == name]
    if len(points) != 1:
        return None
    reach = round(TERMINAL_REACH / layout.dbu)
    point = points[0]
    probe = db.Region(db.Box(point.x - reach, point.y - reach, point.x + reach, point.y + reach))
    stubs = [(number, piece) for number in METAL_LAYERS for piece in metal[number].interacting(probe).each()]
    return {text for text, number, position in labels
            if any(number == layer and _on(piece, position) for layer, piece in stubs)}


def _pairs(layout, cell, marker_list, coil_list, metal, labels, pcell_texts):
    """Each coil with its marker; where the cell holds more than one, by the net label of the LA stub."""
    if len(coil_list) == 1:
        return list(zip(coil_list, marker_list))
    by_net = {coil.nets["LA"]: coil for coil in coil_list}
    paired = {}
    for marker in marker_list:
        centre = marker.bbox().center()
        where = f"{cell.name}: IND marker at ({centre.x * layout.dbu:g}, {centre.y * layout.dbu:g}) um"
        found = _stub_labels(layout, marker, "LA", metal, labels, pcell_texts)
        if found is None:
            raise ExtractionError(f"{where}: the marker holds no single LA terminal label of the PCell")
        if len(found) != 1:
            raise ExtractionError(f"{where}: terminal LA's stub carries "
                                  f"{'labels ' + ', '.join(sorted(found)) if found else 'no net label'}")
        label = found.pop()
        if label not in by_net:
            raise ExtractionError(f"{where}: terminal LA's stub is labelled {label}, which is no coil's LA "
                                  f"in the record ({', '.join(sorted(by_net))})")
        coil = by_net[label]
        if coil.name in paired:
            raise ExtractionError(f"{where}: a second marker whose LA stub is labelled {label}")
        paired[coil.name] = (coil, marker)
    return [paired[coil.name] for coil in coil_list]


def copy_without_coils(path, cell_name, coil_list, target):
    """Write the flat copy without the coils to target; return the terminals with their nets."""
    layout, cell = read_layout(path, cell_name)
    flatten(layout, cell)
    markers = markers_of(layout, cell)
    # the PCell's texts are read before the marker's contents go
    pcell_texts = {}
    for key in (IND_TEXT, PCELL_TEXT):
        pcell_texts[key] = db.Texts()
        for index in _layer_indexes(layout, key[0], (key[1],)):
            pcell_texts[key] += db.Texts(cell.shapes(index))
    strip(layout, cell, markers)
    found = terminals(layout, cell, markers, coil_list, pcell_texts)
    for other in [index for index in layout.each_cell_top_down() if index != cell.cell_index()]:
        layout.delete_cell(other)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(target, options)
    return found


TCL = """crashbackups stop
if {{[catch {{
drc off
gds readonly true
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "the cell was not read" }}
load {cell}
select top cell
expand
extract do local
extract do aliases
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice global off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o {cell}.magic.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


def run_magic(gds, cell_name, folder, magic="magic"):
    """Extract the copy with Magic in folder; return the text of its netlist and of its .ext file."""
    rcfile = os.path.join(kit.kit_root(), "libs.tech", "magic", f"{MAGIC_TECH}.magicrc")
    if not os.path.isfile(rcfile):
        raise ExtractionError(f"{rcfile}: the kit's Magic start-up file is missing")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write(TCL.format(gds=os.path.basename(gds), cell=cell_name))
    log = os.path.join(folder, "magic.log")
    # Magic extracts in one thread; it gets no time limit, and ends at its script's last line
    try:
        with open(log, "w", encoding="utf-8") as output:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"], cwd=folder,
                                    stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise ExtractionError(f"Magic did not start ({error})") from None
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    errors = [line.strip() for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or not re.search(r"^SCRIPT FINISHED$", text, re.M):
        reason = errors[0] if errors else f"exit status {result.returncode}, script not finished"
        raise ExtractionError(f"Magic failed: {reason}; see {log}")
    spice, ext = (os.path.join(folder, f"{cell_name}{suffix}") for suffix in (".magic.spice", ".ext"))
    for path in (spice, ext):
        if not os.path.isfile(path):
            raise ExtractionError(f"Magic wrote no {os.path.basename(path)}; see {log}")
    with open(spice, encoding="utf-8", errors="replace") as handle:
        spice_text = handle.read()
    with open(ext, encoding="utf-8", errors="replace") as handle:
        ext_text = handle.read()
    return spice_text, ext_text


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list


def parse_magic(text, cell_name):
    """The elements of Magic's top subcircuit; any line that is not one of them stops the script."""
    elements, inside, done = [], False, False
    lines = text.splitlines()
    joined = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not joined:
                raise ExtractionError(f"Magic's netlist, line {number}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    for number, line in joined:
        # Magic marks capacitors of floating nets with a trailing comment
        words = line.split(" $ ")[0].split()
        where = f"Magic's netlist, line {number}"
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if inside or done or len(words) < 2 or words[1] != cell_name:
                raise ExtractionError(f"{where}: unexpected {line.strip()}")
            inside = True
        elif first == ".ends":
            if not inside:
                raise ExtractionError(f"{where}: .ends outside a subcircuit")
            inside, done = False, True
        elif not inside:
            raise ExtractionError(f"{where}: {line.strip()} outside the subcircuit")
        elif first[0] in "cr" and len(words) == 4:
            if not _spice_number(words[3]):
                raise ExtractionError(f"{where}: no value in {line.strip()}")
            elements.append(Element(words[0], words[1:3], "", [words[3]]))
        elif first[0] == "x":
            count = next((index for index, word in enumerate(words) if "=" in word), len(words))
            values = words[count:]
            # a device has a name, two nodes or more and a model
            if count < 4 or not all(re.fullmatch(r"\w+=\S+", word) for word in values):
                raise ExtractionError(f"{where}: cannot read {line.strip()}")
            elements.append(Element(words[0], words[1:count - 1], words[count - 1], values))
        else:
            raise ExtractionError(f"{where}: cannot read {line.strip()}")
    if not done:
        raise ExtractionError(f"Magic's netlist holds no .subckt {cell_name}")
    return elements


def _spice_number(word):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[afpnumkgt])?[fF]?", word, re.I) is not None


def parse_ext(text):
    """The technology, the substrate's name, the groups of names of each node, and the device count."""
    tech = re.search(r"^tech (\S+)", text, re.M)
    if not tech:
        raise ExtractionError("Magic's .ext file names no technology")
    substrate = re.search(r'^substrate "([^"]+)"', text, re.M)
    groups = {}

    def find(name):
        while groups.get(name, name) != name:
            name = groups[name]
        return name

    # a substrate that a tap ties to a labelled net takes that label
    for name in re.findall(r'^node "([^"]+)"', text, re.M) + ([substrate.group(1)] if substrate else []):
        groups.setdefault(name, name)
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
        groups.setdefault(first, first)
        groups.setdefault(second, second)
        root, other = find(first), find(second)
        if root != other:
            groups[other] = root
    names = {}
    for name in groups:
        names.setdefault(find(name), set()).add(name)
    devices = len(re.findall(r"^device \S+ (?!Ignore|None)", text, re.M))
    return tech.group(1), substrate.group(1) if substrate else None, names, devices


def _value_text(farads):
    return f"{farads:.6g}"


def netlist_text(record, elements, ext, terminal_list, coil_list, shunt=inductor_model.shunt_network):
    """The cell's own extracted subcircuit, in the schematic's port order."""
    cell = record["cell"]
    ports = list(kinds.ports(record))
    if SUBSTRATE_PORT not in ports:
        raise ExtractionError(f"{cell}: no {SUBSTRATE_PORT} port for the coils' substrate node")
    tech, substrate, names, device_count = ext
    if tech != MAGIC_TECH:
        raise ExtractionError(f"Magic extracted with technology {tech}, not {MAGIC_TECH}")
    if not substrate:
        raise ExtractionError("Magic's .ext file names no substrate")
    found_devices = sum(1 for element in elements if element.model)
    if found_devices != device_count:
        raise ExtractionError(f"Magic's netlist holds {found_devices} devices of the {device_count} that it found")
    spice_nodes = {node for element in elements for node in element.nodes}
    rename = {}
    # each port is the net of its label; two ports on one net are a short
    port_of = {}
    for port in ports:
        group = next((root for root, group in names.items() if port in group), None)
        if group is None:
            raise ExtractionError(f"{cell}: port {port} is no net of Magic's extraction; is it labelled on metal?")
        if group in port_of:
            raise ExtractionError(f"{cell}: ports {port_of[group]} and {port} are one net in Magic's extraction")
        port_of[group] = port
    # ext2spice may drop the bang of a global name
    for root, port in port_of.items():
        for name in names[root]:
            for spelled in (name, name.rstrip("!")):
                if spelled in spice_nodes:
                    rename[spelled] = port
    # an untied substrate stays a node of its own, tied to VSS as signoff ties it in its own
    # extraction, so that the capacitance to it still counts
    tied = next((port for root, port in port_of.items() if substrate in names[root]), None)
    if tied not in (None, SUBSTRATE_PORT):
        raise ExtractionError(f"{cell}: the substrate is port {tied}, not {SUBSTRATE_PORT}")
    bulk = SUBSTRATE_PORT if tied else SUBSTRATE_NODE
    if not tied:
        if SUBSTRATE_NODE in spice_nodes:
            raise ExtractionError(f"{cell}: Magic's netlist already has a net {SUBSTRATE_NODE}")
        for name in (substrate, substrate.rstrip("!")):
            rename[name] = SUBSTRATE_NODE
    clash = {node for node in spice_nodes if node not in rename and node in ports}
    if clash:
        raise ExtractionError(f"{cell}: Magic names an unlabelled net {', '.join(sorted(clash))}")
    lines = [f"* {cell}: own extraction, Magic's netlist of the layout without its coils, "
             "each coil put back with its shunt network at top level",
             f".subckt {cell} {' '.join(ports)}",
             "* Magic's extraction without the coils"]
    used, held = set(ports), set(ports)
    for element in elements:
        nodes = [rename.get(node, node) for node in element.nodes]
        used.update(nodes)
        if element.model or element.name[0] in "Rr":
            held.update(nodes)
        if element.model:
            lines.append(" ".join([element.name, *nodes, element.model, *element.rest]))
        elif nodes[0] != nodes[1]:
            lines.append(" ".join([element.name, *nodes, *element.rest]))
    if bulk == SUBSTRATE_NODE:
        lines.append(f"Rsubstrate {SUBSTRATE_NODE} {SUBSTRATE_PORT} 1m")
        held.add(SUBSTRATE_NODE)
    # ngspice needs a DC path from metal that only capacitors reach
    for index, node in enumerate(sorted(used - held - {net for terminal in terminal_list for net in [terminal.net]})):
        lines.append(f"Rfloat{index} {node} {SUBSTRATE_PORT} 1e15")
    by_coil = {}
    for terminal in terminal_list:
        by_coil.setdefault(terminal.coil, {})[terminal.name] = terminal.net
    for coil in coil_list:
        nets = by_coil.get(coil.name, {})
        missing = [name for name in TERMINALS[coil.pcell] if name not in nets]
        if missing:
            raise ExtractionError(f"{cell}: coil {coil.name} has no net at {', '.join(missing)}")
        for net in nets.values():
            if net not in ports and net not in used:
                raise ExtractionError(f"{cell}: coil {coil.name}'s net {net} is in neither the ports "
                                      "nor Magic's netlist")
        terminal_nets = [nets[name] for name in TERMINALS[coil.pcell]]
        lines.append(f"* {coil.name}, {coil.pcell} with its shunt branches off")
        lines.append(f"X{coil.name} {' '.join(terminal_nets)} {SUBSTRATE_PORT} {coil.pcell} w={kit.um(coil.width)} "
                     f"s={kit.um(coil.spacing)} d={kit.um(coil.inner_diameter)} nr_r={coil.turns} shunt=0")
        lines.append(f"* {coil.name}, oxide and substrate network")
        # the values of the model's subcircuit with shunt=1
        try:
            network = shunt(coil.pcell, coil.width, coil.spacing, coil.inner_diameter, coil.turns)
        except inductor_model.ModelError as error:
            raise ExtractionError(f"{cell}: coil {coil.name}: the inductor model refuses it ({error})") from None
        if sorted(network) != sorted(TERMINALS[coil.pcell]):
            raise ExtractionError(f"{cell}: coil {coil.name}: the inductor model's network has the ports "
                                  f"{', '.join(sorted(network))}")
        for name in TERMINALS[coil.pcell]:
            oxide, substrate_ohm, substrate_f = network[name]
            inner = f"{coil.name}_{name}_substrate"
            if inner in used:
                raise ExtractionError(f"{cell}: Magic's netlist already has a net {inner}")
            lines.append(f"C{coil.name}_{name}_oxide {nets[name]} {inner} {_value_text(oxide)}")
            lines.append(f"R{coil.name}_{name}_substrate {inner} {bulk} {_value_text(substrate_ohm)}")
            lines.append(f"C{coil.name}_{name}_substrate {inner} {bulk} {_value_text(substrate_f)}")
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def extract(gds, record, out, run_folder, magic="magic", shunt=inductor_model.shunt_network):
    """Write the own extracted netlist of the record's cell from its GDS; return out."""
    cell = record["cell"]
    coil_list = coils(record)
    if os.path.isdir(run_folder):
        shutil.rmtree(run_folder)
    os.makedirs(run_folder)
    copy = os.path.join(run_folder, f"{cell}.gds")
    terminal_list = copy_without_coils(gds, cell, coil_list, copy)
    spice_text, ext_text = run_magic(copy, cell, run_folder, magic)
    elements = parse_magic(spice_text, cell)
    text = netlist_text(record, elements, parse_ext(ext_text), terminal_list, coil_list, shunt)
    files.write_text(out, text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="own extraction of a cell that holds a coil")
    parser.add_argument("gds")
    parser.add_argument("--record", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", help="Magic's run folder (default build/coil_extraction/CELL)")
    parser.add_argument("--magic", default="magic")
    args = parser.parse_args(argv)
    try:
        record = kinds.read(args.record)
        run_folder = args.run or os.path.join("build", "coil_extraction", record["cell"])
        extract(args.gds, record, args.out, run_folder, args.magic)
    except (ExtractionError, records.RecordError, kit.KitError, OSError) as error:
        print(f"coil extraction: FAIL ({error})")
        return 1
    print(f"coil extraction: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
