import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("extract.py: PYTHON_EXE is not set (it needs the klayout module)")
    os.execv(python, [python, __file__, *sys.argv[1:]])

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
DECK = KIT / "klayout" / "tech" / "lvs" / "run_lvs.py"
MAGICRC = KIT / "magic" / "ihp-sg13g2.magicrc"

# metal drawing layer and its label datatype
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
LABEL_DATATYPE = 25
PIN_DATATYPE = 2
NWELL = (31, 0)
SUBSTRATE_NAMES = ("vss", "gnd", "sub!")


def fail(message):
    sys.exit(f"extract.py: {message}")


def run(command, log, cwd):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, env=environment)
    return done.returncode, Path(log).read_text(errors="replace")


# schematic

def schematic_ports(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    fail(f"{path} has no .subckt {cell}")


# kit deck

class Device:
    def __init__(self, name, nets, model, values, place):
        self.name, self.nets, self.model, self.values, self.place = name, nets, model, values, place


def run_deck(gds, cell, schematic, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    # The deck's reader takes CDL, not the schematic's X lines, so its compare is ignored here.
    # Only its extraction is used, which needs the compare mode to write the lvsdb.
    command = [sys.executable, str(DECK), f"--layout={gds}", f"--netlist={schematic}", f"--run_dir={folder}",
               f"--topcell={cell}", "--run_mode=flat", "--no_simplify", "--top_lvl_pins", "--spice_comments"]
    code, log = run(command, folder / "run.log", folder)
    stem = Path(gds).name.split(".")[0]
    netlist, database = folder / f"{stem}_extracted.cir", folder / f"{stem}.lvsdb"
    if code or "LVS Total Run time" not in log or not netlist.exists() or not database.exists():
        fail(f"the kit's LVS deck failed (exit {code}); see {folder / 'run.log'}")
    return netlist, database


def read_deck_netlist(path, cell):
    text = path.read_text(errors="replace").replace("\n+", " ")
    devices, inside, place = [], False, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("* device instance"):
            x, y = words[6].split(",")
            place = float(x), float(y)
        elif inside and words[0][0] in "MRCDQ":
            plain = [word.replace("\\", "") for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], plain[:-1], plain[-1], {key.lower(): value for key, value in values.items()}, place))
            place = None
    if not re.search(rf"(?im)^\.subckt {re.escape(cell)}\b", text):
        fail(f"{path} holds no circuit {cell}")
    return devices


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        fail(f"cannot read the size {text}")
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale[match[2][:1]]


# geometry

def flat_layout(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        fail(f"{gds} holds no cell {cell}")
    labelled = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL_DATATYPE]
    for index in top.called_cells():
        for layer in labelled:
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found.merged()


def match_layers(lvs, layout, top, wanted):
    """{gds layer: index of the deck layer that draws the same shapes}."""
    found = {}
    drawn = {pair: region(layout, top, pair).transformed(db.ICplxTrans(layout.dbu / 0.001)) for pair in wanted}
    scored = [(index, lvs.layer_by_index(index).merged()) for index in lvs.layer_indexes()]
    for pair, shapes in drawn.items():
        if shapes.is_empty():
            continue
        best = max(scored, key=lambda item: ((item[1] & shapes).area() / max((item[1] | shapes).area(), 1)))
        if (best[1] & shapes).area() > 0.9 * (best[1] | shapes).area():
            found[pair] = best[0]
    return found


def port_labels(layout, top):
    """{text: ((layer, datatype), x, y)} of the labels on metal in the top cell."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == LABEL_DATATYPE and (info.layer, 0) in METALS:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                found.setdefault(text.string.lower(), ((info.layer, info.datatype), text.x, text.y))
    return found


def isolbox_rings(layout, top):
    marks = db.Texts(top.begin_shapes_rec(layout.layer(63, 0))).with_text("isolbox", False)
    rings = region(layout, top, (99, 31)).interacting(marks)
    scale = db.ICplxTrans(layout.dbu / 0.001)
    return [(polygon.bbox().to_dtype(layout.dbu), polygon.transformed(scale)) for polygon in rings.each()]


def inner_point(polygon):
    piece = max(polygon.decompose_trapezoids(), key=lambda part: part.area())
    points = list(piece.each_point())
    return (sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# nets

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net] = self.parent.get(self.parent[net], self.parent[net])
        return net

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a


def is_named(net):
    return not net.startswith("$")


# magic

def run_magic(layout, top, labels, folder):
    """Capacitance-only extraction of the flattened top cell: [(net, net, farads)] and the substrate's name."""
    folder.mkdir(parents=True, exist_ok=True)
    flat = db.Layout()
    flat.dbu = layout.dbu
    cell = flat.create_cell("flat")
    cell.copy_tree(top)
    # Magic takes pin shapes for metal, and would join like-named labels across an open.
    for index in flat.layer_indexes():
        info = flat.get_info(index)
        cell.shapes(index).clear(db.Shapes.STexts)
        if info.datatype in (PIN_DATATYPE, LABEL_DATATYPE) and (info.layer, 0) in METALS:
            cell.shapes(index).clear()
    for (layer, datatype), text, x, y in labels:
        cell.shapes(flat.layer(layer, datatype)).insert(db.Text(text, x, y))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    flat.write(str(folder / "flat.gds"), options)

    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop", "drc off", "gds read flat.gds", "load flat", "select top cell", "expand",
        "extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
        "extract no resistance", "extract do aliases", "extract all", "ext2spice -o flat.spice",
        'puts "EXTRACTION DONE"', "quit -noprompt", ""]))
    for old in ("flat.ext", "flat.spice"):
        (folder / old).unlink(missing_ok=True)
    code, log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name], folder / "magic.log", folder)
    if "EXTRACTION DONE" not in log or not (folder / "flat.spice").exists() or not (folder / "flat.ext").exists():
        fail(f"Magic's extraction failed (exit {code}); see {folder / 'magic.log'}")

    substrate = re.findall(r'^substrate "([^"]+)"', (folder / "flat.ext").read_text(errors="replace"), re.M)
    capacitors = []
    for line in (folder / "flat.spice").read_text(errors="replace").replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and "=" not in words[3]:
            capacitors.append((words[1], words[2], number(words[3])))
    return capacitors, substrate[0] if substrate else "0"


# writing

def format_length(meters):
    return f"{meters * 1e6:.6g}u"


def mos_lines(devices, name):
    groups = defaultdict(list)
    for device in devices:
        drain, gate, source, body = device.nets
        key = (device.model, device.values["l"], gate, body, tuple(sorted((drain, source))), device.values.get("rfmode", "0"))
        groups[key].append(device)
    lines = []
    for (model, length, gate, body, ends, rfmode), fingers in groups.items():
        width = sum(number(finger.values["w"]) for finger in fingers)
        line = (f"{instance(fingers[0])} {name(ends[0])} {name(gate)} {name(ends[1])} {name(body)} {model} "
                f"w={format_length(width)} l={format_length(number(length))} ng={len(fingers)}")
        lines.append(line + " rfmode=1" * (rfmode == "1"))
    return lines


def isolbox_size(device, rings):
    """w (y) and l (x) of the ring over the device's buried layer; the deck's place is the corner of its substrate terminal."""
    found = [box for box, polygon in rings if not (db.Region(polygon) & BURIED[device.name]).is_empty()]
    if len(found) != 1:
        fail(f"the isolbox {device.name} buried layer meets {len(found)} rings, not one")
    return found[0].height(), found[0].width()


BURIED = {}


def rppd_length(length, width, bends, space):
    # The deck measures a bent resistor's first stripe to its outer edge, so it reports more than
    # the PCell's l. This takes the excess off again.
    if not bends:
        return length
    return length - (width + (width + 0.2) * (bends - 1) / (bends + 1) * (space < 0.3999))


def instance(device):
    return "x" + re.sub(r"\W", "", device.name).lower()


def device_line(device, name, rings):
    index = instance(device)[1:]
    nets = " ".join(name(net) for net in device.nets)
    values = device.values
    if device.model == "isolbox":
        width, length = isolbox_size(device, rings)
        return f"x{index} {nets} isolbox w={width:.6g}u l={length:.6g}u"
    if device.model in ("rppd", "rsil", "rhigh"):
        width, length = number(values["w"]) * 1e6, number(values["l"]) * 1e6
        bends, space = round(float(values.get("b", "0"))), number(values.get("ps", "0.18u")) * 1e6
        line = f"x{index} {nets} {device.model} w={width:.6g}u l={rppd_length(length, width, bends, space):.6g}u b={bends}"
        return line + (f" ps={space:.6g}u" if bends else "")
    if device.model.startswith("cap_"):
        return f"x{index} {nets} {device.model} w={values['w']} l={values['l']}"
    if device.model.startswith("npn13"):
        return f"x{index} {nets} {device.model} Nx={round(float(values.get('nx', '1')))}"
    fail(f"no form for the deck's device {device.name} ({device.model})")


def main(argv):
    if len(argv) != 5:
        fail("usage: extract.py CELL GDS SCHEMATIC OUT.spice")
    cell, gds, schematic, out = argv[1], Path(argv[2]), Path(argv[3]), Path(argv[4])
    for path in (gds, schematic):
        if not path.is_file():
            fail(f"{path} does not exist")
    ports = schematic_ports(schematic, cell)
    folder = (out.parent / f"{out.stem}.work").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # devices and nets from the kit's deck, on a flat copy that keeps only the top cell's
    # labels, because a block's own port labels would give its nets two names
    layout, top = flat_layout(gds, cell)
    flat = folder / f"{cell}.flat.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(str(flat), options)
    netlist, database = run_deck(flat, cell, schematic.resolve(), folder / "deck")
    devices = read_deck_netlist(netlist, cell)
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        fail(f"{database} holds no circuit {cell}")
    layers = match_layers(lvs, layout, top, [*METALS, NWELL])
    if not any(pair in layers for pair in METALS):
        fail(f"no metal of {gds} was found among the deck's layers")
    nets = {net.expanded_name(): net for net in circuit.each_net()}
    same = Nets()

    # taps are wires
    kept = []
    for device in devices:
        if device.model in ("ptap1", "ntap1"):
            same.join(*device.nets[:2])
        else:
            kept.append(device)
    devices = kept

    # The deck leaves an isolbox's I terminal on its buried layer alone, which it connects to nothing.
    # It is joined here to the n-well that overlaps that layer.
    if any(device.model == "isolbox" for device in devices) and NWELL not in layers:
        fail("no n-well was found among the deck's layers")
    for device in devices:
        if device.model != "isolbox":
            continue
        buried = db.Region()
        for index in lvs.layer_indexes():
            buried += lvs.shapes_of_net(nets[device.nets[1]], lvs.layer_by_index(index), True)
        BURIED[device.name] = buried
        wells = [name for name, net in nets.items() if name != device.nets[1]
                 and not (lvs.shapes_of_net(net, lvs.layer_by_index(layers[NWELL]), True) & buried).is_empty()]
        if len(wells) != 1:
            fail(f"the isolbox {device.name} buried layer meets {len(wells)} n-wells, not one")
        same.join(wells[0], device.nets[1])

    # names
    groups = defaultdict(set)
    for net in nets:
        groups[same.find(net)].add(net)
    lower = {port.lower(): port for port in ports}
    final = {}
    for members in groups.values():
        named = sorted(member for member in members if is_named(member))
        chosen = [lower[member.lower()] for member in named if member.lower() in lower]
        if len(set(chosen)) > 1:
            fail(f"the ports {' and '.join(sorted(set(chosen)))} are shorted in {gds}")
        label = chosen[0] if chosen else named[0] if named else "n_" + min(members, key=len).lstrip("$")
        for member in members:
            final[member] = label

    # The deck drops a net that reaches no device, so such a port is found by its label alone.
    labels, tokens = [], {}
    drawn = port_labels(layout, top)
    for port in ports:
        if port in final.values():
            continue
        if port.lower() not in drawn:
            fail(f"the port {port} has no label on a metal of {gds}")
        token = f"port{len(tokens)}x"
        labels.append((*drawn[port.lower()][:1], token, *drawn[port.lower()][1:]))
        tokens[token] = port

    def name(net):
        return final[net]

    # one magic label per net, on its highest metal
    for net_name, net in nets.items():
        token = f"net{len(labels)}x"
        for pair in reversed(METALS):
            if pair not in layers:
                continue
            shapes = lvs.shapes_of_net(net, lvs.layer_by_index(layers[pair]), True)
            if shapes.is_empty():
                continue
            x, y = inner_point(next(shapes.each()))
            scale = 0.001 / layout.dbu
            labels.append(((pair[0], LABEL_DATATYPE), token, round(x * scale), round(y * scale)))
            tokens[token.lower()] = final[net_name]
            break

    # wiring capacitance from magic
    capacitors, substrate = run_magic(layout, top, labels, folder / "magic")
    ground = next((port for port in ports if port.lower() in SUBSTRATE_NAMES), None)
    if ground is None:
        fail(f"{cell} has no substrate port ({', '.join(SUBSTRATE_NAMES)})")

    def wire_net(node):
        if node.lower() in tokens:
            return tokens[node.lower()]
        return ground if node.lower() == substrate.lower() or node == "0" else None

    total, grounded, between = 0.0, defaultdict(float), defaultdict(float)
    for a, b, farads in capacitors:
        total += farads * (a != b)
        sides = wire_net(a), wire_net(b)
        known = sorted({net for net in sides if net not in (None, ground)})
        if len(known) == 2:
            between[tuple(known)] += farads
        elif len(known) == 1 and (ground in sides or None in sides):
            grounded[known[0]] += farads

    # netlist
    lines = mos_lines([device for device in devices if device.name.startswith("M")], name)
    lines += [device_line(device, name, isolbox_rings(layout, top)) for device in devices if not device.name.startswith("M")]
    lines += [f"cw{index} {net} {ground} {farads:.4g}" for index, (net, farads) in enumerate(sorted(grounded.items()))]
    lines += [f"cc{index} {a} {b} {farads:.4g}" for index, ((a, b), farads) in enumerate(sorted(between.items()))]
    held = sum(grounded.values()) + sum(between.values())
    head = (f"* {cell}, extracted by layout/extract.py: devices by the kit's KLayout LVS deck, wiring capacitance by Magic "
            f"({held * 1e15:.4g} of its {total * 1e15:.4g} fF); leaves out wire resistance and nets without metal, "
            f"whose coupling is taken to {ground}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([head, f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""]))
    print(f"{out}: {len(devices)} devices, {held * 1e15:.4g} of Magic's {total * 1e15:.4g} fF")


if __name__ == "__main__":
    main(sys.argv)
