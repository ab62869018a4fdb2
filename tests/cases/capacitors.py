import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from devices import device, label, place, rect, write  # noqa: E402

PLATE = 40.0
MIM = "10u"

top = gdstk.Cell("capacitors")
place(top, device("cmim", w=MIM, l=MIM), 0, 0)
place(top, device("ptap1", w="1u", l="1u"), -5, 0)
rect(top, "Metal1", 20, 0, 20 + PLATE, PLATE)

label(top, "TopMetal1", "top", 5, 5)
label(top, "Metal5", "bottom", -0.3, -0.3)
label(top, "Metal1", "plate", 20 + PLATE / 2, PLATE / 2)
label(top, "Metal1", "vss", -4.5, 0.5)
write(top, sys.argv[1])
