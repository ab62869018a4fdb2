import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain_stage  # noqa: E402
import lna  # noqa: E402
import trx_switch  # noqa: E402
from devices import LAYERS, bounds, label, place, rect, write  # noqa: E402
from trx_switch import stack  # noqa: E402

CHANNEL = 20.0            # supply channel between the switch and the amplifiers
CONTROL_DROP = (1.0, 2.0)
STACK_GAP = 23.0          # lna top to gain stage bottom, room for the supply band
PCHG_JOG = 2.3
EDGE_GAP = 0.25           # the gain stage's pchg detour stands out past the blocks by this and one via
GAIN_PCHG_ROW = -10.1     # crossing of the gain stage, in its own x, where its Metal4 is free

# Supplies run as stacked pairs, vss on Metal5 under vdd on TopMetal1. Where a pair takes vdd
# taps, its TopMetal1 is wider than its Metal5 by a landing strip, so that a vdd via stack
# passes the Metal5 level clear of vss.
LANDING = 4.0
STACK_DEPTH = 8.0
SPREAD_GAP = 0.4          # wide runs start clear of a block's own metal near its edge
LANDING_SPACE = 0.6
PAIR = 12.0               # width of the vss Metal5 in a pair
PAD = 6.0                 # TopMetal2 vss pads at the edges, nine TopVia2 cuts
ISLAND_SPACE = 1.7        # TopMetal1 of a vss pad's stack to the vdd TopMetal1
ROW_CLEARANCE = 3.8       # west arms to the switch rows' own Metal5 and TopMetal1
COLUMN_GAP = 2.0          # gain stage to the east column
SWITCH_TIE_REACH = 1.0    # switch vss tie's cuts into the channel, short of the lna's vss stack
SHEET_STRIP = 12.0        # TopMetal2 strips of the gain stage's vss sheet, and the slits between
SLIT = 2.0

class Placed:
    """A block cell placed in the core, with its labels moved into core coordinates."""

    def __init__(self, core, child, x, y, rotation=0, x_reflection=False):
        self.child = child
        self.reference = place(core, child, x, y, rotation, x_reflection)
        self.x, self.y, self.rotation, self.x_reflection = x, y, rotation, x_reflection

    def point(self, x, y):
        if self.x_reflection:
            y = -y
        cos, sin = round(math.cos(self.rotation)), round(math.sin(self.rotation))
        return self.x + cos * x - sin * y, self.y + sin * x + cos * y

    def pin(self, name, layer=None):
        """The first label NAME, or the first on LAYER."""
        found = [text.origin for text in self.child.labels
                 if text.text == name and (layer is None or text.layer == LAYERS[layer][0])]
        return self.point(*found[0])

    def pin_layer(self, name):
        found = [text.layer for text in self.child.labels if text.text == name]
        return next(layer for layer, (number, _) in LAYERS.items() if number == found[0])

    def box(self, layers):
        """Core bounding box of the block's shapes on LAYERS, or None."""
        corners = []
        for layer in layers:
            found = bounds(self.child, layer)
            if found:
                corners += [self.point(x, y) for x in (found[0][0], found[1][0]) for y in (found[0][1], found[1][1])]
        if not corners:
            return None
        return (min(x for x, _ in corners), min(y for _, y in corners),
                max(x for x, _ in corners), max(y for _, y in corners))


class Supplies:
    """The stacked vdd and vss pairs and where a block's supply pins may land on them."""

    def __init__(self, core):
        self.core = core
        self.landings = {"vss": [], "vdd": []}
        self.routes = []

    def vss(self, x0, y0, x1, y1):
        rect(self.core, "Metal5", x0, y0, x1, y1)
        self.landings["vss"].append((x0, y0, x1, y1))

    def vdd(self, x0, y0, x1, y1, landing=False):
        rect(self.core, "TopMetal1", x0, y0, x1, y1)
        if landing:
            self.landings["vdd"].append((x0, y0, x1, y1))

    def join(self, block, name, net, width, span=None, spread=False):
        """Straight run from the pin on its own metal to the nearest landing of NET, and a
        via stack there up to the pair's metal, SPAN (below, above) across the run. With
        SPREAD the run takes the stack's width once it leaves the block."""
        x, y = block.pin(name)
        layer = block.pin_layer(name)
        upper = "Metal5" if net == "vss" else "TopMetal1"
        half = width / 2
        best = None
        for x0, y0, x1, y1 in self.landings[net]:
            for vertical, along, across, low, high, side_low, side_high in ((False, x, y, x0, x1, y0, y1),
                                                                            (True, y, x, y0, y1, x0, x1)):
                below, above = span or (half, half)
                if not side_low <= across - max(below, half) < across + max(above, half) <= side_high:
                    continue
                if along < low:
                    length, reach = low - along, (low, min(high, low + STACK_DEPTH))
                elif along > high:
                    length, reach = along - high, (max(low, high - STACK_DEPTH), high)
                else:
                    length, reach = 0.0, (max(low, along - STACK_DEPTH / 2), min(high, along + STACK_DEPTH / 2))
                run = (min(along, reach[0]), across - half, max(along, reach[1]), across + half)
                landing = (reach[0], across - below, reach[1], across + above)
                if vertical:
                    run = (run[1], run[0], run[3], run[2])
                    landing = (landing[1], landing[0], landing[3], landing[2])
                if best is None or length < best[0]:
                    best = (length, run, landing)
        if best is None:
            sys.exit(f"komet_rx_core.py: no {net} landing lies straight out from {block.child.name}'s {name}")
        length, run, landing = best
        rect(self.core, layer, *run)
        if spread:
            (left, bottom), (right, top) = block.reference.bounding_box()
            left, bottom, right, top = left - SPREAD_GAP, bottom - SPREAD_GAP, right + SPREAD_GAP, top + SPREAD_GAP
            wide = (min(run[0], landing[0]), min(run[1], landing[1]), max(run[2], landing[2]), max(run[3], landing[3]))
            for piece in ((wide[0], wide[1], min(wide[2], left), wide[3]), (max(wide[0], right), wide[1], wide[2], wide[3]),
                          (wide[0], wide[1], wide[2], min(wide[3], bottom)), (wide[0], max(wide[1], top), wide[2], wide[3])):
                if piece[0] < piece[2] and piece[1] < piece[3]:
                    rect(self.core, layer, *piece)
        if layer != upper:
            stack(self.core, layer, upper, *landing)
        self.routes.append((block.child.name, name, net, layer, length, width, run, landing))


def gain_landing(block):
    """Core box of the gain stage's TopMetal2 vss landing, the shape under its label."""
    number, _ = LAYERS["TopMetal2"]
    label_x, label_y = next(text.origin for text in block.child.labels if text.text == "vss" and text.layer == number)
    for polygon in block.child.get_polygons(depth=0, layer=number, datatype=0):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 <= label_x <= x1 and y0 <= label_y <= y1:
            corners = [block.point(x, y) for x in (x0, x1) for y in (y0, y1)]
            return (min(x for x, _ in corners), min(y for _, y in corners),
                    max(x for x, _ in corners), max(y for _, y in corners))
    sys.exit("komet_rx_core.py: the gain stage's vss label lies on no TopMetal2 shape")


def pad_stack(core, x0, y0, x1, y1):
    """TopMetal2 vss pad joined down to the vss Metal5 through a TopMetal1 island."""
    stack(core, "Metal5", "TopMetal2", x0, y0, x1, y1)




def draw():
    core = gdstk.Cell("komet_rx_core")
    switch_cell, lna_cell, gain_cell = trx_switch.draw(), lna.draw(), gain_stage.draw()

    # switch mirrored so that rx faces down, next to the lna's base coil pin
    (switch_left, switch_bottom), (switch_right, switch_top) = switch_cell.bounding_box()
    switch_block = Placed(core, switch_cell, -switch_left, switch_top, x_reflection=True)
    east = switch_right - switch_left
    top = switch_top - switch_bottom

    # lna in the bottom right corner, gain stage above it turned so that i2 faces o1 and d2 and out face east
    (lna_left, lna_bottom), (lna_right, lna_top) = lna_cell.bounding_box()
    lna_block = Placed(core, lna_cell, east + CHANNEL - lna_left, -lna_bottom)
    right = lna_block.x + lna_right
    detour = right + EDGE_GAP + 0.4
    (gain_left, _), (_, gain_top) = gain_cell.bounding_box()
    gain_block = Placed(core, gain_cell, right - gain_top, lna_block.y + lna_top + STACK_GAP - gain_left,
                        rotation=math.pi / 2, x_reflection=True)
    above = lna_block.y + lna_top
    gain_box = gain_block.box(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"])
    supplies = Supplies(core)

    # channel pair between the switch and the amplifiers, full height, vdd landing on its west side
    landing = east + CONTROL_DROP[1] + LANDING_SPACE
    channel = (landing + LANDING + LANDING_SPACE, landing + LANDING + LANDING_SPACE + PAIR)
    supplies.vss(channel[0], 0, channel[1], top)
    supplies.vdd(landing, 0, channel[1], top)
    supplies.vdd(landing, 0, landing + LANDING, top, landing=True)

    # east column beside the gain stage, vdd landing on its west side, vss pads at the edge
    column = right + COLUMN_GAP
    edge = column + LANDING + LANDING_SPACE + PAIR + PAD
    column_top = gain_box[3] + 1.0

    # band between the lna and the gain stage, vdd landing on both sides
    band = (above + 1.0, above + 1.0 + 2 * (LANDING + LANDING_SPACE) + PAIR)
    supplies.vss(channel[0], band[0] + LANDING + LANDING_SPACE, edge, band[1] - LANDING - LANDING_SPACE)
    supplies.vdd(landing, band[0], edge, band[1])
    supplies.vdd(channel[1], band[0], column, band[0] + LANDING, landing=True)
    supplies.vdd(channel[1], band[1] - LANDING, column, band[1], landing=True)

    # vss pads on TopMetal2 beside out and d2, and one as long as the gain stage's vss landing,
    # which TopMetal2 carries out to the edge over its whole length
    _, out_y = gain_block.pin("out")
    _, d2_y = gain_block.pin("d2")
    pads = [(y - PAD / 2, y + PAD / 2) for y in (max(out_y, d2_y) + abs(out_y - d2_y), min(out_y, d2_y) - abs(out_y - d2_y))]
    # The sheet is cut into strips along the current, because TopMetal2 wider than 30 um needs slits.
    sheet = gain_landing(gain_block)
    strips = math.ceil((sheet[3] - sheet[1] + SLIT) / (SHEET_STRIP + SLIT))
    strip = (sheet[3] - sheet[1] + SLIT) / strips - SLIT
    for number in range(strips):
        low = sheet[1] + number * (strip + SLIT)
        rect(core, "TopMetal2", sheet[0], low, edge, low + strip)
    pads = [pad for pad in pads if pad[1] < sheet[1] or pad[0] > sheet[3]] + [sheet[1::2]]
    supplies.vss(column + LANDING + LANDING_SPACE, band[0] + LANDING + LANDING_SPACE, edge, column_top)
    supplies.vdd(column, band[1], column + LANDING, column_top, landing=True)
    supplies.vdd(column, band[1], edge - PAD - ISLAND_SPACE, column_top)
    notches = sorted((low - ISLAND_SPACE, high + ISLAND_SPACE) for low, high in pads)
    start = band[1]
    for low, high in notches + [(column_top, column_top)]:
        if low - start >= 2.0:
            rect(core, "TopMetal1", edge - PAD - ISLAND_SPACE, start, edge, low)
        start = high
    for low, high in pads:
        rect(core, "TopMetal2", edge - PAD, low, edge, high)
        pad_stack(core, edge - PAD, low, edge, high)
        label(core, "TopMetal2", "vss", edge - PAD / 2, (low + high) / 2)

    # west arms over the switch, clear of its rows, with vss pads beside ant
    rows = switch_block.box(["Metal5", "TopMetal1"])
    arm = PAIR + 4.0
    for low in (rows[1] - ROW_CLEARANCE - arm, rows[3] + ROW_CLEARANCE):
        middle = low + arm / 2
        supplies.vss(0.0, low, channel[1], low + arm)
        supplies.vdd(PAD + ISLAND_SPACE, low, landing, low + arm)
        rect(core, "TopMetal2", 0.0, middle - PAD / 2, PAD, middle + PAD / 2)
        pad_stack(core, 0.0, middle - PAD / 2, PAD, middle + PAD / 2)
        label(core, "TopMetal2", "vss", PAD / 2, middle)

    label(core, "Metal5", "vss", sum(channel) / 2, top - 0.5)
    label(core, "TopMetal1", "vdd", landing + LANDING / 2, top - 0.5)

    # block supplies onto the pairs
    half = trx_switch.BUS_WIDTH / 2
    # The kit's via cuts are 9 ohm each below TopVia1, so every landing is made as large as
    # its neighbours allow: the switch's vdd stack reaches down to the core's edge.
    _, vdd_y = switch_block.pin("vdd")
    _, vss_y = switch_block.pin("vss")
    _, lna_vss_y = lna_block.pin("vss")
    # the switch's vss tie spans its return plate's height, slit and both strips, on Metal3 to
    # Metal5 into the channel
    _, plate_low = switch_block.point(0, trx_switch.RETURN_HIGH)
    _, plate_high = switch_block.point(0, trx_switch.RETURN_BOTTOM)
    rect(core, "Metal5", east, plate_low, channel[0] + 1.0, plate_high)
    rect(core, "Metal3", east, plate_low, channel[0] + SWITCH_TIE_REACH, plate_high)
    stack(core, "Metal3", "Metal5", east + 0.2, plate_low, channel[0] + SWITCH_TIE_REACH, plate_high)
    # the vdd stack stops short of the lower west arm, whose vss Metal5 crosses its column
    arm_low = rows[1] - ROW_CLEARANCE - arm
    supplies.join(switch_block, "vdd", "vdd", 2.0, span=(vdd_y, arm_low - vdd_y - LANDING_SPACE))
    supplies.join(lna_block, "vss", "vss", 0.84, span=(0.42, vss_y - half - LANDING_SPACE - lna_vss_y), spread=True)
    supplies.join(lna_block, "vdd", "vdd", 0.84, span=(6.0, 6.0), spread=True)
    # the gain stage's vdd pin is its TopMetal1 plate's west end, joined across its whole width
    supplies.join(gain_block, "vdd", "vdd", gain_stage.VDD_PLATE, spread=True)
    supplies.join(gain_block, "vss", "vss", 1.0, span=(1.5, 1.5), spread=True)

    # switch controls drop to the bottom and top edges on Metal4
    for name, end in (("rx_on", 0.0), ("tx_on", top)):
        _, y = switch_block.pin(name)
        drop = (east + CONTROL_DROP[0], east + CONTROL_DROP[1])
        rect(core, "Metal3", east - 0.5, y - half, drop[1], y + half)
        stack(core, "Metal3", "Metal4", drop[0], y - half, drop[1], y + half)
        rect(core, "Metal4", drop[0], min(y - half, end), drop[1], max(y + half, end))
        label(core, "Metal4", name, sum(drop) / 2, end + (0.3 if end == 0 else -0.3))

    # pchg: the lna's line jogs west clear of pc1 and runs up on Metal3. The gain stage's
    # line runs beside pc2 up to its east edge, so it is taken down past that edge and
    # crosses the block on Metal4.
    x, y = lna_block.pin("pchg")
    jog = x - PCHG_JOG
    rect(core, "Metal1", x - 0.15, y, x + 0.15, above + 0.6)
    rect(core, "Metal1", jog - 0.2, above + 0.2, x + 0.15, above + 0.6)
    stack(core, "Metal1", "Metal3", jog - 0.2, above + 0.2, jog + 0.2, above + 0.6)
    rect(core, "Metal3", jog - 0.2, above + 0.2, jog + 0.2, top)
    label(core, "Metal3", "pchg", jog, top - 0.3)
    x, y = gain_block.pin("pchg")
    _, row = gain_block.point(GAIN_PCHG_ROW, 0)
    rect(core, "Metal1", x - 0.5, y - 0.15, detour, y + 0.15)
    rect(core, "Metal1", detour - 0.4, row - 0.2, detour, y + 0.15)
    stack(core, "Metal1", "Metal4", detour - 0.4, row - 0.2, detour, row + 0.2)
    rect(core, "Metal4", jog - 0.2, row - 0.2, detour, row + 0.2)
    stack(core, "Metal3", "Metal4", jog - 0.2, row - 0.2, jog + 0.2, row + 0.2)

    # o1: lna output pad to the gain stage input pad
    x, y = gain_block.pin("i2")
    o1_x, o1_y = lna_block.pin("o1")
    rect(core, "TopMetal2", x - 3.0, o1_y - 2.0, o1_x, o1_y + 1.5)
    rect(core, "TopMetal2", x - 3.0, o1_y - 2.0, x + 3.0, y)
    label(core, "TopMetal2", "o1", x, o1_y + 3.0)

    # bias and precharge pins up to the top edge
    for block, name, port, layer, width in ((lna_block, "pc1", "pc1", "Metal2", 0.4),
                                            (lna_block, "ibias", "ib_lna", "Metal3", 1.0),
                                            (gain_block, "b2", "gain_base", "Metal2", 1.0)):
        x, y = block.pin(name)
        rect(core, layer, x - width / 2, y, x + width / 2, top)
        label(core, layer, port, x, top - 0.3)
    x, y = gain_block.pin("ibias")
    rect(core, "Metal4", x - 2.5, y - 0.5, x + 0.3, y + 0.5)
    rect(core, "Metal4", x - 2.5, y - 0.5, x - 1.5, top)
    label(core, "Metal4", "ib_gain", x - 2.0, top - 0.3)

    # rf and coil pins at the edges
    for block, name, port, side in ((switch_block, "ant", "ant", "west"), (switch_block, "rx", "rx", "south"),
                                    (switch_block, "tx", "tx", "north"), (lna_block, "b1", "b1", "south"),
                                    (lna_block, "e1", "e1", "south"), (gain_block, "d2", "d2", "east"),
                                    (gain_block, "out", "out", "east")):
        x, y = block.pin(name)
        box = {"west": (0.0, y - 1.0, 2.0, y + 1.0), "south": (x - 1.0, 0.0, x + 1.0, 2.0),
               "north": (x - 1.0, top - 2.0, x + 1.0, top), "east": (x - 1.0, y - 1.0, edge, y + 1.0)}[side]
        rect(core, "TopMetal2", *box)
        label(core, "TopMetal2", port, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    x, y = lna_block.pin("b1")
    rect(core, "TopMetal2", x - 0.5, 0.0, x + 4.0, y)

    # base and precharge ports out to the east edge
    for block, name, port, width in ((lna_block, "base", "lna_base", 1.0), (gain_block, "pc2", "pc2", 0.4)):
        x, y = block.pin(name)
        rect(core, "Metal2", x - 0.5, y - width / 2, edge, y + width / 2)
        label(core, "Metal2", port, x, y)
    return core


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    core = draw()
    for block in core.dependencies(False):
        write(block, folder / f"{block.name}.gds")
    write(core, folder / "komet_rx_core.gds")
    (left, bottom), (right, top) = core.bounding_box()
    print(f"komet_rx_core: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")
