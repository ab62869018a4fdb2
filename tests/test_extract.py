import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EXTRACT = ROOT / "layout" / "extract.py"

# Metal1 over field oxide in the kit's Magic extraction rules
METAL1_AF_PER_UM2 = 35.0
PLATE_UM = 40.0


def extract(cell, gds, schematic, out):
    return subprocess.run([sys.executable, str(EXTRACT), cell, str(gds), str(schematic), str(out)],
                          capture_output=True, text=True, timeout=300)


def test_known_capacitors(tmp_path):
    gds, out = tmp_path / "capacitors.gds", tmp_path / "capacitors.spice"
    subprocess.run([sys.executable, str(CASES / "capacitors.py"), str(gds)], check=True, timeout=300)
    done = extract("capacitors", gds, CASES / "capacitors.sp", out)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* capacitors, extracted by")
    assert lines[1] == ".subckt capacitors top bottom plate vss"

    mims = [line.split() for line in lines if " cap_cmim " in line]
    assert len(mims) == 1 and mims[0][1:3] == ["top", "bottom"]
    sizes = dict(word.split("=") for word in mims[0][4:])
    assert float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u")) == 100.0

    # the plate's area term, with up to a quarter more for its edges
    plate = sum(float(words[3]) for words in map(str.split, lines) if words[0].startswith("c") and "plate" in words[1:3])
    area = PLATE_UM ** 2 * METAL1_AF_PER_UM2 * 1e-18
    assert area < plate < 1.25 * area


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "capacitors.spice"
    done = extract("capacitors", tmp_path / "absent.gds", CASES / "capacitors.sp", out)
    assert done.returncode != 0
    assert re.search(r"absent\.gds does not exist", done.stderr)
    assert not out.exists()
