"""Resistance and inductance of the drawn RF current paths, estimated from their geometry."""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna import EMITTER_EDGE, EMITTER_FILL, EMITTER_REACH, VIA4_REACH  # noqa: E402
from trx_switch import ANT_OVERHANG, RETURN_BOTTOM, RETURN_HIGH, RETURN_TOP, SPINE, TRUNK, TRUNK_FEED, VIAS  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
TECH = KIT / "magic" / "ihp-sg13g2-extract.tech"
STACK = KIT / "parasitics" / "itf" / "sg13g2_typ.itf"
FREQUENCY = 10e9
MU0_NH_PER_UM = 4e-7 * math.pi * 1e3

# drawn layer names against the Magic names in the extraction rules
MAGIC_METALS = {"Metal1": "metal1", "Metal2": "metal2", "Metal3": "metal3", "Metal4": "metal4",
                "Metal5": "metal5", "TopMetal1": "metal6", "TopMetal2": "metal7"}
MAGIC_CUTS = {"Cont": "alldiffcont", "Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4",
              "TopVia1": "via5", "TopVia2": "via6"}


class Kit:
    """Sheet resistance (ohm a square), cut resistance (ohm) and conductor heights (um)."""

    def __init__(self, tech=TECH, stack=STACK):
        self.sheet, self.cut = read_resistances(Path(tech))
        self.bottom, self.thickness = read_stack(Path(stack))
        for layer in MAGIC_METALS:
            if layer not in self.sheet or layer not in self.bottom:
                raise ValueError(f"{layer} has no sheet resistance or height in the kit's files")

    def span(self, layers):
        """Lowest bottom and highest top of LAYERS stacked in parallel."""
        for layer in layers:
            if layer not in self.sheet:
                raise ValueError(f"unknown metal layer {layer!r}")
        low = min(self.bottom[layer] for layer in layers)
        high = max(self.bottom[layer] + self.thickness[layer] for layer in layers)
        return low, high


def read_resistances(path):
    """The default variant's 'resist' (milliohm a square) and 'contact' (milliohm a cut) lines."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    sheet, cut = {}, {}
    metals = {magic: layer for layer, magic in MAGIC_METALS.items()}
    cuts = {magic: layer for layer, magic in MAGIC_CUTS.items()}
    in_extract, default = False, False
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "extract" and len(words) == 1:
            in_extract = True
        elif words[0] == "end":
            in_extract = False
        elif in_extract and words[0] == "variants":
            spec = "".join(words[1:])
            default = spec == "*" or "()" in spec.split(",")
        elif in_extract and default and words[0] == "resist" and len(words) >= 3:
            magic = words[1].split("/")[-1]
            if magic in metals:
                sheet[metals[magic]] = float(words[2]) / 1e3
        elif in_extract and default and words[0] == "contact" and len(words) >= 3:
            if words[1] in cuts:
                cut[cuts[words[1]]] = float(words[2]) / 1e3
    if not sheet or not cut:
        raise ValueError(f"{path} holds no resist or contact lines")
    return sheet, cut


def read_stack(path):
    """Bottom height and thickness of each conductor, from an ITF listed top down."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    entries = []
    for line in path.read_text().splitlines():
        words = line.replace("{", " ").replace("}", " ").split()
        if len(words) < 3 or words[0] not in ("DIELECTRIC", "CONDUCTOR"):
            continue
        fields = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        entries.append((words[0], words[1], float(fields["THICKNESS"])))

    # each conductor sits at the bottom of the dielectric listed just above it
    bottom, thickness, height = {}, {}, 0.0
    for kind, name, size in reversed(entries):
        if kind == "DIELECTRIC":
            height += size
        else:
            bottom[name], thickness[name] = height, size
    return bottom, thickness


def bar_inductance(length, width, thickness):
    """Partial self-inductance in nH of a straight bar, sizes in um."""
    if min(length, width, thickness) <= 0:
        raise ValueError("a bar needs a positive length, width and thickness")
    side = width + thickness
    return 0.2e-3 * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def filament_mutual(length, distance):
    """Mutual inductance in nH of two parallel filaments of equal length, side by side."""
    if length <= 0 or distance <= 0:
        raise ValueError("filaments need a positive length and distance")
    ratio = length / distance
    return 0.2e-3 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def _log_moment(x, y):
    # fourth antiderivative of ln(r), twice in x and twice in y
    x, y = abs(x), abs(y)
    square = x * x + y * y
    if square == 0:
        return 0.0
    return ((6 * x * x * y * y - x ** 4 - y ** 4) * math.log(square) / 48 - 25 * x * x * y * y / 48
            + (x ** 3 * y * math.atan2(y, x) + x * y ** 3 * math.atan2(x, y)) / 6)


def mean_distance(first, second):
    """Geometric mean distance (um) between two rectangular cross-sections (x0, x1, z0, z1)."""
    ax0, ax1, az0, az1 = first
    bx0, bx1, bz0, bz1 = second
    total = 0.0
    for a, b, sign_x in ((ax1, bx1, -1), (ax0, bx1, 1), (ax1, bx0, 1), (ax0, bx0, -1)):
        for c, d, sign_z in ((az1, bz1, -1), (az0, bz1, 1), (az1, bz0, 1), (az0, bz0, -1)):
            total += sign_x * sign_z * _log_moment(a - b, c - d)
    area = (ax1 - ax0) * (az1 - az0) * (bx1 - bx0) * (bz1 - bz0)
    return math.exp(total / area)


def bar_mutual(length, first, second):
    """Mutual inductance in nH of two parallel bars of equal length with these cross-sections."""
    return filament_mutual(length, mean_distance(first, second))


def pair_inductance(length, first, second):
    """Loop inductance in nH of a bar and its return beside or over it, both LENGTH long."""
    return (bar_mutual(length, first, first) + bar_mutual(length, second, second)
            - 2 * bar_mutual(length, first, second))


def segment_resistance(kit, segment):
    layers = segment["layers"]
    length, width = segment["length"], segment["width"]
    if length < 0 or width <= 0:
        raise ValueError(f"segment on {layers} has a length of {length} and a width of {width}")
    conductance = 0.0
    for layer in layers:
        if layer not in kit.sheet:
            raise ValueError(f"unknown metal layer {layer!r}")
        conductance += width / (kit.sheet[layer] * length) if length > 0 else math.inf
    resistance = 0.0 if conductance == math.inf else 1 / conductance
    for cut, count in segment.get("cuts", {}).items():
        if cut not in kit.cut:
            raise ValueError(f"unknown via layer {cut!r}")
        if count < 1:
            raise ValueError(f"{cut} needs at least one cut, not {count}")
        resistance += kit.cut[cut] / count
    return resistance


def segment_inductance(kit, segment):
    length, width = segment["length"], segment["width"]
    if length == 0:
        return 0.0
    low, high = kit.span(segment["layers"])
    beside = segment.get("beside")
    if beside is None:
        return bar_inductance(length, width, high - low)
    return_low, return_high = kit.span(beside["layers"])
    offset = beside.get("offset", 0.0)
    signal = (-width / 2, width / 2, low, high)
    ground = (offset - beside["width"] / 2, offset + beside["width"] / 2, return_low, return_high)
    if signal[1] > ground[0] and ground[1] > signal[0] and high > return_low and return_high > low:
        raise ValueError("a path and its return overlap")
    return pair_inductance(length, signal, ground)


def straight_runs(segments):
    """Group segments that continue the one before in a straight line ("joins")."""
    runs = []
    for segment in segments:
        if segment.get("joins") and runs:
            runs[-1].append(segment)
        else:
            runs.append([segment])
    return runs


def run_inductance(kit, run):
    # A straight run is one bar with the length-weighted mean cross-section, since the
    # parts' own partial inductances would leave out their mutual terms.
    if len(run) == 1:
        return segment_inductance(kit, run[0])
    length = sum(segment["length"] for segment in run)
    if length <= 0:
        return 0.0
    side = sum(segment["length"] * (segment["width"] + _thickness(kit, segment)) for segment in run) / length
    thickness = min(_thickness(kit, segment) for segment in run)
    return bar_inductance(length, side - thickness, thickness)


def _thickness(kit, segment):
    low, high = kit.span(segment["layers"])
    return high - low


def estimate(kit, path):
    """Resistance (ohm) and inductance (nH) of a path of segments in series."""
    if not path["segments"]:
        raise ValueError(f"{path['name']} has no segments")
    resistance = inductance = 0.0
    for run in straight_runs(path["segments"]):
        for segment in run:
            if segment.get("beside") and len(run) > 1:
                raise ValueError("a segment with its return beside it can't join a straight run")
        parallel = run[0].get("parallel", 1)
        if parallel < 1 or any(segment.get("parallel", 1) != parallel for segment in run):
            raise ValueError(f"{path['name']}: a straight run needs one count of parallel copies")
        resistance += sum(segment_resistance(kit, segment) for segment in run) / parallel
        inductance += run_inductance(kit, run) / parallel
    return resistance, inductance


def impedance(resistance, inductance):
    return abs(complex(resistance, 2 * math.pi * FREQUENCY * inductance * 1e-9))


def fill(cut, width, length):
    """Cuts that the switch drawing's fill puts in a WIDTH by LENGTH rectangle."""
    _, _, size, space, margin = VIAS[cut]
    pitch = size + space
    columns = max(1, int((width - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((length - 2 * margin - size) / pitch + 1e-6) + 1)
    return columns * rows


# ant's stacked pad: one um west of the spine to its overhang east of it
ANT_PAD = 1.0 + SPINE + ANT_OVERHANG


def cuts(levels, count):
    return {cut: count for cut in levels}


LOWER = ["Via2", "Via3", "Via4"]
STRIP = RETURN_TOP - RETURN_BOTTOM
EMITTER = 8.95            # a main lna device's emitter landing, across its five emitters
SPINE_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
PLATE_METALS = SPINE_METALS + ["TopMetal1"]
TRUNK_METALS = ["TopMetal1", "TopMetal2"]
STACK_METALS = ["Metal5"] + TRUNK_METALS


def combs(count):
    """A device's source or drain stripes, combed out to a spine on Metal2."""
    return {"layers": ["Metal2"], "length": 3.45, "width": 0.7 * count}


def spine_cuts(*lengths):
    return cuts(LOWER, sum(fill("Via2", SPINE, length) for length in lengths))


# Paths as drawn, one list of segments in series each, sizes in um. A segment's layers
# are strapped in parallel over its whole length, and its cuts are per via level, in
# series. Where an inductance is counted in an outside coil, only the resistance is held
# to the limit. Other cells' paths can be added to this list.
PATHS = [
    {"name": "switch, receive shunt to vss",
     "against": "shunt on resistance, 2 x 9 ohm", "limit": 1.8,
     "segments": [
         combs(8), combs(7),
         {"layers": SPINE_METALS, "length": SPINE, "width": 8.08},
         combs(8), combs(7),
         # vss spine, then the plate's two strips east to the vss pin. The bar is taken as
         # wide as both strips, though the current enters the lower one from the spine over
         # only 8 um of its height, so this inductance is on the low side.
         {"layers": ["Metal2"], "length": 9.0, "width": 8.08},
         {"layers": PLATE_METALS, "length": 42.8, "width": 2 * STRIP, "joins": True,
          "cuts": {**cuts(LOWER, fill("Via2", 46.9, STRIP) + fill("Via2", 49.5, STRIP)),
                   "TopVia1": 2 * fill("TopVia1", 53.1, STRIP)}},
     ]},
    {"name": "core, switch vss pin to strap",
     "against": "shunt on resistance, 2 x 9 ohm (drawn by the core)", "limit": 1.8,
     "segments": [
         # Metal3 and Metal5 across the plate's whole height to the channel's vss, both
         # joined to the plate's own cut fill on one side and to the tie's fill on the other
         {"layers": ["Metal3", "Metal5"], "length": 7.2, "width": RETURN_HIGH - RETURN_BOTTOM},
     ]},
    {"name": "switch, ant to rx",
     "against": "receive arm on resistance, 2 x 3.1 ohm", "limit": 0.62, "counted_in": "l_base",
     "segments": [
         {"layers": ["Metal5", "TopMetal1", "TopMetal2"], "length": 3.0, "width": 17.5,
          "cuts": {"TopVia1": fill("TopVia1", ANT_PAD, 31.46), "TopVia2": fill("TopVia2", ANT_PAD, 31.46)}},
         {"layers": SPINE_METALS, "length": 0.0, "width": SPINE, "cuts": spine_cuts(13.8, 3.5, 8.6)},
         combs(13), combs(13),
         {"layers": SPINE_METALS, "length": SPINE, "width": 13.8},
         combs(13), combs(13),
         {"layers": SPINE_METALS, "length": 0.0, "width": SPINE, "cuts": spine_cuts(13.8, 3.5, 7.3)},
         # up the spine's stack along the row, then the trunk to the rx pin
         {"layers": STACK_METALS, "length": 7.9, "width": SPINE,
          "cuts": {"TopVia1": fill("TopVia1", SPINE, 25.0), "TopVia2": fill("TopVia2", SPINE, 25.0) + fill("TopVia2", TRUNK, 7.8)}},
         {"layers": TRUNK_METALS, "length": 2.7 + TRUNK_FEED, "width": TRUNK, "joins": True},
         {"layers": ["TopMetal2"], "length": 63.65, "width": TRUNK, "joins": True},
     ]},
    {"name": "switch, ant to tx",
     "against": "transmit arm on resistance, 3 x 9.7 ohm", "limit": 2.9, "counted_in": "the transmit port's match",
     "segments": [
         {"layers": ["Metal5", "TopMetal1", "TopMetal2"], "length": 3.0, "width": 5.0,
          "cuts": {"TopVia1": fill("TopVia1", ANT_PAD, 31.46), "TopVia2": fill("TopVia2", ANT_PAD, 31.46)}},
         {"layers": SPINE_METALS, "length": 0.0, "width": SPINE, "cuts": spine_cuts(4.96, 8.6)},
         combs(5), combs(4),
         {"layers": SPINE_METALS, "length": SPINE, "width": 4.96},
         combs(5), combs(4),
         {"layers": SPINE_METALS, "length": SPINE, "width": 4.96},
         combs(5), combs(4),
         {"layers": SPINE_METALS, "length": 0.0, "width": SPINE, "cuts": spine_cuts(4.96, 3.5, 7.1)},
         {"layers": STACK_METALS, "length": 3.5, "width": SPINE,
          "cuts": {"TopVia1": fill("TopVia1", SPINE, 16.16), "TopVia2": fill("TopVia2", SPINE, 16.16) + fill("TopVia2", TRUNK, 7.8)}},
         {"layers": TRUNK_METALS, "length": 2.7 + TRUNK_FEED, "width": TRUNK, "joins": True},
         {"layers": ["TopMetal2"], "length": 63.65, "width": TRUNK, "joins": True},
     ]},
    {"name": "lna, emitters to e1",
     "against": "1/gm of 6.5 ohm and the 80 pH coil", "limit": 0.65, "counted_in": "l_emitter",
     "segments": [
         # each main device's emitter Metal2 filled with cuts, Metal3 and Metal4 spread past it,
         # Via4 over the part under Metal5, then its own stack to TopMetal2 (the fills taken
         # whole, though the current enters them from the emitter's edge)
         {"layers": ["TopMetal2"], "length": 0.0, "width": 6.44, "parallel": 8,
          "cuts": {"Via2": fill("Via2", EMITTER, sum(EMITTER_FILL)),
                   "Via3": fill("Via3", EMITTER, EMITTER_EDGE + EMITTER_REACH),
                   "Via4": fill("Via4", EMITTER, EMITTER_EDGE + VIA4_REACH), "TopVia1": 14, "TopVia2": 4}},
         # mean way along the rows to the middle, then down the plate to the pin
         {"layers": ["TopMetal2"], "length": 20.8, "width": 8.76},
         {"layers": ["TopMetal2"], "length": 18.5, "width": 20.0},
     ]},
    {"name": "lna, load vdd to decap",
     "against": "68 ohm load", "limit": 0.5,
     "segments": [
         {"layers": ["Metal1"], "length": 1.0, "width": 4.0},
         {"layers": ["Metal1"], "length": 0.0, "width": 3.8,
          "cuts": {**cuts(["Via1"] + LOWER, fill("Via1", 3.8, 10.1)), "TopVia1": fill("TopVia1", 3.8, 10.1)}},
         {"layers": ["TopMetal1"], "length": 3.0, "width": 10.1},
     ]},
    {"name": "lna, decap vss to ties",
     "against": "68 ohm load", "limit": 0.5,
     "segments": [
         {"layers": ["Metal5"], "length": 8.0, "width": 7.6},
         {"layers": ["Metal1"], "length": 0.0, "width": 5.6, "cuts": cuts(["Via1"] + LOWER, fill("Via1", 5.6, 8.3))},
     ]},
]


# Gain stage and core joins. The cut fills follow the drawing: a head's fill is the head's
# box, and a stack's fill is its whole box, though current enters it from one side.
GAIN_HEAD = 4.0 - 0.36 - 0.06
GAIN_WEST_STACK = (8.3, 8.15)
PATHS += [
    {"name": "gain stage, emitters to vss pin",
     "against": "1/gm of 6.5 ohm and the 5 ohm degeneration; 1.15 ohm with the core's part", "limit": 0.8,
     "segments": [
         # each main device's emitter filled up to the Metal4 plate
         {"layers": ["Metal4"], "length": 0.0, "width": 9.25, "parallel": 4,
          "cuts": cuts(["Via2", "Via3"], fill("Via2", 9.25, 1.555))},
         # plate from the row to the degeneration heads
         {"layers": ["Metal4"], "length": 18.1, "width": 65.65},
         # emitter heads onto the plate, vss heads onto the Metal5 plate
         {"layers": ["Metal1"], "length": 0.0, "width": GAIN_HEAD, "parallel": 10,
          "cuts": cuts(["Via1", "Via2", "Via3"], fill("Via1", GAIN_HEAD, 1.77))},
         {"layers": ["Metal1"], "length": 0.0, "width": GAIN_HEAD, "parallel": 10,
          "cuts": cuts(["Via1", "Via2", "Via3", "Via4"], fill("Via1", GAIN_HEAD, 3.77))},
         # Metal5 up through the vss plate to the TopMetal2 landing
         {"layers": ["Metal5", "TopMetal1", "TopMetal2"], "length": 3.0, "width": 53.6,
          "cuts": {"TopVia1": fill("TopVia1", 53.62, 7.74), "TopVia2": fill("TopVia2", 53.36, 6.6)}},
     ]},
    {"name": "core, gain stage vss to east pin",
     "against": "1/gm of 6.5 ohm and the 5 ohm degeneration; 1.15 ohm with the cell's part", "limit": 0.35,
     "segments": [
         # four 11.84 um strips of TopMetal2 with 2 um slits, taken as one bar, from the
         # landing's middle to the pad's
         {"layers": ["TopMetal2"], "length": 25.3, "width": 47.4},
     ]},
    {"name": "gain stage, load vdd to decap",
     "against": "170 ohm load and the 0.7 nH choke", "limit": 0.5,
     "segments": [
         {"layers": ["Metal1"], "length": 0.0, "width": 3.55,
          "cuts": {**cuts(["Via1"] + LOWER, fill("Via1", 3.55, 9.87)), "TopVia1": fill("TopVia1", 3.55, 9.87)}},
         {"layers": ["TopMetal1"], "length": 8.4, "width": 11.96},
     ]},
    {"name": "gain stage, cascode gate to decap",
     "against": "cascode gate, about 0.4 pF", "limit": 0.5,
     "segments": [
         # one row of Via1 cuts along the gate bar, eight gap lines up to the bus
         {"layers": ["Metal1"], "length": 0.0, "width": 50.54, "cuts": {"Via1": fill("Via1", 50.54, 0.5)}},
         # Metal3 doubles each line over its cut fill, so both metals are taken along it
         {"layers": ["Metal2", "Metal3"], "length": 9.8, "width": 1.0, "parallel": 8},
         # half the lines to each end of the bus, a mean 17 um along it, then the stacks
         # there (the smaller west stack taken for both)
         {"layers": ["Metal2", "Metal3", "Metal4"], "length": 17.0, "width": 2.1, "parallel": 2},
         {"layers": ["TopMetal1"], "length": 5.4, "width": 8.3, "parallel": 2,
          "cuts": {**cuts(LOWER, fill("Via2", *GAIN_WEST_STACK)), "TopVia1": fill("TopVia1", *GAIN_WEST_STACK)}},
     ]},
    {"name": "gain stage, vdd pin to decap",
     "against": "170 ohm load and the 0.7 nH choke", "limit": 0.5,
     "segments": [
         # the pin is on the TopMetal1 that widens the decap's plate at its west end
         {"layers": ["TopMetal1"], "length": 9.0, "width": 8.3},
     ]},
    {"name": "core, gain stage vdd join",
     "against": "170 ohm load and the 0.7 nH choke", "limit": 0.5,
     "segments": [
         {"layers": ["TopMetal1"], "length": 2.5, "width": 8.3},
     ]},
    {"name": "core, lna vss join",
     "against": "68 ohm load", "limit": 0.5,
     "segments": [
         # only the stack's first 8 um beside the pin is taken to carry the current
         {"layers": ["Metal1"], "length": 1.83, "width": 0.84},
         {"layers": ["Metal5"], "length": 4.0, "width": 8.0, "cuts": cuts(["Via1"] + LOWER, fill("Via1", 8.0, 8.0))},
     ]},
    {"name": "core, lna vdd join",
     "against": "68 ohm load", "limit": 0.5,
     "segments": [
         {"layers": ["Metal1"], "length": 1.3, "width": 0.84},
         {"layers": ["TopMetal1"], "length": 2.0, "width": 12.0,
          "cuts": {**cuts(["Via1"] + LOWER, fill("Via1", 12.0, 4.0)), "TopVia1": fill("TopVia1", 12.0, 4.0)}},
     ]},
]



# The antenna port's ground: from the switch's tie in the channel down to the lower west
# arm and along it to its vss pad beside ant, vss on Metal5 under vdd on TopMetal1. The
# upper arm's route, 19 um longer in the channel, is in parallel and left out.
PATHS += [
    {"name": "core, switch vss to the west vss pad",
     "against": "the 50 ohm antenna port, a tenth of it", "limit": 5.0,
     "segments": [
         {"layers": ["Metal5"], "length": 31.2, "width": 12.0,
          "beside": {"layers": ["TopMetal1"], "width": 16.6, "offset": -2.3}},
         {"layers": ["Metal5"], "length": 143.4, "width": 16.0,
          "beside": {"layers": ["TopMetal1"], "width": 16.0, "offset": 0.0}},
         {"layers": ["Metal5", "TopMetal1", "TopMetal2"], "length": 0.0, "width": 6.0,
          "cuts": {"TopVia1": fill("TopVia1", 6.0, 6.0), "TopVia2": fill("TopVia2", 6.0, 6.0)}},
     ]},
]

def report(kit, rows, out=sys.stdout):
    print("RF current paths at 10 GHz (estimates from the drawn geometry)", file=out)
    header = f"{'path':<36} {'R ohm':>7} {'L pH':>7} {'|Z| ohm':>8} {'limit':>7}  {'held':<8} against"
    print(header, file=out)
    failures = 0
    for path in rows:
        resistance, inductance = estimate(kit, path)
        counted = path.get("counted_in")
        held = resistance if counted else impedance(resistance, inductance)
        status = "R" if counted else "|Z|"
        if held > path["limit"]:
            failures += 1
            status += " over"
        against = path["against"] + (f"; L counted in {counted}" if counted else "")
        print(f"{path['name']:<36} {resistance:7.3f} {inductance * 1e3:7.1f} {impedance(resistance, inductance):8.2f} "
              f"{path['limit']:7.2f}  {status:<8} {against}", file=out)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true", help="exit 1 if a path is over its limit")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
    except (OSError, ValueError) as error:
        sys.exit(f"returns.py: {error}")
    failures = report(kit, PATHS)
    if args.check and failures:
        sys.exit(f"returns.py: {failures} path(s) over their limit")


if __name__ == "__main__":
    main()
