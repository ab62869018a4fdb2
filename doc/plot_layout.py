import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("plot_layout.py: PYTHON_EXE is not set (it needs the klayout module)")
    os.execv(python, [python, __file__, *sys.argv[1:]])

ROOT = Path(__file__).resolve().parent.parent
CELL = "komet_rx_core"
SIZE = (1600, 1000)
OUTLINE = (1000, 0)

# drawn layers, bottom up: name, (layer, datatype), colour
LAYERS = [
    ("NWell", (31, 0), 0xb0d0b0),
    ("Activ", (1, 0), 0x40a040),
    ("GatPoly", (5, 0), 0xd04040),
    ("Metal1", (8, 0), 0x4060e0),
    ("Metal2", (10, 0), 0xc060c0),
    ("Metal3", (30, 0), 0x30b0b0),
    ("Metal4", (50, 0), 0xd0a030),
    ("Metal5", (67, 0), 0x808080),
    ("MIM", (36, 0), 0xe08060),
    ("TopMetal1", (126, 0), 0x905030),
    ("TopMetal2", (134, 0), 0xe0c000),
]


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "gds" / f"{CELL}.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / f"{CELL}.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    layout = view.cellview(0).layout()
    top = layout.cell(CELL)
    view.select_cell(top.cell_index(), 0)

    # the pcells' own texts would crowd the picture
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            cell.shapes(index).clear(db.Shapes.STexts)

    # block outlines with their names, on a layer of their own
    outline = layout.layer(*OUTLINE)
    for instance in top.each_inst():
        box = instance.bbox()
        top.shapes(outline).insert(box)
        name = instance.cell.name
        top.shapes(outline).insert(db.Text(name, db.Trans(box.left + 1500, box.top - 5500), 4000, 2))

    view.clear_layers()
    for name, (number, datatype), colour in LAYERS + [("blocks", OUTLINE, 0x000000)]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 1 if name == "blocks" else 0
        node.transparent = name != "blocks"
        node.width = 2 if name == "blocks" else 0
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "2")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *SIZE)
    print(f"{png}: {CELL} from {gds}, drawn by KLayout {db.__version__}")


if __name__ == "__main__":
    main(sys.argv)
