import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import returns  # noqa: E402


@pytest.fixture(scope="module")
def kit():
    return returns.Kit()


def test_kit_values(kit):
    assert kit.sheet["Metal2"] == pytest.approx(0.088)
    assert kit.sheet["TopMetal2"] == pytest.approx(0.011)
    assert kit.cut["Via1"] == pytest.approx(9.0)
    assert kit.thickness["TopMetal1"] == pytest.approx(2.0)
    assert kit.bottom["Metal3"] - kit.bottom["Metal2"] == pytest.approx(1.03)


def test_bar_near_a_tenth_of_a_nanohenry():
    # 100 um of 2 um Metal2, thickness 0.49 um
    assert returns.bar_inductance(100, 2, 0.49) == pytest.approx(0.0978, rel=0.02)


def test_self_distance_of_a_rectangle():
    section = (0, 2, 0, 0.49)
    assert returns.mean_distance(section, section) == pytest.approx(0.2235 * 2.49, rel=0.01)


def test_mutual_of_two_bars_against_closed_form():
    length, distance = 100.0, 10.0
    ratio = length / distance
    by_hand = 0.2e-3 * length * (math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)
    assert by_hand == pytest.approx(0.04187, rel=1e-3)
    thin = 0.01
    first = (0, thin, 0, thin)
    second = (distance, distance + thin, 0, thin)
    assert returns.bar_mutual(length, first, second) == pytest.approx(by_hand, rel=0.01)


def test_wide_stacked_pair_against_parallel_plates():
    length, width, height = 1000.0, 50.0, 1.0
    signal = (0, width, 0, 0.1)
    ground = (0, width, height, height + 0.1)
    plates = returns.MU0_NH_PER_UM * height * length / width
    assert returns.pair_inductance(length, signal, ground) == pytest.approx(plates, rel=0.15)


def test_stacked_pair_beats_either_bar(kit):
    alone = {"layers": ["Metal4"], "length": 104, "width": 20}
    paired = dict(alone, beside={"layers": ["Metal3"], "width": 20})
    assert returns.segment_inductance(kit, paired) < 0.2 * returns.segment_inductance(kit, alone)


def test_resistance_summed_by_hand(kit):
    path = {"name": "hand", "segments": [
        {"layers": ["Metal2"], "length": 100, "width": 2, "cuts": {"Via1": 4}},
        {"layers": ["TopMetal2"], "length": 10, "width": 5},
        {"layers": ["Metal2", "Metal3"], "length": 10, "width": 1},
    ]}
    by_hand = 0.088 * 50 + 9.0 / 4 + 0.011 * 2 + 0.088 * 10 / 2
    resistance, _ = returns.estimate(kit, path)
    assert resistance == pytest.approx(by_hand, rel=1e-6)


def test_parallel_copies_divide(kit):
    one = {"name": "one", "segments": [{"layers": ["Metal2"], "length": 20, "width": 1, "cuts": {"Via2": 2}}]}
    eight = {"name": "eight", "segments": [dict(one["segments"][0], parallel=8)]}
    assert returns.estimate(kit, eight)[0] == pytest.approx(returns.estimate(kit, one)[0] / 8)


def test_unknown_layer_fails(kit):
    path = {"name": "bad", "segments": [{"layers": ["Metal9"], "length": 10, "width": 1}]}
    with pytest.raises(ValueError, match="Metal9"):
        returns.estimate(kit, path)


def test_unknown_cut_fails(kit):
    path = {"name": "bad", "segments": [{"layers": ["Metal2"], "length": 10, "width": 1, "cuts": {"Via9": 3}}]}
    with pytest.raises(ValueError, match="Via9"):
        returns.estimate(kit, path)


def test_negative_length_fails(kit):
    path = {"name": "bad", "segments": [{"layers": ["Metal2"], "length": -5, "width": 1}]}
    with pytest.raises(ValueError, match="length"):
        returns.estimate(kit, path)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.tech"):
        returns.Kit(tech=tmp_path / "absent.tech")


def test_garbled_tech_file_fails(tmp_path):
    garbled = tmp_path / "garbled.tech"
    garbled.write_text("tech\n format 35\nend\nextract\n style ngspice\n resist metal2 eighty-eight\nend\n")
    with pytest.raises(ValueError):
        returns.Kit(tech=garbled)


def test_script_fails_without_the_kit(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "returns.py")], capture_output=True, text=True,
                          env={"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"}, timeout=60)
    assert done.returncode != 0
    assert "does not exist" in done.stderr


def test_table_names_every_path():
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "returns.py")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert "estimates" in done.stdout
    for path in returns.PATHS:
        assert path["name"] in done.stdout


def test_record_run_finds_every_path_it_inserts():
    sys.path.insert(0, str(ROOT / "benches" / "returns"))
    import run_returns
    names = {path["name"] for path in returns.PATHS}
    for place, listed in run_returns.PLACES.items():
        assert set(listed) <= names, place


def test_paths_over_their_limit_are_marked(kit):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "returns.py")], capture_output=True, text=True, timeout=60)
    rows = {line[:36].strip(): line for line in done.stdout.splitlines()}
    for path in returns.PATHS:
        resistance, inductance = returns.estimate(kit, path)
        held = resistance if path.get("counted_in") else returns.impedance(resistance, inductance)
        assert (" over " in rows[path["name"]]) == (held > path["limit"]), path["name"]


def test_names_are_unique():
    names = [path["name"] for path in returns.PATHS]
    assert len(names) == len(set(names))


def _shapes(cell, layer):
    from devices import LAYERS
    number, datatype = LAYERS[layer]
    return cell.get_polygons(layer=number, datatype=datatype)


def _centres_in(shapes, x0, y0, x1, y1):
    count = 0
    for shape in shapes:
        (left, bottom), (right, top) = shape.bounding_box()
        if x0 < (left + right) / 2 < x1 and y0 < (bottom + top) / 2 < y1:
            count += 1
    return count


def test_lna_emitter_cuts_follow_the_drawing():
    import lna
    cell = lna.draw()
    path = next(path for path in returns.PATHS if path["name"] == "lna, emitters to e1")
    listed = path["segments"][0]["cuts"]

    # first main device of the upper row, its emitter at (3.35, 0)
    left = lna.NPN_LEFT - 0.975 + 0.2
    right = left + returns.EMITTER
    reaches = {"Via2": lna.EMITTER_FILL[1], "Via3": lna.EMITTER_REACH, "Via4": lna.VIA4_REACH}
    for cut, reach in reaches.items():
        drawn = _centres_in(_shapes(cell, cut), left, -lna.EMITTER_EDGE, right, reach)
        assert drawn == listed[cut], cut


def test_return_plate_has_both_strips():
    import gdstk
    import trx_switch
    cell = trx_switch.draw()
    (_, _), (east, _) = cell.bounding_box()
    middle = east - 20.0
    upper = (trx_switch.RETURN_TOP + trx_switch.RETURN_SLIT + trx_switch.RETURN_HIGH) / 2
    slit = trx_switch.RETURN_TOP + trx_switch.RETURN_SLIT / 2
    for layer in ("Metal3", "Metal5", "TopMetal1"):
        shapes = _shapes(cell, layer)
        assert any(gdstk.inside([(middle, upper)], shape)[0] for shape in shapes), layer
        assert not any(gdstk.inside([(middle, slit)], shape)[0] for shape in shapes), layer
    plate = next(path for path in returns.PATHS if path["name"] == "switch, receive shunt to vss")["segments"][-1]
    assert plate["width"] == pytest.approx(2 * (trx_switch.RETURN_TOP - trx_switch.RETURN_BOTTOM))
