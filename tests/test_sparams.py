import numpy as np
import pytest
import skrf

from benches.post import sparams


def two_port(tmp_path, frequency, s11, s21, s12, s22, name="chain"):
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
    network.write_touchstone(str(tmp_path / name))
    return tmp_path / f"{name}.s2p"


FREQUENCY = np.linspace(0.1e9, 40e9, 400)


def test_known_gain_and_match(tmp_path, capsys):
    path = two_port(tmp_path, FREQUENCY, 0.1, 0.5, 0.01, 0.2)
    assert sparams.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["s21_db"]) == pytest.approx(-6.02, abs=0.01)
    assert float(printed["s11_max_db"]) == pytest.approx(-20.0, abs=0.01)


def test_s21_is_taken_at_10_ghz():
    s21 = np.where(np.abs(FREQUENCY - 10e9) < 0.2e9, 4.0, 1.0)
    found = sparams.figures(FREQUENCY, np.stack([np.stack([0 * s21, 0 * s21], -1), np.stack([s21, 0 * s21], -1)], 1))
    assert found["s21_db"] == pytest.approx(20 * np.log10(4.0), abs=0.2)


@pytest.mark.parametrize("rising", [True, False])
def test_s11_worst_in_band_either_order(rising):
    ramp = np.interp(FREQUENCY, [8e9, 12e9], [0.1, 0.3] if rising else [0.3, 0.1])
    outside = (FREQUENCY < 8e9) | (FREQUENCY > 12e9)
    ramp[outside] = 0.9
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0] = ramp, 2.0
    assert sparams.figures(FREQUENCY, s)["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=0.05)


def test_mu_uses_port_one():
    s = np.zeros((1, 2, 2), complex)
    s[0] = [[0.8, 0.0], [3.0, 0.5]]
    assert sparams.mu(s)[0] == pytest.approx(2.0)


def test_mu_below_one_with_strong_feedback():
    s = np.zeros((1, 2, 2), complex)
    s[0] = [[0.0, 0.5], [4.0, 0.0]]
    assert sparams.mu(s)[0] == pytest.approx(0.5)


@pytest.mark.parametrize("worst_first", [True, False])
def test_mu_min_either_order(worst_first):
    s22 = np.interp(FREQUENCY, [FREQUENCY[0], FREQUENCY[-1]], [0.9, 0.2] if worst_first else [0.2, 0.9])
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 1, 1] = 0.3, 3.0, s22
    assert sparams.figures(FREQUENCY, s)["mu_min"] == pytest.approx(1 / 0.9, rel=1e-3)


def test_missing_file_fails(tmp_path):
    assert sparams.main([str(tmp_path / "absent.s2p")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0 0.5 0 0.01 0 nan 0\n2e9 0.1 0 0.5 0\n")
    assert sparams.main([str(path)]) == 1


def test_sweep_that_misses_the_band_fails(tmp_path):
    path = two_port(tmp_path, np.linspace(0.1e9, 5e9, 50), 0.1, 0.5, 0.01, 0.2)
    assert sparams.main([str(path)]) == 1
