import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import device, label, place, rect, write  # noqa: E402
from lna import EMITTER_PITCH, NPN_LEFT, NPN_RIGHT, npn, mos, precharge, ptap, strip, um, via  # noqa: E402
import trx_switch  # noqa: E402

# device sizes in um, as in circuits/gain_stage.sp
UNIT_NX = 5
CIN = 24
COUT = 14
DECAP = (64, 21)
RBREF = (0.5, 10.8)
RB = (0.5, 0.7)
RE = (4, 0.5)
RE_UNITS = 10
RE_PITCH = 5.5
RLOAD = (4, 2.4)
ROUT = (1, 3.5)
CASCODE = (400, 100)
REFERENCE = (40, 10)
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

# columns where the core's Metal4 crosses the cell, kept free here
PCHG_CROSSING = -10.1

# top band: vss heads of the degeneration row, then the vdd bus on Metal2 to Metal4 along
# the top edge, under the vss landing
EMITTER_HEAD = 18.1       # clear of the cascode's ntap below
VSS_HEAD = 24.4
BUS = (24.9, 27.0)
TOP_SPACE = 1.64          # TopMetal1 to TopMetal1
VDD_PLATE = 8.3           # TopMetal1 from the decap's west end out to the vdd pin


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Cut fill from BOTTOM to TOP, its box on a 10 nm grid so that every cut is on the 5 nm grid."""
    trx_switch.stack(cell, bottom, top, *(round(value, 2) for value in (x0, y0, x1, y1)))


def cuts(cell, cut, x0, y0, x1, y1):
    trx_switch.cuts(cell, cut, *(round(value, 2) for value in (x0, y0, x1, y1)))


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
    bottom = -18.5
    well_y = 8.5
    res_y = 20.0
    top = BUS[1]

    # hbt row, replicas in the middle: q1 q2 qref1 qref2 q3 q4
    units = []
    x = 0.0
    for nx in (UNIT_NX, UNIT_NX, 1, 1, UNIT_NX, UNIT_NX):
        origin = x + NPN_LEFT
        units.append(npn(cell, nx, origin, 0.0))
        x = origin + EMITTER_PITCH * (nx - 1) + NPN_RIGHT
    array_right = x
    main = [units[0], units[1], units[4], units[5]]
    replica = [units[2], units[3]]
    riser_x = array_right + 2.2
    d2_x = riser_x + 2.5
    right = riser_x + 22.0
    ptap(cell, 0.0, 5.6, riser_x + 0.5, 0.8)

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

    # emitters: each main unit stacked up to one Metal4 plate that runs under the decap
    # to the degeneration row, with the decap's vss plate on Metal5 over it
    for unit in main:
        stack(cell, "Metal2", "Metal4", unit["span"][0] + 0.05, -0.785, unit["span"][1] - 0.05, 0.77)
    plate = (units[0]["span"][0] - 0.3, -1.5, units[-1]["span"][1] + 0.3, EMITTER_HEAD + 0.3)
    rect(cell, "Metal4", *plate)

    # replica emitters down between the two replicas, onto their own resistor
    rect(cell, "Metal2", replica[0]["centre"], -0.785, replica[1]["centre"], 0.77)
    tail_x = (replica[0]["centre"] + replica[1]["centre"]) / 2
    via(cell, tail_x, 0.0, "Metal1", "Metal2", 1, 2)
    tail_y = -6.6
    rect(cell, "Metal1", tail_x - 0.4, tail_y + RE[1] + 0.13, tail_x + 0.4, 0.3)
    place(cell, device("rppd", w=um(RE[0]), l=um(RE[1]), b=0), tail_x - RE[0] / 2, tail_y)
    rect(cell, "Metal1", tail_x - 1.5, bottom + 0.5, tail_x + 1.5, tail_y - 0.13)

    # degeneration row, its emitter ends stacked onto the plate and its vss ends onto the
    # vss plate on Metal5 to TopMetal2 over the row
    # Each head is widened on Metal1 away from the body and filled with cuts over the whole
    # head, because the cuts are 9 ohm each and the route adds to the 5 ohm.
    res_x = [6.0 + RE_PITCH * k for k in range(RE_UNITS)]
    vss_y = res_y + RE[1] + 0.9
    for x in res_x:
        place(cell, device("rppd", w=um(RE[0]), l=um(RE[1]), b=0), x, res_y)
        stack(cell, "Metal1", "Metal4", x + 0.36, EMITTER_HEAD, x + RE[0] - 0.06, res_y - 0.13)
        rect(cell, "Metal1", x + 0.02, EMITTER_HEAD, x + RE[0] - 0.02, res_y - 0.13)
        stack(cell, "Metal1", "Metal5", x + 0.36, res_y + RE[1] + 0.13, x + RE[0] - 0.06, VSS_HEAD)
        rect(cell, "Metal1", x + 0.02, res_y + RE[1] + 0.13, x + RE[0] - 0.02, VSS_HEAD)
    rect(cell, "Metal1", res_x[0], vss_y + 0.4, riser_x + 0.5, vss_y + 0.7)

    # vss over the row: Metal5 plate joined to the decap's, TopMetal1 and TopMetal2 over it
    row = (res_x[0] - 0.7, res_x[-1] + RE[0] + 0.8)
    decap_x, decap_y = plate[0] + 0.6, -3.0
    vss_top = decap_y + DECAP[1] - 0.42 + TOP_SPACE
    rect(cell, "Metal5", row[0], decap_y + DECAP[1], row[1], top)
    west_vdd = row[0] - 0.3
    vss_plate = (west_vdd + TOP_SPACE, row[1] - 0.04)
    stack(cell, "Metal5", "TopMetal1", vss_plate[0], vss_top, vss_plate[1], top)
    landing = (res_x[0] - 0.5, vss_y - 1.0, res_x[-1] + RE[0] + 0.5, top)
    stack(cell, "TopMetal1", "TopMetal2", max(landing[0], vss_plate[0]), landing[1], min(landing[2], vss_plate[1]), top)
    rect(cell, "TopMetal2", *landing)

    # cascode pair side by side, reference on the left, one finger width
    reference_x = 2.0
    reference = isolated_nmos(cell, REFERENCE[0], REFERENCE[1], reference_x, well_y)
    cascode_x = reference["outline"][2] + 2.0 + WELL_RING
    cascode = isolated_nmos(cell, CASCODE[0], CASCODE[1], cascode_x, well_y)
    for x in (cascode_x + 3.0, cascode["outline"][2] - 4.0):
        via(cell, x, cascode["body"], "Metal1", "Metal2", 4, 1)
        rect(cell, "Metal2", x - 1.0, 3.9, x + 1.0, cascode["body"] + 0.2)
    body_x = reference_x + 2.0
    via(cell, body_x, reference["body"], "Metal1", "Metal3", 2, 1)
    rect(cell, "Metal3", body_x - 0.5, 2.5, body_x + 0.5, reference["body"] + 0.2)
    rect(cell, "Metal3", body_x - 0.5, 2.5, replica[0]["centre"], 3.1)

    # gates to vdd, each in a gap of the degeneration row
    gates = {id(reference): 4.5, id(cascode): res_x[3] + RE[0] + (RE_PITCH - RE[0]) / 2}
    for box in (reference, cascode):
        gate_x = gates[id(box)]
        if box is reference:
            via(cell, gate_x, box["gate"], "Metal1", "Metal2", 1, 1)
        via(cell, gate_x + 1.0, box["ring"], "Metal1", "Metal2", 1, 1)
        rect(cell, "Metal2", gate_x - 0.15, box["gate"] - 0.1, gate_x + 0.15, BUS[0] + 0.1)
        rect(cell, "Metal2", gate_x - 0.15, box["ring"] - 0.15, gate_x + 1.15, box["ring"] + 0.15)

        # The kit's deck reads no well tap under the isolbox marker, so the ring also gets an
        # ntap1 just outside it, whose NWell overlaps the ring. The tap's own nBuLay is bridged
        # to the box's to avoid NBL.b.
        tap_y = box["outline"][3] + WELL_TAP
        place(cell, device("ntap1", w="1u", l="1u"), gate_x + 0.5, tap_y)
        rect(cell, "Metal1", gate_x + 0.85, box["ring"], gate_x + 1.15, tap_y + 0.5)
        cell.add(gdstk.rectangle((gate_x + 0.26, tap_y - 0.65), (gate_x + 1.74, tap_y + 0.5), layer=NBULAY))

    # decap over the hbt row and the cascode pair, its TopMetal1 plate widened past both
    # ends of the row and stacked down there onto the vdd bus
    place(cell, device("cmim", w=um(DECAP[0]), l=um(DECAP[1])), decap_x, decap_y)
    cap_top = decap_y + DECAP[1] + 0.6 + 0.25
    west = (west_vdd - VDD_PLATE, west_vdd)
    rect(cell, "TopMetal1", west[0], decap_y + DECAP[1] - 2.0, west[1], top)
    stack(cell, "Metal2", "TopMetal1", west[0], cap_top, west[1], top)

    # The load's vdd head is filled up to TopMetal1 beside the riser, and TopMetal1 joins
    # it to the decap's east end. The bus crosses the riser above its top.
    load_x, load_y = d2_x - RLOAD[0] / 2, cascode["drain"] + 2.2
    east = (row[1] + 0.3, riser_x - 0.8)
    load = (riser_x + 0.75, d2_x + 1.8)
    east_top = vss_plate[1] + TOP_SPACE
    rect(cell, "TopMetal1", east_top, cascode["drain"] + 1.0 + TOP_SPACE, load[1], top)
    stack(cell, "Metal2", "Metal5", east[0], cap_top, east[1], top)
    stack(cell, "Metal5", "TopMetal1", east_top, cap_top, east[1], top)
    stack(cell, "Metal1", "TopMetal1", load[0], load_y + RLOAD[1] + 0.13, load[1], top)
    rect(cell, "Metal1", load[0], load_y + RLOAD[1] + 0.13, load[1], top)
    rect(cell, "Metal5", east[0], cap_top, load[1], top)

    # vdd bus on Metal2 to Metal4 along the top edge under the vss plate, the cascode gate
    # rising to it in every gap of the degeneration row from a bar along its whole gate
    for layer in ("Metal3", "Metal4"):
        rect(cell, layer, west[0], BUS[0], load[1], top)
    gaps = [x + RE[0] + (RE_PITCH - RE[0]) / 2 for x in res_x[1:-1]]
    gate_bar = (cascode["gate"] - 0.1, cascode["gate"] + 0.4)
    cuts(cell, "Via1", cascode_x + 0.4, gate_bar[0], cascode["last"] - 0.4, gate_bar[1])
    for x in gaps:
        rect(cell, "Metal2", x - 0.5, gate_bar[0], x + 0.5, BUS[0] + 0.1)
        stack(cell, "Metal2", "Metal3", x - 0.5, gate_bar[1] + 0.3, x + 0.5, BUS[0] + 0.1)

    # vss riser on the east side of the row: bottom ties, hbt ties and the degeneration row
    rect(cell, "Metal3", riser_x - 0.5, bottom + 0.2, riser_x + 0.5, vss_y + 0.8)
    for y in (bottom + 0.5, 6.0, vss_y + 0.55):
        via(cell, riser_x, y, "Metal1", "Metal3", 2, 1)

    # d2: cascode drain out east to the load, cout and the choke pin
    rect(cell, "Metal2", cascode["first"], cascode["drain"] - 0.35, d2_x + 1.0, cascode["drain"] + 0.35)
    via(cell, d2_x, cascode["drain"], "Metal2", "TopMetal2", 2, 2)
    rect(cell, "TopMetal2", d2_x - 1.0, cascode["drain"] - 1.0, d2_x + 1.0, top)
    place(cell, device("rppd", w=um(RLOAD[0]), l=um(RLOAD[1]), b=0), load_x, load_y)
    rect(cell, "Metal2", d2_x - 1.0, cascode["drain"], d2_x + 1.0, load_y - 0.1)
    via(cell, d2_x, load_y - 0.28, "Metal1", "Metal2", 4, 1)
    cout_x, cout_y = d2_x + 3.5, 6.0
    place(cell, device("cmim", w=um(COUT), l=um(COUT)), cout_x, cout_y)
    rect(cell, "TopMetal1", d2_x - 1.0, cascode["drain"] - 1.0, cout_x + 1.0, cascode["drain"] + 1.0)

    # out: cout's Metal5 up to the pin, shunt resistor below to the riser
    out_x = cout_x + COUT - 2.0
    rect(cell, "Metal5", out_x - 1.0, cout_y + COUT, out_x + 1.0, top - 0.5)
    via(cell, out_x, top - 1.0, "Metal5", "TopMetal2", 2, 2)
    rect(cell, "TopMetal2", out_x - 1.0, top - 2.8, out_x + 1.0, top)
    shunt_x, shunt_y = cout_x + 2.0, -2.0
    place(cell, device("rppd", w=um(ROUT[0]), l=um(ROUT[1]), b=0), shunt_x, shunt_y)
    via(cell, shunt_x + ROUT[0] / 2, shunt_y + ROUT[1] + 0.28, "Metal1", "Metal5", 2, 1)
    rect(cell, "Metal5", shunt_x - 0.2, shunt_y + ROUT[1], shunt_x + 1.2, cout_y)
    rect(cell, "Metal1", riser_x - 0.5, shunt_y - 0.43, shunt_x + ROUT[0] - 0.02, shunt_y - 0.13)
    via(cell, riser_x, shunt_y - 0.28, "Metal1", "Metal3", 2, 1)

    # bias: long reference resistor under the row, ibias down the west side on Metal3
    b2_y, rbase_y = -4.4, -2.8
    long_x, long_y = 1.8, -8.0
    place(cell, device("rppd", w=um(RBREF[0]), l=um(RBREF[1]), b=0), long_x, long_y, rotation=-1.5707963267948966)
    far_x = long_x + RBREF[1] + 0.28
    rect(cell, "Metal3", replica[0]["centre"] - 0.3, rbase_y - 0.3, far_x + 0.5, rbase_y + 0.3)
    rect(cell, "Metal3", far_x - 0.5, long_y - 0.4, far_x + 0.5, rbase_y + 0.3)
    via(cell, far_x, long_y - 0.25, "Metal1", "Metal3", 1, 1)

    ibias_x = 1.0
    near_x = long_x - 0.28
    via(cell, near_x, long_y - 0.25, "Metal1", "Metal3", 1, 1)
    rect(cell, "Metal3", ibias_x - 0.4, bottom + 1.6, ibias_x + 0.4, reference["drain"] + 0.35)
    rect(cell, "Metal3", ibias_x - 0.4, long_y - 0.4, near_x + 0.2, long_y - 0.1)
    rect(cell, "Metal2", ibias_x - 0.4, reference["drain"] - 0.35, reference["last"], reference["drain"] + 0.35)
    via(cell, ibias_x, reference["drain"], "Metal2", "Metal3", 1, 2)

    # The pin stands east of the core's vss crossing, because the core runs ib_gain from
    # the pin along the cell's bottom edge towards its east end.
    pin_x = 24.0
    rect(cell, "Metal3", ibias_x - 0.4, bottom + 1.6, pin_x + 0.4, bottom + 2.4)
    rect(cell, "Metal3", pin_x - 0.4, bottom + 0.2, pin_x + 0.4, bottom + 2.4)
    via(cell, pin_x, bottom + 0.5, "Metal3", "Metal4", 1, 2)
    rect(cell, "Metal4", pin_x - 0.4, bottom, pin_x + 0.4, bottom + 1.0)

    feed_x = ibias_x + 1.5
    feed_y = -14.5
    place(cell, device("rppd", w=um(RB[0]), l=um(RB[1]), b=0), feed_x - RB[0] / 2, feed_y)
    via(cell, feed_x, feed_y - 0.28, "Metal1", "Metal3", 1, 1)
    rect(cell, "Metal3", ibias_x - 0.4, feed_y - 0.5, feed_x + 0.2, feed_y - 0.1)
    via(cell, feed_x, feed_y + RB[1] + 0.28, "Metal1", "Metal2", 1, 1)
    rect(cell, "Metal2", feed_x - 0.3, feed_y + RB[1], feed_x + 0.3, b2_y)

    # precharge switch on the b2 line, cin and i2 on the left edge
    block_x = -9.0
    source_line, input_line, vdd_line, tie = precharge(
        cell, block_x, b2_y - 0.3, top, SWITCH, DUMMY, DRIVER_P, DRIVER_N)
    rect(cell, "Metal2", block_x - 3.0, b2_y - 0.5, right, b2_y + 0.5)
    rect(cell, "Metal2", vdd_line - 0.4, BUS[0], load[1], top)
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

    # ports; the bottom vss comes first, because the core ties its strap to the first one
    label(cell, "Metal1", "vss", left + 1.0, bottom + 0.5)
    label(cell, "TopMetal2", "vss", (landing[0] + landing[2]) / 2, top - 0.5)
    label(cell, "TopMetal2", "i2", left + 0.5, b2_y)
    label(cell, "TopMetal2", "d2", d2_x, top - 0.5)
    label(cell, "TopMetal2", "out", out_x, top - 0.5)
    label(cell, "Metal2", "b2", right - 0.3, b2_y)
    label(cell, "Metal4", "ibias", pin_x, bottom + 0.3)
    label(cell, "Metal2", "pc2", source_line, top - 0.3)
    label(cell, "Metal1", "pchg", input_line, top - 0.3)
    label(cell, "TopMetal1", "vdd", sum(west) / 2, top - 0.5)

    # probed nets
    label(cell, "Metal2", "cmain", units[0]["span"][0] + 0.5, 4.4)
    label(cell, "Metal4", "emitter", plate[0] + 0.5, plate[1] + 0.5)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/gain_stage.gds")
