"""Write one of the kit's PCells to its own GDS file.

Run with $PYTHON_EXE, which has the klayout module:
    pcell.py OUT.gds DEVICE [name=value ...]
The top cell takes the file's stem as its name.
"""
import os
import sys
from pathlib import Path


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: pcell.py OUT.gds DEVICE [name=value ...]")
    out, device = Path(argv[1]), argv[2]
    params = dict(item.split("=", 1) for item in argv[3:])
    for key, value in params.items():
        if value.lstrip("-").isdigit():
            params[key] = int(value)

    python = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [python, python + "/pycell4klayout-api/source/python"]
    import klayout.db as db
    import klayout.tl
    # the rf PCells log through pya.Logger, which lives in klayout.tl
    db.Logger = klayout.tl.Logger
    sys.modules["pya"] = db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcell.py: no device {device} in SG13_dev")
    top = layout.create_cell(out.stem)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    for index in list(layout.each_top_cell()):
        if index != top.cell_index():
            layout.delete_cell(index)
    if top.bbox().empty():
        sys.exit(f"pcell.py: {device} {params} drew nothing")

    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)


if __name__ == "__main__":
    main(sys.argv)
