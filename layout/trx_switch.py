import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import device, label, place, rect, write  # noqa: E402

# switches in row order: name, total width, fingers, gate bus, gate resistor length
RX_ROW = [("rx_series1", 250, 25, "on", 10), ("rx_series2", 250, 25, "on", 10),
          ("rx_shunt1", 140, 14, "off", 40), ("rx_shunt2", 140, 14, "off", 40)]
TX_ROW = [("tx_series1", 80, 8, "on", 40), ("tx_series2", 80, 8, "on", 40), ("tx_series3", 80, 8, "on", 40),
          ("tx_shunt1", 60, 6, "off", 40), ("tx_shunt2", 60, 6, "off", 40), ("tx_shunt3", 60, 6, "off", 40)]

# channel nodes left of, between and right of the switches, and whether each has a dc return
RX_NODES = [("ant", True), ("rx_mid", True), ("rx", True), ("rx_shunt_mid", True), ("vss", False)]
TX_NODES = [("ant", False), ("tx_mid1", True), ("tx_mid2", True), ("tx", True),
            ("tx_shunt_mid1", True), ("tx_shunt_mid2", True), ("vss", False)]

DEVICE_WIDTH = 12.28      # rfnmos of 10 um fingers with gate and guard rings
MARGIN = 0.7              # nBuLay must enclose the guard ring by 1.24 um
WELL = 1.05
WELL_TAP = 0.15           # ntap active outside the isolbox marker, its NWell over the ring
NBULAY = 32
GAP = 4.0
SPINE = 2.5
PITCH = DEVICE_WIDTH + 2 * MARGIN + 2 * WELL + GAP
TX_TOP = -7.0
CHANNEL_TAP = (-4.05, -3.05)
LEAD = 2.0
RETURN_LENGTH = 60
BUSES = ["vss", "off", "on", "vdd"]  # outward from the resistors
BUS_PITCH = 2.0
BUS_WIDTH = 1.0
RISE_REACH = 3.7          # rf spines stacked on past the row, short of the dc return's contact
CHANNEL_REACH = 1.5       # and into the channel, short of the other row's spine
TRUNK = 8.0
ANT_OVERHANG = 1.15       # ant's top metals over its own combs, for a second TopVia2 column
TRUNK_FEED = 8.0
RETURN_TOP = 20.0         # vss plate east of the receive shunt, over the channel
RETURN_BOTTOM = -6.5
RETURN_SLIT = 2.0         # second strip of the plate past a slit, so that neither is over 30 um wide
RETURN_HIGH = 2 * RETURN_TOP + RETURN_SLIT - RETURN_BOTTOM
RETURN_JOIN = 6.0         # metal across the slit at the spine's end
VDD_RISER = 2.5           # the vdd riser's inner edge, in from the east edge
CUT_GAP = 0.2             # keeps two fills' cuts apart where their metals join

# cut: lower metal, upper metal, size, space, metal margin
VIAS = {"Via1": ("Metal1", "Metal2", 0.19, 0.29, 0.06), "Via2": ("Metal2", "Metal3", 0.19, 0.29, 0.06),
        "Via3": ("Metal3", "Metal4", 0.19, 0.29, 0.06), "Via4": ("Metal4", "Metal5", 0.19, 0.29, 0.06),
        "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.42, 0.42), "TopVia2": ("TopMetal1", "TopMetal2", 0.9, 1.06, 0.5)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def rf_nmos(width, fingers):
    params = {"w": f"{width}u", "l": "0.13u", "ng": fingers}
    return device("rfnmos", **params)


def cuts(cell, cut, x0, y0, x1, y1):
    """Fill a rectangle with one via layer and cover it in both metals."""
    lower, upper, size, space, margin = VIAS[cut]
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, cut, x, y, x + size, y + size)
    rect(cell, lower, x0, y0, x1, y1)
    rect(cell, upper, x0, y0, x1, y1)


def stack(cell, bottom, top, x0, y0, x1, y1):
    for cut in list(VIAS)[STACK.index(bottom):STACK.index(top)]:
        cuts(cell, cut, x0, y0, x1, y1)


def via(cell, bottom, top, x, y):
    stack(cell, bottom, top, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, layer, x0, y0, x1, y1, width=0.3):
    half = width / 2
    rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def resistor(cell, x, near, side, length):
    """Vertical rppd on x, its near contact at near; returns the far contact's y."""
    body = device("rppd", w="0.5u", l=f"{length}u")
    if side > 0:
        place(cell, body, x - 0.25, near + 0.28)
    else:
        place(cell, body, x - 0.25, near - length - 0.28)
    return near + side * (length + 0.56)


def tap(cell, x0, y0, x1, y1):
    place(cell, device("ptap1", w=f"{x1 - x0:g}u", l=f"{abs(y1 - y0):g}u"), x0, min(y0, y1))


def switch_row(cell, units, nodes, side):
    """One row of isolated switches with their resistors on the side given (+1 up, -1 down)."""
    switches = []
    for index, (_, width, fingers, gate, gate_length) in enumerate(units):
        transistor = rf_nmos(width, fingers)
        height = transistor.bounding_box()[1][1]
        x = index * PITCH + WELL + MARGIN
        y = 0.0 if side > 0 else TX_TOP - height
        inner = y + height if side > 0 else y
        near = inner + side * (MARGIN + WELL + LEAD)
        switches.append({"x": x, "y": y, "height": height, "inner": inner, "near": near,
                         "gate": gate, "gate_length": gate_length})

        # device in its isolbox
        place(cell, transistor, x, y)
        well_length = DEVICE_WIDTH + 2 * (MARGIN + WELL)
        well_width = height + 2 * (MARGIN + WELL)
        isolbox = device("isolbox", w=f"{well_width:.2f}u", l=f"{well_length:.2f}u", cont_ring="O")
        place(cell, isolbox, x - MARGIN, y - MARGIN)

    far = max(side * switch["near"] for switch in switches) + RETURN_LENGTH + 0.56
    bus = {net: side * (far + 2.0 + number * BUS_PITCH) for number, net in enumerate(BUSES)}

    def riser(x, start, net):
        wire(cell, "Metal2", x, start, x, bus[net])
        via(cell, "Metal1", "Metal2", x, start)
        via(cell, "Metal2", "Metal3", x, bus[net])

    # gate, body and n-well resistors
    for switch in switches:
        centre, near, inner = switch["x"] + DEVICE_WIDTH / 2, switch["near"], switch["inner"]
        feeds = [(centre - 3, switch["gate_length"], switch["gate"], inner - side * 0.86, "Metal2"),
                 (centre, 40, "vss", inner - side * 0.19, "Metal2"),
                 (centre + 3, 40, "vdd", inner + side * (MARGIN + 0.54), "Metal1")]
        for x, length, net, ring, metal in feeds:
            end = resistor(cell, x, near, side, length)
            wire(cell, metal, x, ring, x, near)
            if metal == "Metal2":
                via(cell, "Metal1", "Metal2", x, ring)
                via(cell, "Metal1", "Metal2", x, near)
            riser(x, end, net)

        # The kit's deck reads no well tap under the isolbox marker, so the ring's own contacts
        # leave its n-well floating. An ntap1 just outside the marker, on the n-well resistor's feed,
        # ties it. Its own nBuLay is bridged to the box's to avoid NBL.b.
        edge = inner + side * (MARGIN + WELL + WELL_TAP)
        place(cell, device("ntap1", w="1u", l="1u"), centre + 2.5, edge if side > 0 else edge - 1)
        cell.add(gdstk.rectangle((centre + 2.26, edge - side * 0.65), (centre + 3.74, edge + side * 0.5), layer=NBULAY))

        tap_y = near + side * 12
        tap(cell, centre + 1, tap_y - 0.5, centre + 2, tap_y + 0.5)
        riser(centre + 1.5, tap_y, "vss")

    # node spines in the gaps, with their dc returns
    spines = []
    for index, (_, returned) in enumerate(nodes):
        centre = index * PITCH - GAP / 2
        neighbours = switches[max(0, index - 1):index + 1]
        low = min(switch["y"] + 1.0 for switch in neighbours)
        high = max(switch["y"] + switch["height"] - 1.0 for switch in neighbours)
        stack(cell, "Metal2", "Metal5", centre - SPINE / 2, low, centre + SPINE / 2, high)
        spines.append((centre - SPINE / 2, low, centre + SPINE / 2, high))
        if returned:
            near = side * max(side * switch["near"] for switch in neighbours)
            end = resistor(cell, centre, near, side, RETURN_LENGTH)
            wire(cell, "Metal2", centre, high if side > 0 else low, centre, near, 0.6)
            via(cell, "Metal1", "Metal2", centre, near)
            riser(centre, end, "vss")

    # Source stripes are combed out to the left spine and drain stripes to the right, on the
    # pcell's own Metal2 only. Stripes doubled on Metal3 put 109 fF across each receive series
    # device, which cost 10 dB of isolation in the transmit state.
    for index, switch in enumerate(switches):
        x, source, drain = switch["x"], spines[index][2], spines[index + 1][0]
        for stripe in range(round((switch["height"] - 2.6) / 0.52) + 1):
            y = switch["y"] + 1.3 + 0.52 * stripe
            if stripe % 2 == 0:
                comb, link = (source, x + 0.95), (x + 0.95, x + 1.19)
            else:
                comb, link = (x + 11.33, drain), (x + 11.09, x + 11.33)
            rect(cell, "Metal2", link[0], y, link[1], y + 0.2)
            rect(cell, "Metal2", comb[0], y - 0.25, comb[1], y + 0.45)
    return spines, bus


def inverter(cell, x, bus, side):
    """Gate drive under a row's buses, from its on bus to its off bus."""
    def at(t):
        return bus["vss"] + side * t

    def span(layer, x0, x1, t0, t1):
        rect(cell, layer, x0, min(at(t0), at(t1)), x1, max(at(t0), at(t1)))

    tap(cell, x, at(-0.5), x + 1, at(0.5))
    place(cell, device("nmos", w="1u", l="0.13u", ng=1), x, min(at(1.0), at(2.0)))
    place(cell, device("pmos", w="2u", l="0.13u", ng=1), x, min(at(3.2), at(5.2)))
    place(cell, device("ntap1", w="1u", l="1u"), x, min(at(5.8), at(6.8)))
    span("NWell", x - 0.31, x + 1.12, 2.89, 7.04)

    # shared gate and its contact
    span("GatPoly", x + 0.34, x + 0.47, 2.1, 3.1)
    span("GatPoly", x + 0.225, x + 0.585, 2.45, 2.81)
    span("Cont", x + 0.325, x + 0.485, 2.55, 2.71)
    span("Metal1", x - 1.4, x + 0.555, 2.47, 2.79)
    span("Metal1", x - 1.4, x - 1.1, 2.47, 4.0)
    via(cell, "Metal1", "Metal3", x - 1.25, at(4.0))

    # sources to their taps, drains joined on Metal2
    span("Metal1", x + 0.07, x + 0.27, 0.4, 1.1)
    span("Metal1", x + 0.07, x + 0.27, 5.1, 5.9)
    via(cell, "Metal1", "Metal3", x + 0.5, at(0.0))
    via(cell, "Metal1", "Metal3", x + 0.5, at(6.3))
    via(cell, "Metal1", "Metal2", x + 0.64, at(1.5))
    via(cell, "Metal1", "Metal2", x + 0.64, at(4.2))
    span("Metal2", x + 0.44, x + 0.84, 1.5, 4.2)
    via(cell, "Metal2", "Metal3", x + 0.64, at(2.0))


def rise(cell, x0, x1, low, high, spans):
    """Carry an rf spine's Metal2 to Metal5 on from low to high. Cuts go only where the
    row's own spines (spans, in y) have none, a cut's width away from them."""
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        rect(cell, layer, x0, low, x1, high)
    edges = [low] + [y for span in sorted(spans) for y in (span[0] - CUT_GAP, span[1] + CUT_GAP)] + [high]
    for start, end in zip(edges[::2], edges[1::2]):
        if end - start > 0.5:
            stack(cell, "Metal2", "Metal5", x0, start, x1, end)


def shunt_return(cell, rx_vss, tx_vss, east):
    """Plate from the receive shunt's vss spine to the east edge, where the vss pin is.
    The transmit shunt's vss spine is carried up into it. Metal2 and Metal4 stop at the
    vss riser, clear of the vdd riser beside it."""
    inner = east - VDD_RISER - 1.0
    for layer, end in (("Metal2", inner), ("Metal3", east), ("Metal4", inner)):
        rect(cell, layer, rx_vss[0], RETURN_BOTTOM, end, RETURN_TOP)
    stack(cell, "Metal2", "Metal5", rx_vss[2] + CUT_GAP, RETURN_BOTTOM, inner, RETURN_TOP)
    stack(cell, "Metal5", "TopMetal1", rx_vss[0], RETURN_BOTTOM, east, RETURN_TOP)
    rise(cell, tx_vss[0], tx_vss[2], tx_vss[1], RETURN_BOTTOM + 1.0, [(tx_vss[1], tx_vss[3]), (RETURN_BOTTOM, RETURN_TOP)])
    return (RETURN_BOTTOM + RETURN_TOP) / 2


def upper_return(cell, rx_vss, east):
    """Second strip of the return plate, past a slit, joined across it at both ends. Its
    west join meets the plate only, clear of the spine."""
    inner = east - VDD_RISER - 1.0
    low = RETURN_TOP + RETURN_SLIT
    for layer, end in (("Metal2", inner), ("Metal3", east), ("Metal4", inner)):
        rect(cell, layer, rx_vss[0], low, end, RETURN_HIGH)
        rect(cell, layer, end - RETURN_JOIN, RETURN_TOP, end, low)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        rect(cell, layer, rx_vss[0], RETURN_TOP, rx_vss[0] + RETURN_JOIN, low)
    for layer in ("Metal5", "TopMetal1"):
        rect(cell, layer, east - RETURN_JOIN, RETURN_TOP, east, low)
    stack(cell, "Metal2", "Metal5", rx_vss[0], low, inner, RETURN_HIGH)
    stack(cell, "Metal5", "TopMetal1", rx_vss[0], low, east, RETURN_HIGH)


def draw():
    cell = gdstk.Cell("trx_switch")
    rx_spines, rx_bus = switch_row(cell, RX_ROW, RX_NODES, 1)
    tx_spines, tx_bus = switch_row(cell, TX_ROW, TX_NODES, -1)
    west = rx_spines[0][0]

    # substrate ties between the rows, fed from both vss spines
    rx_vss, tx_vss = rx_spines[-1], tx_spines[-1]
    tap(cell, west, CHANNEL_TAP[0], tx_vss[2], CHANNEL_TAP[1])
    channel = sum(CHANNEL_TAP) / 2
    for spine, bus in ((rx_vss, rx_bus), (tx_vss, tx_bus)):
        centre = (spine[0] + spine[2]) / 2
        wire(cell, "Metal2", centre, channel, centre, bus["vss"], 0.6)
        via(cell, "Metal1", "Metal2", centre, channel)
        via(cell, "Metal2", "Metal3", centre, bus["vss"])

    # gate drive east of each row, supplies joined down the east side
    inverter(cell, rx_vss[2] + 3, rx_bus, 1)
    inverter(cell, tx_vss[2] + 3, tx_bus, -1)
    east = tx_vss[2] + 11
    for net, x in (("vss", east - 4), ("vdd", east - 2)):
        rect(cell, "Metal4", x - 0.5, tx_bus[net], x + 0.5, rx_bus[net])
        via(cell, "Metal3", "Metal4", x, tx_bus[net])
        via(cell, "Metal3", "Metal4", x, rx_bus[net])
    for bus in (rx_bus, tx_bus):
        for y in bus.values():
            rect(cell, "Metal3", west, y - BUS_WIDTH / 2, east, y + BUS_WIDTH / 2)

    # rf ports on TopMetal2: ant west, rx north, tx south
    (_, bottom), (_, top) = cell.bounding_box()
    bottom, top = bottom - 1, top + 1
    # The spines carry the arms' current up to TopMetal2 through Via2 to Via4 of 9 ohm a
    # cut, so each is carried on past its row for more cuts. Past the row, TopMetal1 doubles
    # each trunk only near its spine, for more TopVia2 cuts, since along the trunk it would
    # load the port.
    rx_high = rx_spines[0][3] + RISE_REACH
    ant_spine, rx_spine, tx_spine = rx_spines[0], rx_spines[2], tx_spines[3]
    rise(cell, ant_spine[0], ant_spine[2], tx_spines[0][1], rx_high, [spine[1::2] for spine in (ant_spine, tx_spines[0])])
    stack(cell, "Metal5", "TopMetal2", west - 1, tx_spines[0][1], ant_spine[2] + ANT_OVERHANG, rx_high)
    ant = (ant_spine[0] + ant_spine[2]) / 2

    rx_low = tx_spines[2][3] + CHANNEL_REACH
    rise(cell, rx_spine[0], rx_spine[2], rx_low, rx_high, [rx_spine[1::2]])
    stack(cell, "Metal5", "TopMetal2", rx_spine[0], rx_low, rx_spine[2], rx_high)
    rx = (rx_spine[0] + rx_spine[2]) / 2
    row_edge = rx_spine[3] + 1.0
    rect(cell, "TopMetal2", rx - TRUNK / 2, row_edge, rx + TRUNK / 2, top)
    rect(cell, "TopMetal1", rx - TRUNK / 2, row_edge, rx + TRUNK / 2, rx_high + TRUNK_FEED)
    stack(cell, "TopMetal1", "TopMetal2", rx - TRUNK / 2, rx_high + CUT_GAP, rx + TRUNK / 2, rx_high + TRUNK_FEED)

    tx_low, tx_high = tx_spine[1] - RISE_REACH, rx_spines[3][1] - CHANNEL_REACH
    rise(cell, tx_spine[0], tx_spine[2], tx_low, tx_high, [tx_spine[1::2]])
    stack(cell, "Metal5", "TopMetal2", tx_spine[0], tx_low, tx_spine[2], tx_high)
    tx = (tx_spine[0] + tx_spine[2]) / 2
    row_edge = tx_spine[1] - 1.0
    rect(cell, "TopMetal2", tx - TRUNK / 2, bottom, tx + TRUNK / 2, row_edge)
    rect(cell, "TopMetal1", tx - TRUNK / 2, tx_low - TRUNK_FEED, tx + TRUNK / 2, row_edge)
    stack(cell, "TopMetal1", "TopMetal2", tx - TRUNK / 2, tx_low - TRUNK_FEED, tx + TRUNK / 2, tx_low - CUT_GAP)
    vss_y = shunt_return(cell, rx_vss, tx_vss, east)
    upper_return(cell, rx_vss, east)

    label(cell, "TopMetal2", "ant", west - 0.5, channel)
    label(cell, "TopMetal2", "rx", rx, top - 0.5)
    label(cell, "TopMetal2", "tx", tx, bottom + 0.5)
    label(cell, "Metal3", "rx_on", east - 0.3, rx_bus["on"])
    label(cell, "Metal3", "tx_on", east - 0.3, tx_bus["on"])
    label(cell, "Metal3", "vdd", east - 0.3, rx_bus["vdd"])
    label(cell, "Metal3", "vss", east - 0.3, vss_y)
    return cell


if __name__ == "__main__":
    write(draw(), sys.argv[1])
