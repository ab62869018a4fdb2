import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import device, label, place, rect, write  # noqa: E402
from lna import EMITTER_PITCH, NPN_LEFT, NPN_RIGHT, npn, mos, precharge, ptap, strip, um, via  # noqa: E402

# device sizes in um, as in circuits/gain_stage.sp
UNIT_NX = 5
CIN = 24
COUT = 14
RBREF = (0.5, 41.4)
RB = (0.5, 3.6)
RLOAD = (4, 2.4)
ROUT = (1, 3.5)
CASCODE = (160, 32)
REFERENCE = (16, 4)
SWITCH = (24, 4)
DUMMY = (12, 2)
DRIVER_P = (2, 2)
DRIVER_N = (1, 1)

# isolbox pwell margins around the nmos, with the body tie along the bottom
WELL_MARGIN = 0.7
WELL_BELOW = 1.9
WELL_RING = 1.05
WELL_TAP = 0.15
NBULAY = 32


def isolated_nmos(cell, width, fingers, x, y):
    """An nmos in its own isolbox, the pwell opening starting at (x, y). Its sources
    and the body tie meet on Metal1 along the bottom; the drains join a Metal2 bar.
    Returns the box outline and the body, drain and gate rows."""
    finger = width / fingers
    opening_x = 0.51 * fingers + 0.3 + 2 * WELL_MARGIN
    opening_y = WELL_BELOW + finger + 0.47 + WELL_MARGIN
    length = round(opening_x + 2 * WELL_RING + 0.05, 1)
    height = round(opening_y + 2 * WELL_RING + 0.05, 1)
    place(cell, device("isolbox", w=um(height), l=um(length), cont_ring="O"), x, y)

    ptap(cell, x + 0.65, y + 0.6, length - 2 * WELL_RING - 1.3, 0.8)
    strips, gate = mos(cell, "nmos", width, fingers, x + WELL_MARGIN, y + WELL_BELOW)
    active = y + WELL_BELOW
    for source in strips[::2]:
        strip(cell, source, y + 1.2, active)
    drain_y = active + finger / 2
    for drain in strips[1::2]:
        via(cell, drain, drain_y, "Metal1", "Metal2", 1, 2)
    rect(cell, "Metal2", strips[1] - 0.1, drain_y - 0.35, strips[-2] + 0.1, drain_y + 0.35)
    outline = (x - WELL_RING, y - WELL_RING, x + length - WELL_RING, y + height - WELL_RING)
    return {"outline": outline, "body": y + 1.0, "drain": drain_y, "gate": gate,
            "ring": y + height - 2 * WELL_RING + 0.54, "first": strips[1], "last": strips[-2]}


def draw():
    cell = gdstk.Cell("gain_stage")
    top, bottom = 26.0, -18.5
    well_y = 8.5

    # main pair and replica in one row: q1 qref1 q2 q3 qref2 q4
    units = []
    x = 0.0
    for nx in (UNIT_NX, 1, UNIT_NX, UNIT_NX, 1, UNIT_NX):
        origin = x + NPN_LEFT
        units.append(npn(cell, nx, origin, 0.0))
        x = origin + EMITTER_PITCH * (nx - 1) + NPN_RIGHT
    array_right = x
    main = [units[0], units[2], units[3], units[5]]
    replica = [units[1], units[4]]
    right = array_right + 4.7

    # emitters: one Metal2 line to vss
    rect(cell, "Metal2", units[0]["span"][0] + 0.05, -0.785, units[-1]["span"][1] - 0.05, 0.77)
    vss_x = units[-1]["span"][1] - 1.0
    rect(cell, "Metal3", vss_x - 0.5, bottom + 0.2, vss_x + 0.5, 6.3)
    for y in (0.0, 6.0, bottom + 0.5):
        via(cell, vss_x, y, "Metal2" if y == 0.0 else "Metal1", "Metal3", 2, 2)
    ptap(cell, 0.0, 5.6, array_right, 0.8)

    # collectors and bases: main on Metal2 bars, replica on Metal3
    for sign in (1, -1):
        bar = sign * 4.4
        for unit in main:
            x0, x1 = unit["span"]
            for offset in (0.25, 0.75):
                x = round(x0 + (x1 - x0) * offset, 2)
                rect(cell, "Metal1", x - 0.4, sign * 1.02, x + 0.4, bar + sign * 0.35)
                via(cell, x, bar, "Metal1", "Metal2", 1, 2)
        for unit in replica:
            x = unit["centre"]
            rect(cell, "Metal1", x - 0.4, sign * 1.02, x + 0.4, sign * 3.2)
            via(cell, x, sign * 2.8, "Metal1", "Metal3", 1, 2)
        rect(cell, "Metal3", replica[0]["centre"] - 0.3, sign * 2.8 - 0.3, replica[1]["centre"] + 0.3, sign * 2.8 + 0.3)
    rect(cell, "Metal2", units[0]["span"][0], 3.9, units[-1]["span"][1], 4.9)

    # cascode and reference nmos side by side over the row
    cascode_x = array_right / 2 - (0.51 * CASCODE[1] + 0.3 + 2 * WELL_MARGIN) / 2
    cascode = isolated_nmos(cell, CASCODE[0], CASCODE[1], cascode_x, well_y)
    reference_x = cascode["outline"][2] + 2.0 + WELL_RING
    reference = isolated_nmos(cell, REFERENCE[0], REFERENCE[1], reference_x, well_y)
    for x in (cascode_x + 3.0, cascode["outline"][2] - 4.0):
        via(cell, x, cascode["body"], "Metal1", "Metal2", 4, 1)
        rect(cell, "Metal2", x - 1.0, 3.9, x + 1.0, cascode["body"] + 0.2)
    body_x = reference_x + 2.0
    via(cell, body_x, reference["body"], "Metal1", "Metal3", 2, 1)
    rect(cell, "Metal3", body_x - 0.5, 2.5, body_x + 0.5, reference["body"] + 0.2)
    rect(cell, "Metal3", replica[1]["centre"], 2.5, body_x + 0.5, 3.1)

    for box in (cascode, reference):
        gate_x = (box["first"] + box["last"]) / 2
        via(cell, gate_x, box["gate"], "Metal1", "Metal2", 1, 1)
        via(cell, gate_x + 1.0, box["ring"], "Metal1", "Metal2", 1, 1)
        rect(cell, "Metal2", gate_x - 0.15, box["gate"] - 0.1, gate_x + 0.15, top)
        rect(cell, "Metal2", gate_x - 0.15, box["ring"] - 0.15, gate_x + 1.15, box["ring"] + 0.15)

        # The kit's deck reads no well tap under the isolbox marker, so the ring also gets an
        # ntap1 just outside it, whose NWell overlaps the ring. The tap's own nBuLay is bridged
        # to the box's to avoid NBL.b.
        tap_y = box["outline"][3] + WELL_TAP
        place(cell, device("ntap1", w="1u", l="1u"), gate_x + 0.5, tap_y)
        rect(cell, "Metal1", gate_x + 0.85, box["ring"], gate_x + 1.15, tap_y + 0.5)
        cell.add(gdstk.rectangle((gate_x + 0.26, tap_y - 0.65), (gate_x + 1.74, tap_y + 0.5), layer=NBULAY))

    # d2: cascode drain out to the left, load, cout and the choke pin
    d2_x = 6.0
    rect(cell, "Metal2", d2_x - 0.5, cascode["drain"] - 0.35, cascode["first"], cascode["drain"] + 0.35)
    cout_x, cout_y = 9.0, 7.6
    place(cell, device("cmim", w=um(COUT), l=um(COUT)), cout_x, cout_y)
    rect(cell, "TopMetal1", d2_x - 1.0, cascode["drain"] - 1.0, cout_x + 1.0, cascode["drain"] + 1.0)
    via(cell, d2_x, cascode["drain"], "Metal2", "TopMetal2", 2, 2)
    rect(cell, "TopMetal2", d2_x - 1.0, cascode["drain"] - 1.0, d2_x + 1.0, top)
    load_y = 14.5
    place(cell, device("rppd", w=um(RLOAD[0]), l=um(RLOAD[1]), b=0), 3.0, load_y)
    via(cell, 5.0, load_y - 0.28, "Metal1", "Metal2", 4, 1)
    rect(cell, "Metal2", 4.6, cascode["drain"], d2_x, load_y - 0.1)
    rect(cell, "Metal1", 4.0, load_y + RLOAD[1] + 0.13, 5.0, top - 0.2)
    via(cell, 4.5, top - 0.5, "Metal1", "Metal2", 2, 1)

    # out: shunt resistor from the vss row, pin on the top edge
    place(cell, device("rppd", w=um(ROUT[0]), l=um(ROUT[1]), b=0), 1.0, 7.6)
    rect(cell, "Metal1", 1.02, 6.2, 1.98, 7.47)
    out_y = 7.6 + ROUT[1] + 0.28
    via(cell, 1.5, out_y, "Metal1", "Metal5", 2, 1)
    rect(cell, "Metal5", 1.0, out_y - 0.4, cout_x, out_y + 0.4)
    rect(cell, "Metal5", cout_x + 3.0, cout_y + COUT, cout_x + 5.0, top)
    via(cell, cout_x + 4.0, top - 1.2, "Metal5", "TopMetal2", 2, 2)
    rect(cell, "TopMetal2", cout_x + 3.0, top - 2.5, cout_x + 5.0, top)

    # bias: long reference resistor under the row, ibias up the right side
    b2_y, rbase_y = -4.4, -2.8
    long_x, long_y = replica[1]["centre"] + 2.5, -8.0
    place(cell, device("rppd", w=um(RBREF[0]), l=um(RBREF[1]), b=0), long_x, long_y, rotation=1.5707963267948966)
    far_x = long_x - RBREF[1] - 0.28
    rect(cell, "Metal3", replica[0]["centre"] - 0.3, rbase_y - 0.3, far_x + 0.5, rbase_y + 0.3)
    rect(cell, "Metal3", far_x - 0.5, long_y + 0.1, far_x + 0.5, rbase_y + 0.3)
    via(cell, far_x, long_y + 0.25, "Metal1", "Metal3", 1, 1)
    rect(cell, "Metal3", replica[0]["centre"] - 0.3, rbase_y - 0.3, replica[1]["centre"] + 0.3, rbase_y + 0.3)

    ibias_x = right - 1.0
    via(cell, long_x + 0.28, long_y + 0.25, "Metal1", "Metal4", 1, 1)
    rect(cell, "Metal4", long_x, long_y - 0.25, ibias_x + 0.5, long_y + 0.75)
    rect(cell, "Metal4", ibias_x - 0.5, bottom, ibias_x + 0.5, reference["drain"] + 0.5)
    rect(cell, "Metal2", reference["first"], reference["drain"] - 0.35, ibias_x + 0.5, reference["drain"] + 0.35)
    via(cell, ibias_x, reference["drain"], "Metal2", "Metal4", 2, 2)

    feed_x = array_right + 1.0
    place(cell, device("rppd", w=um(RB[0]), l=um(RB[1]), b=0), feed_x - RB[0] / 2, -12.0)
    via(cell, feed_x, -12.28, "Metal1", "Metal4", 1, 1)
    rect(cell, "Metal4", feed_x - 0.3, -12.6, feed_x + 0.3, long_y)
    via(cell, feed_x, -12.0 + RB[1] + 0.28, "Metal1", "Metal2", 1, 1)
    rect(cell, "Metal2", feed_x - 0.3, -12.0 + RB[1], feed_x + 0.3, b2_y)

    # precharge switch on the b2 line, cin and i2 on the left edge
    block_x = -9.0
    source_line, input_line, vdd_line, tie = precharge(
        cell, block_x, b2_y - 0.3, top, SWITCH, DUMMY, DRIVER_P, DRIVER_N)
    rect(cell, "Metal2", block_x - 3.0, b2_y - 0.5, right, b2_y + 0.5)
    rect(cell, "Metal2", vdd_line - 0.4, top - 1.0, reference["outline"][2], top)
    via(cell, vdd_line, top - 0.5, "Metal1", "Metal2", 2, 1)

    cin_x = block_x - 3.0 - CIN - 0.6
    cin_y = b2_y - CIN / 2
    left = cin_x - 6.0
    place(cell, device("cmim", w=um(CIN), l=um(CIN)), cin_x, cin_y)
    rect(cell, "Metal5", cin_x + CIN, b2_y - 0.95, block_x - 1.0, b2_y + 0.95)
    via(cell, block_x - 2.0, b2_y, "Metal2", "Metal5", 2, 2)
    rect(cell, "TopMetal1", left + 1.0, b2_y - 4.0, cin_x + 2.0, b2_y + 4.0)
    via(cell, left + 3.0, b2_y, "TopMetal1", "TopMetal2", 1, 1, vt2_columns=2, vt2_rows=4)
    rect(cell, "TopMetal2", left, b2_y - 3.0, left + 4.5, b2_y + 3.0)

    # substrate ties along the bottom
    ptap(cell, left, bottom, right - left, 1.0)
    via(cell, tie[0], tie[1], "Metal1", "Metal4", 2, 2)
    via(cell, tie[0], bottom + 0.5, "Metal1", "Metal4", 2, 2)
    rect(cell, "Metal4", tie[0] - 0.5, bottom + 0.2, tie[0] + 0.5, tie[1] + 0.3)

    # ports
    label(cell, "TopMetal2", "i2", left + 0.5, b2_y)
    label(cell, "TopMetal2", "d2", d2_x, top - 0.5)
    label(cell, "TopMetal2", "out", cout_x + 4.0, top - 0.5)
    label(cell, "Metal2", "b2", right - 0.3, b2_y)
    label(cell, "Metal4", "ibias", ibias_x, bottom + 0.3)
    label(cell, "Metal2", "pc2", source_line, top - 0.3)
    label(cell, "Metal1", "pchg", input_line, top - 0.3)
    label(cell, "Metal2", "vdd", vdd_line + 1.0, top - 0.5)
    label(cell, "Metal1", "vss", left + 1.0, bottom + 0.5)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/gain_stage.gds")
