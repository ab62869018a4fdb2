import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain_stage  # noqa: E402
import lna  # noqa: E402
import trx_switch  # noqa: E402
from devices import label, place, rect, write  # noqa: E402
from trx_switch import stack  # noqa: E402

CHANNEL = 11.0            # supply channel between the switch and the amplifiers
VSS_STRAP = (3.0, 6.0)    # Metal5 straps, from the switch's east edge
VDD_STRAP = (7.0, 10.0)
CONTROL_DROP = (1.0, 2.0)
STACK_GAP = 2.0           # lna top to gain stage bottom
PCHG_JOG = 2.3
STRAP_WIDTH = 2.0
EDGE_GAP = 0.25           # east pins stand out past the blocks by this and one via
GAIN_VDD_ROW = -1.5       # crossings of the gain stage, in its own x, where its Metal4 is free
GAIN_VSS_ROW = 20.0
GAIN_PCHG_ROW = -10.1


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

    def pin(self, name):
        found = [text.origin for text in self.child.labels if text.text == name]
        return self.point(*found[0])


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
    edge = right + EDGE_GAP + 0.4
    (gain_left, _), (_, gain_top) = gain_cell.bounding_box()
    gain_block = Placed(core, gain_cell, right - gain_top, lna_block.y + lna_top + STACK_GAP - gain_left,
                        rotation=math.pi / 2, x_reflection=True)

    # supply straps
    vss_x = (east + VSS_STRAP[0], east + VSS_STRAP[1])
    vdd_x = (east + VDD_STRAP[0], east + VDD_STRAP[1])
    rect(core, "Metal5", vss_x[0], 0, vss_x[1], top)
    rect(core, "Metal5", vdd_x[0], 0, vdd_x[1], top)

    def to_strap(strap, lower, y0, y1, start):
        rect(core, lower, strap[0], y0, start, y1)
        stack(core, lower, "Metal5", strap[0], y0, strap[1], y1)

    # switch buses out east into the channel
    half = trx_switch.BUS_WIDTH / 2
    _, y = switch_block.pin("vss")
    to_strap(vss_x, "Metal3", y - half, y + half, east - 0.5)
    _, y = switch_block.pin("vdd")
    to_strap(vdd_x, "Metal3", y - half, y + half, east - 0.5)
    for name, end in (("rx_on", 0.0), ("tx_on", top)):
        _, y = switch_block.pin(name)
        drop = (east + CONTROL_DROP[0], east + CONTROL_DROP[1])
        rect(core, "Metal3", east - 0.5, y - half, drop[1], y + half)
        stack(core, "Metal3", "Metal4", drop[0], y - half, drop[1], y + half)
        rect(core, "Metal4", drop[0], min(y - half, end), drop[1], max(y + half, end))
        label(core, "Metal4", name, sum(drop) / 2, end + (0.3 if end == 0 else -0.3))

    # lna supplies: vss from its bottom tie row, vdd from its riser above the block
    x, y = lna_block.pin("vss")
    to_strap(vss_x, "Metal1", y - 0.42, y + 0.42, x)
    x, y = lna_block.pin("vdd")
    above = lna_block.y + lna_top
    rect(core, "Metal1", x - 0.42, y, x + 0.42, above + 1.0 + STRAP_WIDTH)
    stack(core, "Metal1", "Metal4", x - 0.42, above + 1.0, x + 0.42, above + 1.0 + STRAP_WIDTH)
    to_strap(vdd_x, "Metal4", above + 1.0, above + 1.0 + STRAP_WIDTH, x + 0.42)

    # gain stage supplies across the empty corner above the lna
    x, _ = gain_block.pin("vss")
    _, y = gain_block.point(GAIN_VSS_ROW, 0)
    stack(core, "Metal1", "Metal4", x - 0.42, y - STRAP_WIDTH / 2, x + 0.42, y + STRAP_WIDTH / 2)
    to_strap(vss_x, "Metal4", y - STRAP_WIDTH / 2, y + STRAP_WIDTH / 2, x + 0.42)
    x, _ = gain_block.pin("vdd")
    _, y = gain_block.point(GAIN_VDD_ROW, 0)
    stack(core, "Metal2", "Metal4", x - 0.5, y - STRAP_WIDTH / 2, x + 0.5, y + STRAP_WIDTH / 2)
    to_strap(vdd_x, "Metal4", y - STRAP_WIDTH / 2, y + STRAP_WIDTH / 2, x + 0.5)
    label(core, "Metal5", "vss", sum(vss_x) / 2, top - 0.5)
    label(core, "Metal5", "vdd", sum(vdd_x) / 2, top - 0.5)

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
    rect(core, "Metal1", x - 0.5, y - 0.15, edge, y + 0.15)
    rect(core, "Metal1", edge - 0.4, row - 0.2, edge, y + 0.15)
    stack(core, "Metal1", "Metal4", edge - 0.4, row - 0.2, edge, row + 0.2)
    rect(core, "Metal4", jog - 0.2, row - 0.2, edge, row + 0.2)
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
