import numpy as np
import pytest

from benches.post import wake

F = 10e9
STEP = 2.5e-12
REQUEST = 20e-9


def transient(amplitude, end=80e-9, request=REQUEST, falls_at=None, extra=None):
    """Columns of a wake transient: 1 V open-circuit tone at the source, amplitude(t) at the output."""
    time = np.arange(0, end, STEP)
    rx_req = np.clip((time - request) / 100e-12, 0, 1) * 1.2
    if falls_at is not None:
        rx_req = np.where(time > falls_at, 0.0, rx_req)
    columns = {
        "time": time,
        "src": np.sin(2 * np.pi * F * time),
        "out": amplitude(time) * np.sin(2 * np.pi * F * time + 0.7),
        "rx_req": rx_req,
    }
    columns.update(extra(time) if extra else {})
    return columns


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)
    return path


def step_at(settle, low=0.25, high=2.0):
    """S21 of 12 dB after the request settles, 6 dB below it until exactly settle after the request."""
    return lambda t: np.where(t < REQUEST, 1e-3, np.where(t < REQUEST + settle, high / 2, high))


def test_known_20_ns_settle(tmp_path, capsys):
    path = write(tmp_path / "wake.txt", transient(step_at(20e-9)))
    assert wake.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["t_wake_ns"]) == pytest.approx(20.0, abs=0.15)
    assert float(printed["s21_final_db"]) == pytest.approx(20 * np.log10(2 * 2.0), abs=0.05)


def test_rising_edge_of_the_request_is_the_start():
    columns = transient(step_at(10e-9), falls_at=60e-9)
    assert wake.figures(columns, F)["t_wake_ns"] == pytest.approx(10.0, abs=0.15)


def test_flat_envelope_that_never_wakes_is_refused():
    columns = transient(lambda t: np.full_like(t, 2.0))
    with pytest.raises(wake.Refused, match="above its level before"):
        wake.figures(columns, F)


def test_envelope_still_settling_at_the_end_is_refused():
    slow = lambda t: np.where(t < REQUEST, 1e-3, 2.0 * (1 - 0.5 * np.exp(-(t - REQUEST) / 30e-9)))
    with pytest.raises(wake.Refused, match="still moves"):
        wake.figures(transient(slow), F)


def test_switch_alone_without_gain_is_refused():
    # 30 dB of rise, from -60 dB asleep to -30 dB with the arm on and the amplifier dead
    dead = lambda t: np.where(t < REQUEST, 5e-4, np.where(t < REQUEST + 1e-9, 5e-4, 1.6e-2))
    with pytest.raises(wake.Refused, match="amplifier has not woken"):
        wake.figures(transient(dead), F)


def test_dead_circuit_is_refused():
    with pytest.raises(wake.Refused):
        wake.figures(transient(lambda t: np.full_like(t, 1e-3)), F)


def test_settle_of_a_bias_signal():
    tau = 2e-9
    current = lambda t: {"i_lna": np.where(t < REQUEST, 0.0, 1 - np.exp(-(t - REQUEST) / tau))}
    found = wake.figures(transient(step_at(20e-9), extra=current), F)
    assert found["t_ib_lna_ns"] == pytest.approx(tau * np.log(50) * 1e9, abs=0.1)


def test_bias_signal_still_moving_at_the_end_is_refused():
    current = lambda t: {"i_lna": np.where(t < REQUEST, 0.0, (t - REQUEST) / 60e-9)}
    with pytest.raises(wake.Refused, match="still more than 2 %"):
        wake.figures(transient(step_at(20e-9), extra=current), F)


@pytest.mark.parametrize("sign", [1, -1])
def test_base_residue_after_release_keeps_its_sign(sign):
    release = 45e-9

    def extra(t):
        pchg = np.where((t > REQUEST) & (t < release), 1.2, 0.0)
        base = 0.9 + sign * 0.010 * np.where(t > release, np.exp(-(t - release) / 1e-9), 0) + 0.002 * np.sin(2 * np.pi * F * t)
        return {"pchg": pchg, "base1": base}

    found = wake.figures(transient(step_at(20e-9), extra=extra), F)
    assert found["t_release_ns"] == pytest.approx(24.95, abs=0.02)
    assert found["dv_base1_mv"] == pytest.approx(sign * 10 * np.exp(-1), abs=0.3)


def test_missing_file_fails(tmp_path):
    assert wake.main([str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    columns = transient(step_at(20e-9))
    del columns["src"]
    assert wake.main([str(write(tmp_path / "wake.txt", columns))]) == 1


def test_garbled_data_fails(tmp_path):
    columns = transient(step_at(20e-9))
    columns["out"][5000] = np.nan
    assert wake.main([str(write(tmp_path / "wake.txt", columns))]) == 1


def test_text_in_data_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time v(src) v(out) v(rx_req)\n0 0 0 0\n1e-12 x 0 0\n")
    assert wake.main([str(path)]) == 1
