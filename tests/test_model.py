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


THERMAL = 0.0258


def degenerated_stage(loop_gain, i_c=4e-3, emitter_share=None):
    """An ideal junction on a stiff source, Re = T/gm to ground and 50 ohm in its collector."""
    omega = 2 * np.pi * np.array([10e9, model.TONE_SPACING, 20e9])
    circuit = model.Nodal(["source", "base", "emitter", "collector"], omega)
    junction = model.Junction("base", "emitter", "collector", i_c, 1e12, emitter_share)
    gm = i_c / THERMAL
    circuit.admittance("source", None, 1e3)
    circuit.admittance("source", "base", 1e3)
    circuit.junction(junction, gm)
    circuit.admittance("emitter", None, gm / loop_gain if loop_gain else 1e9)
    circuit.admittance("collector", None, 1 / 50.0)
    drive = circuit.injection(None, "source") * 1e3
    return circuit, junction, drive


@pytest.mark.parametrize("loop_gain", [1.0, 3.0])
def test_intercept_of_a_degenerated_junction(loop_gain):
    # A^2 = 8 VT^2 (1 + T)^4 / |1 - 2T| with the second-order products fed back
    circuit, junction, drive = degenerated_stage(loop_gain)
    emf = model.intercept_emf(*model.third_order(circuit, [junction], drive, "collector", THERMAL))
    expected = math.sqrt(8 * THERMAL**2 * (1 + loop_gain) ** 4 / abs(1 - 2 * loop_gain))
    assert emf == pytest.approx(expected, rel=1e-3)

    # the reduced form 8 VT^2 (1 + T)^3 is 3 dB low at T = 1 and 1 dB high at T = 3
    reduced = 10 * math.log10(8 * THERMAL**2 * (1 + loop_gain) ** 3)
    assert 20 * math.log10(emf) - reduced == pytest.approx({1.0: 3.01, 3.0: -0.97}[loop_gain], abs=0.01)


def test_intercept_of_a_bare_junction():
    # the swing at the intercept is 2 sqrt(2) VT, whatever the current
    for i_c in (1e-3, 4e-3):
        circuit, junction, drive = degenerated_stage(0.0, i_c)
        emf = model.intercept_emf(*model.third_order(circuit, [junction], drive, "collector", THERMAL))
        assert emf == pytest.approx(2 * math.sqrt(2) * THERMAL, rel=1e-3)


def test_products_of_two_stages_add_with_their_phases():
    # A bare junction's product is expansive, in phase with its tone, and a junction with
    # T above 1/2 is compressive. Behind a bare first stage, a second one at T = 1 takes
    # from the first's product and one at T = 1/4 adds to it. The stages are coupled at the
    # tones only, so no second-order product crosses between them.
    omega = 2 * np.pi * np.array([10e9, model.TONE_SPACING, 20e9])
    i_c, load = 1e-3, 50.0
    gm = i_c / THERMAL

    def products(loop_gain):
        circuit = model.Nodal(["source", "first", "middle", "second", "emitter", "out"], omega)
        first = model.Junction("first", None, "middle", i_c, 1e12)
        second = model.Junction("second", "emitter", "out", i_c, 1e12)
        circuit.admittance("source", None, 1e3)
        circuit.admittance("source", "first", 1e3)
        circuit.junction(first, gm)
        circuit.admittance("middle", None, 1 / load)
        circuit.admittance("second", None, 1.0)
        circuit.transconductance("second", None, "middle", None, np.array([0.01, 0, 0]))
        circuit.junction(second, gm)
        circuit.admittance("emitter", None, gm / loop_gain)
        circuit.admittance("out", None, 1 / load)
        drive = circuit.injection(None, "source") * 1e3
        _, both = model.third_order(circuit, [first, second], drive, "out", THERMAL)
        alone = [model.third_order(circuit, [junction], drive, "out", THERMAL)[1] for junction in (first, second)]
        return both, alone

    for loop_gain, share in ((0.25, 1.0), (1.0, None)):
        both, (first, second) = products(loop_gain)
        assert both == pytest.approx(first + second, rel=1e-9)
        if share:
            assert abs(both) == pytest.approx(abs(first) + abs(second), rel=1e-6)
        else:
            assert abs(both) == pytest.approx(abs(abs(first) - abs(second)), rel=1e-6)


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
    assert parameters.lna.r_f == pytest.approx(637, rel=0.02)
    assert parameters.lna.c_in.c == pytest.approx(1.02e-12, rel=0.05)
    assert parameters.switch.r_on == pytest.approx(4.78, rel=0.02)
    assert parameters.base_coil.l == pytest.approx(0.645e-9, rel=1e-3)
    assert 100 < parameters.lna.gm / parameters.lna.g_pi < 5000
    assert model.release_time(parameters) == pytest.approx(20e-9)
    s21 = 20 * np.log10(abs(model.chain(parameters, 10e9).s[0, 1, 0]))
    assert s21 == pytest.approx(14.68, abs=0.05)

    # the drawn 5 ohm degeneration and the devices' own ohm or so
    assert parameters.gain.r_e == pytest.approx(6.4, abs=0.4)
    assert parameters.gain.feed.g > 0 and parameters.gain.feed.c > 0


def test_chain_as_one_circuit_matches_the_cascade():
    parameters = model.Parameters.from_runs(measured_case())
    frequencies = np.array([8e9, 10e9, 12e9])
    circuit = model.chain_nodal(parameters, 2 * np.pi * frequencies)
    voltages = circuit.solve(np.broadcast_to(circuit.injection(None, "ant") / model.Z0, (3, len(circuit.index))))
    s21 = 2 * voltages[:, circuit.index["out"]]
    assert s21 == pytest.approx(model.chain(parameters, frequencies).s[:, 1, 0], rel=1e-6)


def test_intercepts_of_the_recorded_chain():
    # the gain stage sets the intercept, the lna's products are far below it
    total, lna, gain = model.iip3_dbm(model.Parameters.from_runs(measured_case()))
    assert gain == pytest.approx(-8.34, abs=0.05)
    assert lna > gain + 10
    assert total < gain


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
    measured["gain_emitter"] = measured["gain_emitter"][:2]
    with pytest.raises(model.ModelError):
        model.Parameters.from_runs(measured)

    measured = measured_case()
    measured["gain_emitter"][0] = [1.2, 0.0]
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


def test_junction_coefficients_below_the_knee():
    # i = Ik (sqrt(1 + 4u/Ik) - 1)/2 with u = Is exp(v/(n VT)), differentiated numerically
    knee, ideality, i_c = 11.25e-3, 1.018, 1e-3
    junction = model.Junction("base", None, "collector", i_c, 1e12, ideality=ideality, knee=knee)
    u = i_c * (1 + i_c / knee)
    v = np.linspace(-3e-3, 3e-3, 61)
    current = knee / 2 * (np.sqrt(1 + 4 * u * np.exp(v / (ideality * THERMAL)) / knee) - 1)
    fitted = np.polyfit(v, current, 6)[::-1][1:4]
    assert junction.coefficients(THERMAL) == pytest.approx(fitted, rel=1e-5)

    # far below the knee it is the plain exponential, and the knee takes most from g3
    plain = model.Junction("base", None, "collector", i_c, 1e12).coefficients(THERMAL)
    assert plain == pytest.approx((i_c / THERMAL, i_c / (2 * THERMAL**2), i_c / (6 * THERMAL**3)), rel=1e-12)
    g1, g2, g3 = junction.coefficients(THERMAL)
    assert (g3 / g1) / (plain[2] / plain[0]) < 0.7 < (g2 / g1) / (plain[1] / plain[0])


def test_hbt_card_is_read_strictly(tmp_path):
    card = tmp_path / "hbt.lib"
    lines = [".model npn13G2_NX_vbic npn", "+ nf = 1.018", "+ ikf = '0.009*(Nx*0.25)'", "+ nr = 1.01", ".model other npn", "+ nf = 2"]
    card.write_text("\n".join(lines) + "\n")
    assert run_model.hbt_card(card) == pytest.approx({"ideality": 1.018, "knee_per_unit": 0.00225})
    card.write_text("\n".join(line for line in lines if "ikf" not in line) + "\n")
    with pytest.raises(run_model.RunError):
        run_model.hbt_card(card)
    card.write_text("\n".join(lines[2:]) + "\n")
    with pytest.raises(run_model.RunError):
        run_model.hbt_card(card)
