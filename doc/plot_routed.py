import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("plot_routed.py: PYTHON_EXE is not set (it needs the klayout module)")
    os.execv(python, [python, __file__, *sys.argv[1:]])

ROOT = Path(__file__).resolve().parent.parent
CELL = "komet_rx_seq"
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / CELL / "base" / "6_final.gds"
SIZE = (1000, 1000)
MARGIN_UM = 8
LIMIT_BYTES = 200_000

# drawn layers, bottom up: name, (layer, datatype), colour, filled
LAYERS = [
    ("NWell", (31, 0), 0xd8e8d8, True),
    ("Activ", (1, 0), 0x60b060, True),
    ("GatPoly", (5, 0), 0xd04040, True),
    ("Metal1", (8, 0), 0x4060e0, True),
    ("Metal2", (10, 0), 0xc060c0, True),
    ("Metal3", (30, 0), 0x30b0b0, True),
    ("Metal4", (50, 0), 0xd0a030, True),
    ("Metal5", (67, 0), 0x606060, True),
    ("TopMetal1", (126, 0), 0x905030, False),
    ("TopMetal2", (134, 0), 0xe0c000, False),
    ("boundary", (189, 4), 0x000000, False),
    ("Metal2 pins", (10, 25), 0x000000, False),
    ("Metal3 pins", (30, 25), 0x000000, False),
]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "seq_routed.png"
    if not gds.is_file():
        sys.exit(f"plot_routed.py: no {gds} (run flow/run_flow.sh first)")
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    top = layout.cell(CELL)
    if top is None:
        sys.exit(f"plot_routed.py: {gds} has no cell {CELL}")
    view.select_cell(top.cell_index(), 0)

    # only the macro's own pin names are printed
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)

    view.clear_layers()
    for name, (number, datatype), colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        node.transparent = filled
        node.width = 0 if filled else 1
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-font", "2")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(MARGIN_UM, MARGIN_UM))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *SIZE)

    size = png.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"plot_routed.py: {png} is {size} bytes, over {LIMIT_BYTES}")
    print(f"{png}: {CELL} from {gds}, {size} bytes, drawn by KLayout {db.__version__}")


if __name__ == "__main__":
    main(sys.argv)
