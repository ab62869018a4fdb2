import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.post import loop_gain

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, load=10e3):
    """Return ratio of the known loop in cases/known_loop.sp."""
    s = 2j * np.pi * frequency
    r1 = 1 / (1 / 1e3 + 1 / load)
    return (10e-3 * 1e3 / (1 + s * 1e3 * 1.59155e-9)) * (10e-3 * r1 / (1 + s * r1 * 15.9155e-12))


def analytic_margin():
    frequency = np.logspace(4, 10.3, 200001)
    ratio = two_pole(frequency)
    index = np.argmax(np.abs(ratio) < 1)
    return 180 + np.degrees(np.unwrap(np.angle(ratio)))[index]


def test_known_loop_through_the_probe(tmp_path, capsys):
    subprocess.run(["ngspice", "-b", str(CASES / "known_loop.sp")], cwd=tmp_path, check=True,
                   capture_output=True)
    assert loop_gain.main([str(tmp_path / "loop.txt")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_margin_deg"]) == pytest.approx(analytic_margin(), abs=0.5)
    assert float(figures["loop_gain_db"]) == pytest.approx(39.13, abs=0.05)
    assert float(figures["unity_mhz"]) == pytest.approx(7.51, rel=0.01)


def test_margin_of_a_known_ratio():
    frequency = np.logspace(4, 10, 601)
    margin, unity = loop_gain.margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(analytic_margin(), abs=0.5)
    assert unity == pytest.approx(7.51e6, rel=0.01)


def test_positive_feedback_is_refused():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(loop_gain.Refused):
        loop_gain.margin(frequency, -two_pole(frequency))


def test_gain_below_unity_is_refused():
    frequency = np.logspace(4, 10, 601)
    with pytest.raises(loop_gain.Refused):
        loop_gain.margin(frequency, two_pole(frequency) / 1000)


@pytest.mark.parametrize("order", [(30.0, 70.0), (70.0, 30.0)])
def test_the_lowest_of_two_crossings_counts(order):
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    magnitude = np.array([10, 0.1, 10, 10, 0.1, 0.1])
    first, second = order
    phase = np.radians(np.array([-10, first - 180, -100, -100, second - 180, second - 180]))
    # each crossing sits at the halfway point in log magnitude of its pair, so the phase
    # there is the mean of the pair's phases
    margin, _ = loop_gain.margin(frequency, magnitude * np.exp(1j * phase))
    expected = min(180 + (-10 + first - 180) / 2, 180 + (-100 + second - 180) / 2)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_missing_file_fails(tmp_path):
    assert loop_gain.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency v_voltage v_voltage\n1e4 0.1 oops\n")
    assert loop_gain.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    rows = "\n".join(f"{f} 0.1 0 0.2 0" for f in np.logspace(4, 6, 20))
    path.write_text("frequency v_voltage v_voltage i_voltage i_voltage\n" + rows + "\n")
    assert loop_gain.main([str(path)]) == 1
