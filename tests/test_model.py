import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from benches.model import run_model
from model import komet_rx_model as model

CASES = Path(__file__).parent / "cases"
T0 = 290.0


def attenuator(frequency, loss_db, kelvin):
    """A matched resistive pi attenuator, built as a nodal circuit."""
    k = 10 ** (loss_db / 20)
    shunt = model.Z0 * (k + 1) / (k - 1)
    series = model.Z0 * (k * k - 1) / (2 * k)
    omega = 2 * np.pi * frequency.f
    circuit = model.Nodal(["in", "out"], omega)
    circuit.thermal("in", None, 1 / shunt, kelvin)
    circuit.thermal("in", "out", 1 / series, kelvin)
    circuit.thermal("out", None, 1 / shunt, kelvin)
    return model.from_admittance(frequency, *circuit.two_port("in", "out"))


def test_matched_attenuator_noise_figure_is_its_loss():
    frequency = skrf.Frequency.from_f([1e9, 10e9], unit="Hz")
    network = attenuator(frequency, 6.0, T0)
    assert np.allclose(20 * np.log10(np.abs(network.s[:, 1, 0])), -6.0, atol=1e-9)
    assert np.allclose(model.noise_figure_db(network), 6.0, atol=0.01)


def test_attenuators_in_cascade_follow_friis():
    frequency = skrf.Frequency.from_f([10e9], unit="Hz")
    first, second = attenuator(frequency, 3.0, T0), attenuator(frequency, 7.0, T0)
    assert model.noise_figure_db(first ** second)[0] == pytest.approx(10.0, abs=0.01)

    # hot resistors: F = 1 + (L - 1) T / T0
    hot = attenuator(frequency, 3.0, 2 * T0)
    loss = 10 ** 0.3
    assert model.noise_figure_db(hot)[0] == pytest.approx(10 * math.log10(1 + (loss - 1) * 2), abs=0.01)


def test_series_and_shunt_elements_noise():
    frequency = skrf.Frequency.from_f([10e9], unit="Hz")
    # a 50 ohm series resistor between 50 ohm ports: F = 1 + R / Rs
    assert model.noise_figure_db(model.series(frequency, 50.0, T0))[0] == pytest.approx(10 * math.log10(2), abs=1e-4)
    # 50 ohm in series, then 50 ohm in shunt: an available gain of 1/6 at T0
    pad = model.series(frequency, 50.0, T0) ** model.shunt(frequency, 1 / 50.0, T0)
    assert model.noise_figure_db(pad)[0] == pytest.approx(10 * math.log10(6), abs=1e-4)


def test_cascade_matches_scikit_rf_media():
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 20e9, 5), unit="Hz")
    omega = 2 * np.pi * frequency.f
    media = skrf.media.DefinedGammaZ0(frequency, z0=model.Z0)
    reference = media.resistor(12.0) ** media.shunt_capacitor(0.3e-12) ** media.inductor(0.7e-9)
    built = model.cascade([
        model.series(frequency, 12.0, T0),
        model.shunt(frequency, 1j * omega * 0.3e-12, T0),
        model.series(frequency, 1j * omega * 0.7e-9, T0),
    ])
    assert np.allclose(built.s, reference.s, atol=1e-9)


def test_resistive_feedback_stage_input_resistance():
    # Rin = (Rf + RL) / (1 + gm RL) for an ideal transconductor with feedback Rf and load RL
    gm, feedback, load = 0.1, 600.0, 70.0
    circuit = model.Nodal(["base", "collector"], np.array([2 * np.pi * 1e9]))
    circuit.admittance("base", "collector", 1 / feedback)
    circuit.admittance("collector", None, 1 / load)
    circuit.transconductance("collector", None, "base", None, gm)
    y, _ = circuit.two_port("base", "collector")
    y11, y12, y21, y22 = y[0, 0, 0], y[0, 0, 1], y[0, 1, 0], y[0, 1, 1]
    input_resistance = 1 / (y11 - y12 * y21 / y22).real
    assert input_resistance == pytest.approx((feedback + load) / (1 + gm * load), rel=1e-9)
    assert (-y21 / y22).real < 0


def test_feedback_split_recovers_its_elements():
    c_mu, r_f, c_f = 70e-15, 650.0, 160e-15
    first, second = 2 * np.pi * 5e9, 2 * np.pi * 10e9

    def y(omega):
        return 1j * omega * c_mu + 1 / (r_f + 1 / (1j * omega * c_f))

    assert np.allclose(model.feedback_split(y(first), first, y(second), second), (c_mu, r_f, c_f), rtol=1e-6)
    assert np.allclose(model.feedback_split(y(second), second, y(first), first), (c_mu, r_f, c_f), rtol=1e-6)
    with pytest.raises(model.ModelError):
        model.feedback_split(1j * first * c_mu, first, 1j * second * c_mu, second)


def test_hybrid_pi_recovers_gm_and_base_resistance():
    gm, r_b, g_pi, c_pi = 0.13, 4.0, 2e-4, 160e-15
    y = g_pi + 1j * 2 * np.pi * 10e9 * c_pi
    found_gm, found_rb, found_y = model.hybrid_pi(y / (1 + r_b * y), gm / (1 + r_b * y))
    assert (found_gm, found_rb) == pytest.approx((gm, r_b), rel=1e-9)
    assert found_y == pytest.approx(y, rel=1e-9)


def test_intercept_of_a_bare_junction():
    # source EMF driving the junction directly: the swing at the intercept is 2 sqrt(2) VT
    thermal = 0.0258
    omega = np.array([2 * np.pi * 10e9])
    circuit = model.Nodal(["base", "collector"], omega)
    circuit.transconductance("collector", None, "base", None, 0.1)
    emf = model.intercept_emf(
        circuit, "base", "collector", ("base", None), circuit.injection("collector", None),
        np.array([1.0]), np.array([1e-9]), np.array([50.0]), 0.1, 0.1, thermal,
    )
    assert emf[0] == pytest.approx(2 * math.sqrt(2) * thermal, rel=1e-6)

    # series feedback that halves gm lowers the swing by 2 and the products by 2 again
    degenerated = model.intercept_emf(
        model_circuit(omega, 0.05), "base", "collector", ("base", None), circuit.injection("collector", None),
        np.array([1.0]), np.array([1e-9]), np.array([50.0]), 0.05, 0.1, thermal,
    )
    assert degenerated[0] == pytest.approx(2 * math.sqrt(2) * thermal * 2 ** 1.5, rel=1e-6)


def model_circuit(omega, gm):
    circuit = model.Nodal(["base", "collector"], omega)
    circuit.transconductance("collector", None, "base", None, gm)
    return circuit


def test_precharge_count_and_release_time(tmp_path):
    rtl = tmp_path / "seq.sv"
    rtl.write_text("module m #(parameter int unsigned PRECHARGE_COUNT = 3) ();\nendmodule\n")
    assert model.precharge_count(rtl) == 3
    rtl.write_text("module m ();\nendmodule\n")
    with pytest.raises(model.ModelError):
        model.precharge_count(rtl)


def measured_case():
    return json.loads((CASES / "model_block_runs.json").read_text())


def test_parameters_from_recorded_block_runs():
    parameters = model.Parameters.from_runs(measured_case())
    assert parameters.lna.r_f == pytest.approx(638, rel=0.02)
    assert parameters.lna.c_in.c == pytest.approx(1.12e-12, rel=0.05)
    assert parameters.switch.r_on == pytest.approx(4.78, rel=0.02)
    assert parameters.base_coil.l == pytest.approx(0.7e-9, rel=1e-3)
    assert 100 < parameters.lna.gm / parameters.lna.g_pi < 5000
    assert model.release_time(parameters) == pytest.approx(20e-9)
    s21 = 20 * np.log10(abs(model.chain(parameters, 10e9).s[0, 1, 0]))
    assert s21 == pytest.approx(13.31, abs=0.05)


def test_missing_or_garbled_block_runs_fail():
    measured = measured_case()
    del measured["lna_y"]
    with pytest.raises(KeyError):
        model.Parameters.from_runs(measured)

    measured = measured_case()
    measured["lna_y"][2] = measured["lna_y"][2][:3]
    with pytest.raises(model.ModelError):
        model.Parameters.from_runs(measured)

    measured = measured_case()
    measured["frequencies"] = [10e6, 10e9]
    with pytest.raises(model.ModelError):
        model.Parameters.from_runs(measured)

    measured = measured_case()
    measured["lna_y"][2][1][3] = [0.0, 0.0]
    with pytest.raises(model.ModelError):
        model.Parameters.from_runs(measured)


def test_run_results_are_read_strictly():
    assert run_model.results("x\nresult ie 3.05e-03\nresult v_base 0.85\n", ["ie", "v_base"], "lna") == {
        "ie": 3.05e-3,
        "v_base": 0.85,
    }
    with pytest.raises(run_model.RunError):
        run_model.results("result ie 3.05e-03\n", ["ie", "v_base"], "lna")
    with pytest.raises(run_model.RunError):
        run_model.results("result ie nan\nresult v_base 0.85\n", ["ie", "v_base"], "lna")
    with pytest.raises(run_model.RunError):
        run_model.results("result ie 3.0,5\nresult v_base 0.85\n", ["ie", "v_base"], "lna")
    with pytest.raises(run_model.RunError):
        run_model.results("Error: no such vector ie\nresult v_base 0.85\n", ["v_base"], "lna")


def test_bench_without_signoff_settings_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run_model.main(["--out", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
