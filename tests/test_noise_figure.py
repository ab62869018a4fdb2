import math
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.post import noise_figure

CASES = Path(__file__).parent / "cases"


def listing(**densities):
    lines = [f"onoise_{name} = {value:.6e}" for name, value in densities.items()]
    total = math.sqrt(sum(value ** 2 for value in densities.values()))
    return "frequency = 1.0e10\n" + "\n".join(lines) + f"\nonoise_spectrum = {total:.6e}\n"


def run_attenuator(tmp_path, celsius):
    deck = (CASES / "attenuator.sp").read_text().replace("{temperature}", str(celsius))
    (tmp_path / "attenuator.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "attenuator.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]
    return tmp_path / "noise.txt"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
@pytest.mark.parametrize("celsius, expected", [(85, 3.49), (-40, 2.56)])
def test_matched_attenuator_through_ngspice(tmp_path, capsys, celsius, expected):
    path = run_attenuator(tmp_path, celsius)
    assert noise_figure.main([str(path), "--source", "rs", "--temp", str(celsius)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["nf_db"]) == pytest.approx(expected, abs=0.01)


def test_source_noise_is_scaled_to_290_kelvin():
    # a lossless chain at 290 K reads 0 dB; the same excess at 580 K counts half as much
    text = listing(rs=1.0, **{"r.x1.r1": 1.0})
    figure_290, _ = noise_figure.noise_figure(noise_figure.read(text), "rs", 290.0)
    figure_580, _ = noise_figure.noise_figure(noise_figure.read(text), "rs", 580.0)
    assert figure_290 == pytest.approx(10 * math.log10(2.0), abs=1e-4)
    assert figure_580 == pytest.approx(10 * math.log10(3.0), abs=1e-4)


def test_parts_of_a_device_are_not_counted_twice():
    text = listing(rs=1.0, **{"r.x1.r1": 1.0}) + "onoise_r.x1.r1_thermal = 1.0\nonoise_rs_thermal = 1.0\n"
    totals = noise_figure.device_totals(noise_figure.read(text))
    assert sorted(totals) == ["r.x1.r1", "rs"]


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_block_shares_either_order(first, second):
    values = noise_figure.read(listing(rs=1.0, **{"q.xdut.xlna.xq1.q1": first, "r.xdut.xgain.r1": second}))
    _, totals = noise_figure.noise_figure(values, "rs", 300.0)
    found = noise_figure.shares(totals, "rs", 2)
    assert found["xdut_xlna"] == pytest.approx(100 * first ** 2 / (first ** 2 + second ** 2))
    assert found["xdut_xgain"] == pytest.approx(100 * second ** 2 / (first ** 2 + second ** 2))


def test_missing_file_fails(tmp_path):
    assert noise_figure.main([str(tmp_path / "absent.txt"), "--source", "rs", "--temp", "27"]) == 1


@pytest.mark.parametrize("text", [
    "frequency = 1e10\nonoise_rs = 1e-9\n",
    "frequency = 1e10\nonoise_rs = 1e-9\nonoise_spectrum = banana\n",
    "frequency = 1e10\nno equals sign here\nonoise_spectrum = 1e-9\n",
    "onoise_rs = 1e-9\nonoise_r.x1.r1 = 1e-9\nonoise_spectrum = 3e-9\n",
    "onoise_r.x1.r1 = 1e-9\nonoise_spectrum = 1e-9\n",
])
def test_garbled_listing_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    assert noise_figure.main([str(path), "--source", "rs", "--temp", "27"]) == 1
