import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import device, label, place, rect, write  # noqa: E402
from trx_switch import stack  # noqa: E402

# device sizes in um, as in circuits/supply_decap.sp
CAP = 66
COLUMNS, ROWS = 3, 2
RDAMP = (10, 7.2)

CAP_GAP = 4.0             # between mim plates
PLATE_MARGIN = 0.6        # metal5 bottom plate past the mim
RESISTOR_GAP = 8.0        # rsil body to the bottom plates
TAP_GAP = 1.5             # rsil head to its substrate tie


def um(value):
    return f"{value:g}u"


def draw():
    cell = gdstk.Cell("supply_decap")
    pitch = CAP + CAP_GAP
    width, height = COLUMNS * pitch - CAP_GAP, ROWS * pitch - CAP_GAP

    # bank: bottom plates joined on one Metal5 sheet (damp), top plates on one TopMetal1 sheet (vdd)
    unit = device("cmim", w=um(CAP), l=um(CAP))
    for column in range(COLUMNS):
        for row in range(ROWS):
            place(cell, unit, column * pitch, row * pitch)
    rect(cell, "Metal5", -PLATE_MARGIN, -PLATE_MARGIN, width + PLATE_MARGIN, height + PLATE_MARGIN)
    rect(cell, "TopMetal1", 0.39, 0.39, width - 0.39, height - 0.39)

    # damping resistor west of the bank, damp end down, vss end up to its tie
    left = -PLATE_MARGIN - RESISTOR_GAP - RDAMP[0]
    bottom = height / 2 - RDAMP[1] / 2
    place(cell, device("rsil", w=um(RDAMP[0]), l=um(RDAMP[1]), b=0), left, bottom)
    right = left + RDAMP[0]
    rect(cell, "Metal1", left + 0.02, bottom - 4.0, right - 0.02, bottom - 0.07)
    stack(cell, "Metal1", "Metal5", left + 0.02, bottom - 4.0, right - 0.02, bottom - 1.0)
    rect(cell, "Metal5", left + 0.02, bottom - 4.0, 0.0, bottom - 1.0)

    head = bottom + RDAMP[1] + 0.07
    tap = head + 0.26 + TAP_GAP
    place(cell, device("ptap1", w=um(RDAMP[0]), l="1u"), left, tap)
    rect(cell, "Metal1", left + 0.02, head, right - 0.02, tap + 1.0)

    label(cell, "TopMetal1", "vdd", width / 2, height / 2)
    label(cell, "Metal1", "vss", (left + right) / 2, tap + 0.5)
    return cell


if __name__ == "__main__":
    cell = draw()
    write(cell, sys.argv[1])
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"supply_decap: {right - left:.2f} x {top - bottom:.2f} um, {(right - left) * (top - bottom):.0f} um2")
