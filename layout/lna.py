import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import METALS, device, label, place, rect, write  # noqa: E402
from trx_switch import stack  # noqa: E402

# device sizes in um, as in circuits/lna.sp
UNIT_NX = 5
CIN = (32, 32)
CF = 4
RL = (12, 2.85)
RF = (2, 9)
RB = (1, 5.53)
RBR = (1, 57.77)
RE = (4, 1.14)
SWITCH = (20, 10)
DUMMY = (10, 5)
DRIVER_P = (4, 2)
DRIVER_N = (2, 4)
DECAP = ((66.8, 18.8), (9.6, 18.8))

# npn13G2 outline (pSD) around its first emitter, and the emitter pitch
NPN_LEFT, NPN_RIGHT = 3.35, 3.35
NPN_BELOW = 3.33
EMITTER_PITCH = 1.85

# main emitters' landings, from the emitter away from the base line: the pcell's own Metal2
# edge, Metal3 and Metal4 up to 0.35 short of the collector bar, Metal5 0.6 short of the decap
EMITTER_EDGE = 0.785
EMITTER_FILL = (0.78, 0.77)   # the pcell's emitter Metal2, on a 10 nm grid
EMITTER_REACH = 3.55
VIA4_REACH = 1.6


def um(value):
    return f"{value:g}u"


def via(cell, x, y, bottom, top, columns=1, rows=1, **extra):
    stack = device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows, **extra)
    place(cell, stack, x, y)
    # lone landing pads on the lower metals are under their minimum area
    if bottom in METALS:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def ptap(cell, x, y, width, height):
    place(cell, device("ptap1", w=um(width), l=um(height)), x, y)
    rect(cell, "Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + height - 0.08)


def ntap(cell, x, y, width, height):
    place(cell, device("ntap1", w=um(width), l=um(height)), x, y)


def npn(cell, nx, x, y, flip=False):
    """An npn13G2 with its first emitter at (x, y); flipped, its base faces up."""
    place(cell, device("npn13G2", Nx=nx), x, y, x_reflection=flip)
    span = EMITTER_PITCH * (nx - 1)
    return {
        "span": (x - 0.975, x + span + 0.975),
        "centre": x + span / 2,
    }


def mos(cell, kind, width, fingers, x, y, flip=False):
    """A MOS with its active from y to y + finger; its gates are joined by a contacted
    poly bar above the active, or below it when flipped. Returns the source and drain
    strip centres and the gate bar centre."""
    finger = width / fingers
    body = device(kind, w=um(width), l="0.13u", ng=fingers)
    if flip:
        place(cell, body, x, y + finger, x_reflection=True)
        bar = y - 0.47
    else:
        place(cell, body, x, y)
        bar = y + finger + 0.17
    gates = [x + 0.405 + 0.51 * k for k in range(fingers)]
    rect(cell, "GatPoly", gates[0] - 0.15, bar, gates[-1] + 0.15, bar + 0.30)
    for gate in gates:
        rect(cell, "Cont", gate - 0.08, bar + 0.07, gate + 0.08, bar + 0.23)
    rect(cell, "Metal1", gates[0] - 0.13, bar + 0.05, gates[-1] + 0.13, bar + 0.25)
    strips = [x + 0.15 + 0.51 * k for k in range(fingers + 1)]
    return strips, bar + 0.15


def strip(cell, x, y0, y1):
    rect(cell, "Metal1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))


def precharge(cell, x0, y0, top, switch, dummy, driver_p, driver_n):
    """Precharge switch, its dummy and their two-inverter gate drive. The switch
    drains and the whole dummy join a Metal1 comb at y0 + 0.3 with a Metal2 tap
    under it. Returns the x of the switch source line (Metal2), of the gate drive
    input (Metal1) and of the vdd line (Metal1), all run up to top, and the centre
    of the substrate tie."""
    switch_finger = switch[0] / switch[1]
    dummy_finger = dummy[0] / dummy[1]
    row = y0 + 1.0
    switch_x = x0 + 1.0
    dummy_x = switch_x + 0.51 * switch[1] + 1.5
    right = dummy_x + 0.51 * dummy[1] + 0.3

    # switch and dummy
    switch_strips, switch_gate = mos(cell, "pmos", switch[0], switch[1], switch_x, row)
    dummy_strips, dummy_gate = mos(cell, "pmos", dummy[0], dummy[1], dummy_x, row)
    rect(cell, "Metal1", switch_strips[0] - 0.08, y0 + 0.1, dummy_strips[-1] + 0.08, y0 + 0.5)
    for x in switch_strips[::2] + dummy_strips:
        strip(cell, x, y0 + 0.5, row)
    columns = max(1, int((right - 0.3 - switch_x - 0.4) / 0.41))
    via(cell, (switch_x + right - 0.3) / 2, y0 + 0.3, "Metal1", "Metal2", columns, 1)

    source_y = row + switch_finger / 2
    for x in switch_strips[1::2]:
        via(cell, x, source_y, "Metal1", "Metal2", 1, 2)
    source_line = x0 + 0.4
    rect(cell, "Metal2", source_line - 0.2, source_y - 0.2, switch_strips[-2] + 0.1, source_y + 0.2)
    rect(cell, "Metal2", source_line - 0.2, source_y - 0.2, source_line + 0.2, top)

    # inverters
    p_row = row + max(switch_finger, dummy_finger) + 2.2
    n_row = p_row + max(driver_p) + 1.6
    first_x, second_x = x0 + 1.0, x0 + 3.5
    p1, p1_gate = mos(cell, "pmos", driver_p[0], 1, first_x, p_row)
    p2, p2_gate = mos(cell, "pmos", driver_p[1], 1, second_x, p_row)
    n1, n1_gate = mos(cell, "nmos", driver_n[0], 1, first_x, n_row, flip=True)
    n2, n2_gate = mos(cell, "nmos", driver_n[1], 1, second_x, n_row, flip=True)
    rect(cell, "Metal1", first_x + 0.275, p1_gate, first_x + 0.535, n1_gate)
    rect(cell, "Metal1", second_x + 0.275, p2_gate, second_x + 0.535, n2_gate)

    # supplies
    vdd_bar = p_row - 0.55
    rect(cell, "Metal1", first_x, vdd_bar - 0.2, right, vdd_bar + 0.2)
    strip(cell, p1[0], vdd_bar, p_row)
    strip(cell, p2[0], vdd_bar, p_row)
    ntap(cell, right - 1.0, p_row, 1.0, 2.0)
    vdd_line = right - 0.5
    rect(cell, "Metal1", vdd_line - 0.42, vdd_bar - 0.2, vdd_line + 0.42, top)
    rect(cell, "NWell", x0 + 0.69, row - 0.31, right + 0.24, p_row + max(driver_p) + 0.31)

    n_top = n_row + max(driver_n)
    vss_bar = n_top + 0.55
    rect(cell, "Metal1", first_x, vss_bar - 0.2, second_x + 0.81, vss_bar + 0.5)
    strip(cell, n1[0], n_row + driver_n[0], vss_bar)
    strip(cell, n2[0], n_row + driver_n[1], vss_bar)
    ptap(cell, first_x, vss_bar + 0.2, second_x + 0.81 - first_x, 1.0)

    # stage outputs on Metal2
    for p, n, p_width, n_width in ((p1, n1, driver_p[0], driver_n[0]), (p2, n2, driver_p[1], driver_n[1])):
        via(cell, p[1], p_row + p_width / 2, "Metal1", "Metal2", 1, 2)
        via(cell, n[1], n_row + n_width / 2, "Metal1", "Metal2", 1, 2)
    first_out = p1[1]
    rect(cell, "Metal2", first_out - 0.1, switch_gate - 0.35, first_out + 0.1, n_row + driver_n[0] / 2 + 0.35)
    via(cell, first_out, switch_gate, "Metal1", "Metal2", 1, 1)
    gap = (p_row + max(driver_p) + 0.42 + n_row - 0.42) / 2
    rect(cell, "Metal1", second_x - 0.6, gap - 0.15, second_x + 0.535, gap + 0.15)
    via(cell, second_x - 0.45, gap, "Metal1", "Metal2", 1, 1)
    rect(cell, "Metal2", first_out - 0.1, gap - 0.15, second_x - 0.3, gap + 0.15)

    second_out = p2[1]
    turn = switch_gate + 0.7
    rect(cell, "Metal2", second_out - 0.1, turn - 0.15, second_out + 0.1, n_row + driver_n[1] / 2 + 0.35)
    dummy_tap = dummy_x + 0.405
    rect(cell, "Metal2", second_out - 0.1, turn - 0.15, dummy_tap + 0.145, turn + 0.15)
    rect(cell, "Metal2", dummy_tap - 0.145, dummy_gate, dummy_tap + 0.145, turn + 0.15)
    via(cell, dummy_tap, dummy_gate, "Metal1", "Metal2", 1, 1)

    # drive input
    input_line = x0 - 0.2
    rect(cell, "Metal1", input_line - 0.15, gap - 0.15, first_x + 0.535, gap + 0.15)
    rect(cell, "Metal1", input_line - 0.15, gap - 0.15, input_line + 0.15, top)
    return source_line, input_line, vdd_line, (first_x + 1.0, vss_bar + 0.7)


def draw():
    cell = gdstk.Cell("lna")
    top, bottom = 23.0, -18.5
    rows = ((0.0, False), (-NPN_BELOW * 2, True))
    row_a, row_b = rows[0][0], rows[1][0]
    base_y = (row_a + row_b) / 2

    # hbt array, mirror reference in the middle columns
    columns = []
    x = 0.0
    for nx in (UNIT_NX, UNIT_NX, 1, 1, UNIT_NX, UNIT_NX):
        origin = x + NPN_LEFT
        columns.append([npn(cell, nx, origin, y, flip) for y, flip in rows])
        x = origin + EMITTER_PITCH * (nx - 1) + NPN_RIGHT
    array_right = x
    left_pair, reference, right_pair = columns[0:2], columns[2:4], columns[4:6]
    reference_emitter_x = reference[0][0]["centre"]
    reference_base_x = (reference[0][0]["span"][1] + reference[1][0]["span"][0]) / 2
    ibias_x = reference[1][0]["centre"]
    base_x = (reference_base_x + ibias_x) / 2

    def group(pair, index):
        return pair[0][index]["span"][0], pair[1][index]["span"][1]

    # collectors: o1 strapped up to Metal2 bars clear of the emitters, ibias plates onto Metal3
    riser_x = array_right + 2.0
    for index, (y, flip) in enumerate(rows):
        sign = -1 if flip else 1
        bar = y + sign * 4.4
        for pair in (left_pair, right_pair):
            for unit in pair:
                x0, x1 = unit[index]["span"]
                for offset in (0.25, 0.75):
                    x = round(x0 + (x1 - x0) * offset, 2)
                    rect(cell, "Metal1", x - 0.4, y + sign * 1.02, x + 0.4, bar + sign * 0.35)
                    via(cell, x, bar, "Metal1", "Metal2", 1, 2)
        x0, x1 = group(reference, index)
        rect(cell, "Metal1", x0, y + sign * 1.01, x1, y + sign * 3.2)
        via(cell, ibias_x, y + sign * 2.8, "Metal1", "Metal3", 2, 2)
        rect(cell, "Metal2", left_pair[0][index]["span"][0], bar - 0.5, riser_x + 1.0, bar + 0.5)
        via(cell, riser_x, bar, "Metal2", "Metal3", 4, 2)

    # bases: straps between the rows onto a Metal2 line
    for pair in (left_pair, right_pair):
        for unit in pair:
            for offset in (0.25, 0.75):
                x0, x1 = unit[0]["span"]
                x = round(x0 + (x1 - x0) * offset, 2)
                rect(cell, "Metal1", x - 0.4, row_b + 1.02, x + 0.4, row_a - 1.02)
                via(cell, x, base_y, "Metal1", "Metal2", 1, 2)
    x0, x1 = group(reference, 0)
    rect(cell, "Metal1", x0, row_b + 1.02, x1, row_a - 1.02)
    via(cell, reference_base_x, row_a - 1.55, "Metal1", "Metal3", 1, 2)
    via(cell, base_x, base_y, "Metal2", "Metal3", 1, 2)

    # emitters: e1 stacked straight up to one TopMetal2 plate over the array and down to the
    # pin, the reference pairs on Metal3
    # Via2 to Via4 are 9 ohm a cut, so each emitter's Metal2 is filled with cuts over its whole
    # length, and Metal3 and Metal4 are spread away from the base line up to the collector bar.
    # Metal2 itself stays on the emitter, because over the collector straps it cost S21. Metal5
    # stops short of the decap's bottom plate, and the top levels keep the emitter's own stack.
    for pair in (left_pair, right_pair):
        for unit in pair:
            for index, (y, flip) in enumerate(rows):
                sign = -1 if flip else 1
                x0, x1 = round(unit[index]["span"][0] + 0.2, 2), round(unit[index]["span"][1] - 0.2, 2)
                emitter = sorted((y - sign * EMITTER_FILL[0], y + sign * EMITTER_FILL[1]))
                landing = sorted((y - sign * EMITTER_EDGE, y + sign * EMITTER_REACH))
                upper = sorted((y - sign * EMITTER_EDGE, y + sign * VIA4_REACH))
                stack(cell, "Metal2", "Metal3", x0, round(emitter[0], 2), x1, round(emitter[1], 2))
                stack(cell, "Metal3", "Metal4", x0, round(landing[0], 2), x1, round(landing[1], 2))
                stack(cell, "Metal4", "Metal5", x0, round(upper[0], 2), x1, round(upper[1], 2))
                via(cell, unit[index]["centre"], y, "Metal5", "TopMetal2", 16, 2,
                    vt1_columns=7, vt1_rows=2, vt2_columns=4, vt2_rows=1)
    rect(cell, "TopMetal2", 0, bottom, array_right, row_a + 1.05)
    for y, flip in rows:
        low, high = (-0.77, 0.785) if flip else (-0.785, 0.77)
        rect(cell, "Metal2", reference[0][0]["centre"] - 0.925, y + low,
             reference[1][0]["centre"] + 0.925, y + high)
        via(cell, reference_emitter_x, y, "Metal2", "Metal3", 4, 2)

    # bias resistors above the reference columns
    # The reference's emitter resistor is only about 4 ohm, so its feed from the emitter bars
    # takes as many cuts as the resistor's head holds, to keep the mirror ratio.
    rect(cell, "Metal3", reference_emitter_x - 1.5, row_b - 0.5, reference_emitter_x + 1.5, 8.1)
    place(cell, device("rsil", w=um(RE[0]), l=um(RE[1])), reference_emitter_x - RE[0] / 2, 8.0)
    via(cell, reference_emitter_x, 7.8, "Metal1", "Metal3", 6, 1)
    rect(cell, "Metal1", reference_emitter_x - 1.0, 8.0 + RE[1] + 0.07, reference_emitter_x + 1.0, 10.7)
    ptap(cell, reference_emitter_x - 3.0, 10.5, 5.0, 1.0)

    rect(cell, "Metal3", base_x - 0.4, base_y, base_x + 0.4, 8.2)
    place(cell, device("rppd", w=um(RB[0]), l=um(RB[1])), base_x - RB[0] / 2, 8.5)
    via(cell, base_x, 8.22, "Metal1", "Metal3", 1, 1)
    contact = 8.5 + RB[1] + 0.13
    rect(cell, "Metal1", base_x - 0.48, contact, ibias_x + 0.35, contact + 0.3)
    via(cell, ibias_x, contact + 0.15, "Metal1", "Metal3", 2, 1)

    long_y = contact + 1.5
    long_x = reference_base_x + 0.9
    place(cell, device("rppd", w=um(RBR[0]), l=um(RBR[1])), long_x, long_y, rotation=1.5707963267948966)
    rect(cell, "Metal3", reference_base_x - 0.5, row_a - 1.9, reference_base_x + 0.5, long_y + 0.9)
    rect(cell, "Metal3", reference_base_x - 0.5, long_y + 0.1, long_x + 0.6, long_y + 0.9)
    via(cell, long_x + 0.28, long_y + 0.5, "Metal1", "Metal3", 1, 2)
    far_x = long_x - RBR[1] - 0.28
    via(cell, far_x, long_y + 0.5, "Metal1", "Metal3", 1, 2)
    rect(cell, "Metal3", ibias_x - 0.5, row_b - 2.8, ibias_x + 0.5, top)
    ibias_bar = long_y + 2.5
    rect(cell, "Metal3", far_x - 0.5, ibias_bar, ibias_x + 0.5, ibias_bar + 1.0)
    rect(cell, "Metal3", far_x - 0.5, long_y + 0.1, far_x + 0.5, ibias_bar + 1.0)

    ptap(cell, 0.5, 6.0, reference[1][0]["span"][1] + 1.0, 1.0)
    rect(cell, "Metal1", reference_emitter_x - 3.0, 6.5, reference_emitter_x - 2.4, 11.0)

    # load resistor on the right pair
    load_x = right_pair[0][0]["span"][0] + 6.0
    place(cell, device("rppd", w=um(RL[0]), l=um(RL[1])), load_x, 6.6)
    via(cell, load_x + RL[0] / 2, 6.32, "Metal1", "Metal2", 24, 1)
    rect(cell, "Metal2", load_x + 4.0, row_a + 1.0, load_x + 8.0, 6.42)
    rect(cell, "Metal1", load_x + 4.0, 6.6 + RL[1] + 0.13, load_x + 8.0, top)
    via(cell, load_x + 6.0, top - 1.0, "Metal1", "Metal2", 4, 2)
    # decoupling over the load and the bias, its top plate (vdd) on the load's contact
    # through a gap between two pieces and its bottom plate (vss) on ties at both ends
    left_piece, right_piece = DECAP
    decap_x, decap_y = -14.0, 2.8
    gap = (load_x + 4.0, load_x + 8.0)
    place(cell, device("cmim", w=um(left_piece[0]), l=um(left_piece[1])), decap_x, decap_y)
    place(cell, device("cmim", w=um(right_piece[0]), l=um(right_piece[1])), gap[1] + 1.6, decap_y)
    stack(cell, "Metal1", "TopMetal1", gap[0] + 0.1, 10.5, gap[1] - 0.1, decap_y + left_piece[1] - 1.0)
    rect(cell, "TopMetal1", decap_x + left_piece[0] - 1.0, decap_y + 1.0, gap[1] + 2.6, decap_y + left_piece[1] - 1.0)
    rect(cell, "Metal5", decap_x + left_piece[0], decap_y - 0.6, gap[1] + 1.6, 9.8)
    tie_x = gap[1] + 5.5
    ptap(cell, tie_x, 5.5, 5.8, 8.5)
    stack(cell, "Metal1", "Metal5", tie_x + 0.1, 5.6, tie_x + 5.7, 13.9)
    ptap(cell, 0.5, 7.5, 26.5, 1.5)
    stack(cell, "Metal1", "Metal5", 0.6, 7.58, 26.9, 8.92)
    stack(cell, "Metal1", "Metal5", 1.0, 6.08, 26.9, 6.92)

    # o1 riser, feedback resistor and cf on the right
    rect(cell, "Metal3", riser_x - 1.0, row_b - 4.9, riser_x + 1.0, 16.5)
    cf_x = riser_x + 4.0
    cf_y = base_y - CF / 2
    # the east edge stays where it was with a 14 um cf, because the core stacks the gain stage
    # on it and runs ib_lna up past the gain stage's west end
    right = cf_x + 15.5
    place(cell, device("cmim", w=um(CF), l=um(CF)), cf_x, cf_y)
    rect(cell, "Metal5", riser_x + 2.0, base_y - 0.95, cf_x, base_y + 0.95)
    via(cell, riser_x + 2.8, base_y, "Metal2", "Metal5", 2, 2)
    rect(cell, "TopMetal1", cf_x + 0.5, cf_y + CF - 1.0, cf_x + 2.5, 6.2)
    via(cell, cf_x + 1.5, 5.4, "Metal1", "TopMetal1", 2, 2)
    place(cell, device("rppd", w=um(RF[0]), l=um(RF[1])), cf_x + 0.5, 6.6)
    rect(cell, "Metal1", cf_x + 1.0, 5.1, cf_x + 2.0, 6.47)
    contact = 6.6 + RF[1] + 0.13
    rect(cell, "Metal1", riser_x - 0.4, contact, cf_x + 2.48, contact + 0.3)
    via(cell, riser_x, contact + 0.15, "Metal1", "Metal3", 2, 1)
    via(cell, riser_x, 15.0, "Metal3", "TopMetal2", 3, 3)
    rect(cell, "TopMetal2", riser_x - 1.0, 13.0, right, 16.5)

    # precharge switch at the left end of the base line
    block_x = -12.5
    source_line, input_line, vdd_line, tie = precharge(
        cell, block_x, base_y - 0.3, top, SWITCH, DUMMY, DRIVER_P, DRIVER_N)
    rect(cell, "Metal2", vdd_line - 0.4, top - 1.5, load_x + 6.5, top - 0.5)
    via(cell, vdd_line, top - 1.0, "Metal1", "Metal2", 2, 2)
    rect(cell, "Metal2", block_x - 3.0, base_y - 0.5, right, base_y + 0.5)

    # cin with b1 on the left edge
    # cin sits just above the bottom tie row, clear of its vss
    cin_x = block_x - 3.0 - CIN[0] - 0.6
    cin_y = bottom + 2.0
    left = cin_x - 6.0
    place(cell, device("cmim", w=um(CIN[0]), l=um(CIN[1])), cin_x, cin_y)
    rect(cell, "Metal5", cin_x + CIN[0], base_y - 0.95, block_x - 1.0, base_y + 0.95)
    # the base current comes down from cin's plate here, so the stack gets many cuts
    stack(cell, "Metal2", "Metal5", cin_x + CIN[0] + 0.7, base_y - 0.95, block_x - 0.1, base_y + 0.95)
    rect(cell, "TopMetal1", left + 1.0, base_y - 4.0, cin_x + 2.0, base_y + 4.0)
    via(cell, left + 3.0, base_y, "TopMetal1", "TopMetal2", 1, 1, vt2_columns=2, vt2_rows=4)
    rect(cell, "TopMetal2", left, base_y - 3.0, left + 4.5, base_y + 3.0)

    # substrate ties along the bottom, joined on Metal4 to the ones above
    ptap(cell, left, bottom, right - left, 1.0)
    for x, y in (tie, (reference_emitter_x - 2.7, 6.5)):
        via(cell, x, y, "Metal1", "Metal4", 2, 2)
        via(cell, x, bottom + 0.5, "Metal1", "Metal4", 2, 2)
        rect(cell, "Metal4", x - 0.5, bottom + 0.2, x + 0.5, y + 0.3)

    # ports
    label(cell, "TopMetal2", "b1", left + 0.5, base_y)
    label(cell, "TopMetal2", "e1", array_right / 2, bottom + 0.5)
    label(cell, "TopMetal2", "o1", right - 0.5, 15.0)
    label(cell, "Metal2", "base", right - 0.3, base_y)
    label(cell, "Metal3", "ibias", ibias_x, top - 0.3)
    label(cell, "Metal2", "pc1", source_line, top - 0.3)
    label(cell, "Metal1", "pchg", input_line, top - 0.3)
    label(cell, "Metal1", "vdd", vdd_line, top - 0.3)
    label(cell, "Metal1", "vss", left + 1.0, bottom + 0.5)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna.gds")
