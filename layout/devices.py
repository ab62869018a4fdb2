"""Kit devices and layers for the gdstk drawings."""
import hashlib
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "gds" / "pcells"

# (layer, datatype) of drawing; labels go on datatype 25 of the same metal
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LABEL_DATATYPE = 25

_loaded = {}


def device(kind, **params):
    """The kit's PCell KIND with PARAMS, as a gdstk cell (generated once per size)."""
    text = " ".join(f"{key}={value}" for key, value in sorted(params.items()))
    digest = hashlib.sha1(f"{kind} {text}".encode()).hexdigest()[:10]
    name = f"{kind}_{digest}"
    if name in _loaded:
        return _loaded[name]

    path = CACHE / f"{name}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("devices.py: PYTHON_EXE is not set (it needs the klayout module)")
        # written under a private name first, so that drawings run side by side never
        # read a half-written file
        partial = path.with_name(f"{name}.{os.getpid()}.partial.gds")
        command = [python, str(Path(__file__).with_name("pcell.py")), str(partial), kind]
        command += [f"{key}={value}" for key, value in sorted(params.items())]
        # the kit's PCell library writes its preprocessed modules under the temporary
        # folder by fixed names, so each generation gets a folder of its own
        with tempfile.TemporaryDirectory() as private:
            subprocess.run(command, check=True, env={**os.environ, "TMPDIR": private})
        library = gdstk.read_gds(str(partial))
        library.rename_cell(library.top_level()[0], name)
        library.write_gds(str(partial))
        os.replace(partial, path)

    library = gdstk.read_gds(str(path))
    cells = [cell for cell in library.cells if cell.name == name]
    if len(cells) != 1:
        sys.exit(f"devices.py: {path} holds no cell {name}")
    _loaded[name] = cells[0]
    return cells[0]


def bounds(cell, layer=None):
    """Bounding box of CELL, or of its shapes on LAYER, as ((x0, y0), (x1, y1))."""
    if layer is None:
        return cell.bounding_box()
    number, datatype = LAYERS[layer]
    shapes = [p for p in cell.get_polygons(layer=number, datatype=datatype)]
    if not shapes:
        return None
    xs = [x for p in shapes for x, _ in p.points]
    ys = [y for p in shapes for _, y in p.points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    """Port label on LAYER's label datatype; (x, y) must lie on a shape of that net."""
    number, _ = LAYERS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL_DATATYPE))


def place(cell, child, x, y, rotation=0, x_reflection=False):
    reference = gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection)
    cell.add(reference)
    return reference


def write(cell, path):
    """Write CELL and everything under it to PATH."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
