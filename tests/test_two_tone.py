import math
from pathlib import Path

import numpy as np
import pytest

from benches.post import two_tone

CASES = Path(__file__).parent / "cases"
LOW = 10e9
HIGH = 10.01e9
STEP = 2.5e-12
START = 10e-9
SPAN = 100e-9


def grid(span=SPAN):
    return START + np.arange(int(round(span / STEP)) + 1) * STEP


def source(time, pin_dbm):
    """Open-circuit two-tone behind 50 ohm, each tone at pin_dbm available."""
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    return amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time + 1.1))


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write(path, time, src, out):
    with open(path, "w") as handle:
        handle.write("time src out\n")
        np.savetxt(handle, np.column_stack([time, src, out]), fmt="%.12e")
    return path


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def cubic(a1, iip3_dbm):
    """a3 of y = a1 x + a3 x^3 for an intercept at iip3_dbm available, x the open-circuit source."""
    amplitude_squared = 8 * 50 * 1e-3 * 10 ** (iip3_dbm / 10)
    return 4 / 3 * a1 / amplitude_squared


@pytest.mark.parametrize("sign", [-1, 1])
def test_known_cubic(tmp_path, capsys, sign):
    a1 = 2.2
    a3 = sign * cubic(a1, -10.0)
    time = grid()
    src = source(time, -35.0)
    path = write(tmp_path / "twotone.txt", time, src, a1 * src + a3 * src ** 3)
    assert two_tone.main([str(path), "--pin-dbm", "-35"]) == 0
    found = printed(capsys)
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.2)
    assert found["pout_im3_low_dbm"] == pytest.approx(found["pout_im3_high_dbm"], abs=0.01)
    assert found["pout_fund_dbm"] - found["pout_im3_low_dbm"] == pytest.approx(50.0, abs=0.4)
    assert found["oip3_dbm"] == pytest.approx(-10.0 + 20 * math.log10(2 * a1), abs=0.2)


def test_lower_tone_level_moves_im3_three_times(tmp_path, capsys):
    a1, a3 = 2.2, -cubic(2.2, -10.0)
    time = grid()
    levels = {}
    for pin in (-30.0, -35.0):
        src = source(time, pin)
        path = write(tmp_path / f"twotone{pin:g}.txt", time, src, a1 * src + a3 * src ** 3)
        assert two_tone.main([str(path), "--pin-dbm", str(pin)]) == 0
        levels[pin] = printed(capsys)
    assert levels[-30.0]["pout_im3_low_dbm"] - levels[-35.0]["pout_im3_low_dbm"] == pytest.approx(15.0, abs=0.2)
    assert levels[-30.0]["iip3_dbm"] == pytest.approx(levels[-35.0]["iip3_dbm"], abs=0.2)


def sided(time, pin_dbm, im3_low_dbc, im3_high_dbc):
    """Output with tones 13 and 14 dB above pin_dbm and each IM3 side at its own level below its neighbour."""
    low = math.sqrt(2 * 50 * 1e-3 * 10 ** ((pin_dbm + 13) / 10))
    high = low * 10 ** (1 / 20)
    return (tone(time, LOW, low, 0.3) + tone(time, HIGH, high, 1.7)
            + tone(time, 2 * LOW - HIGH, low * 10 ** (im3_low_dbc / 20), 0.5)
            + tone(time, 2 * HIGH - LOW, high * 10 ** (im3_high_dbc / 20), 2.9))


@pytest.mark.parametrize("low_dbc, high_dbc", [(-40.0, -52.0), (-52.0, -40.0)])
def test_worse_side_sets_the_intercept(tmp_path, capsys, low_dbc, high_dbc):
    time = grid()
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, low_dbc, high_dbc))
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 0
    found = printed(capsys)
    assert found["iip3_dbm"] == pytest.approx(-30.0 + 40.0 / 2, abs=0.01)
    assert found["iip3_low_dbm"] == pytest.approx(-30.0 - low_dbc / 2, abs=0.01)
    assert found["iip3_high_dbm"] == pytest.approx(-30.0 - high_dbc / 2, abs=0.01)
    assert found["pout_fund_dbm"] == pytest.approx(10 * math.log10((10 ** -1.7 + 10 ** -1.6) / 2), abs=0.01)
    assert found["gain_db"] == pytest.approx(found["pout_fund_dbm"] + 30.0, abs=0.001)
    assert found["pout_im3_low_dbm"] == pytest.approx(-17.0 + low_dbc, abs=0.01)
    assert found["pout_im3_high_dbm"] == pytest.approx(-16.0 + high_dbc, abs=0.01)
    assert found["oip3_low_dbm"] == pytest.approx(-17.0 - low_dbc / 2, abs=0.01)
    assert found["oip3_high_dbm"] == pytest.approx(-16.0 - high_dbc / 2, abs=0.01)
    assert found["oip3_dbm"] == pytest.approx(min(-17.0 - low_dbc / 2, -16.0 - high_dbc / 2), abs=0.01)


def test_power_read_from_the_deck_output(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    assert two_tone.main([str(path), "--deck-log", str(CASES / "two_tone_run.log")]) == 0
    assert printed(capsys)["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_stated_power_unlike_the_source_fails(tmp_path, capsys):
    time = grid()
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    assert two_tone.main([str(path), "--pin-dbm", "-35"]) == 1
    assert "not the stated -35 dBm" in capsys.readouterr().err


def test_linear_chain_has_no_product_above_the_floor(tmp_path, capsys):
    time = grid()
    src = source(time, -30.0)
    noise = np.random.default_rng(7).normal(0, 1e-6, len(time))
    path = write(tmp_path / "twotone.txt", time, src, 2.2 * src + noise)
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1
    assert "im3_low at 9.99 GHz" in capsys.readouterr().err


def test_one_tone_alone_fails(tmp_path, capsys):
    time = grid()
    src = tone(time, LOW, math.sqrt(8 * 50 * 1e-3 * 10 ** -3))
    out = 2.2 * src - 50 * src ** 3 + np.random.default_rng(7).normal(0, 1e-7, len(time))
    path = write(tmp_path / "twotone.txt", time, src, out)
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1
    assert "f2 at 10.01 GHz" in capsys.readouterr().err


def test_window_of_partial_periods_fails(tmp_path, capsys):
    time = grid(99.5e-9)
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1
    assert "periods of" in capsys.readouterr().err


def test_window_without_its_closing_point_fails(tmp_path, capsys):
    time = grid()[:-1]
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1
    assert "periods of" in capsys.readouterr().err


def test_uneven_time_points_fail(tmp_path, capsys):
    time = grid()
    time[1000:2000] += 0.3 * STEP
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1
    assert "not uniform" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert two_tone.main([str(tmp_path / "absent.txt"), "--pin-dbm", "-30"]) == 1


def test_garbled_file_fails():
    assert two_tone.main([str(CASES / "two_tone_garbled.txt"), "--pin-dbm", "-30"]) == 1


def test_nan_in_the_data_fails(tmp_path):
    time = grid()
    out = sided(time, -30.0, -40.0, -40.0)
    out[500] = np.nan
    assert two_tone.main([str(write(tmp_path / "twotone.txt", time, source(time, -30.0), out)), "--pin-dbm", "-30"]) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "twotone.txt"
    time = grid()
    with open(path, "w") as handle:
        handle.write("time out\n")
        np.savetxt(handle, np.column_stack([time, sided(time, -30.0, -40.0, -40.0)]))
    assert two_tone.main([str(path), "--pin-dbm", "-30"]) == 1


def test_deck_output_without_the_power_fails(tmp_path):
    time = grid()
    path = write(tmp_path / "twotone.txt", time, source(time, -30.0), sided(time, -30.0, -40.0, -40.0))
    log = tmp_path / "run.log"
    log.write_text("Note: Simulation executed from .control section\n")
    assert two_tone.main([str(path), "--deck-log", str(log)]) == 1


def levels_of(tmp_path, capsys, output, pins=(-40.0, -35.0)):
    """figures() of each level of one amplifier, through the script's own output."""
    time = grid()
    found = {}
    for pin in pins:
        src = source(time, pin)
        path = write(tmp_path / f"twotone{pin:g}.txt", time, src, output(src))
        assert two_tone.main([str(path), "--pin-dbm", str(pin)]) == 0
        found[pin] = printed(capsys)
    return found


@pytest.mark.parametrize("order", [(-40.0, -35.0), (-35.0, -40.0)])
def test_cubic_products_rise_three_times_as_fast(tmp_path, capsys, order):
    a1, a3 = 2.2, -cubic(2.2, -10.0)
    found = levels_of(tmp_path, capsys, lambda x: a1 * x + a3 * x ** 3)
    slopes = two_tone.slopes(found[order[0]], found[order[1]])

    # each fundamental compresses by 9/4 a3 A^3, so it rises a little less than 5 dB
    amplitude = {pin: math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10)) for pin in (-40.0, -35.0)}
    tone_db = {pin: 20 * math.log10(a1 * value + 9 / 4 * a3 * value ** 3) for pin, value in amplitude.items()}
    expected = 15.0 / (tone_db[-35.0] - tone_db[-40.0])
    assert expected == pytest.approx(3.034, abs=0.001)
    for name in ("im3_slope", "im3_slope_low", "im3_slope_high"):
        assert slopes[name] == pytest.approx(expected, abs=0.003)


def test_fifth_order_products_rise_five_times_as_fast(tmp_path, capsys):
    a1, a5 = 2.2, -1e4
    found = levels_of(tmp_path, capsys, lambda x: a1 * x + a5 * x ** 5)
    assert two_tone.slopes(found[-40.0], found[-35.0])["im3_slope"] == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(-30.0, -25.0), (-25.0, -30.0)])
def test_each_side_has_its_own_slope(tmp_path, capsys, first, second):
    # from -30 to -25 dBm the tones rise 5 dB, the lower product 15 dB and the upper 10 dB
    time = grid()
    found = {}
    for pin, low_dbc, high_dbc in ((-30.0, -40.0, -40.0), (-25.0, -30.0, -35.0)):
        path = write(tmp_path / f"twotone{pin:g}.txt", time, source(time, pin), sided(time, pin, low_dbc, high_dbc))
        assert two_tone.main([str(path), "--pin-dbm", str(pin)]) == 0
        found[pin] = printed(capsys)
    slopes = two_tone.slopes(found[first], found[second])
    assert slopes["im3_slope_low"] == pytest.approx(3.0, abs=0.01)
    assert slopes["im3_slope_high"] == pytest.approx(2.0, abs=0.01)
    mean_rise = 10 * math.log10((10 ** (-1.5 - 3.0) + 10 ** (-1.4 - 3.5)) / (10 ** (-2.0 - 4.0) + 10 ** (-1.9 - 4.0)))
    mean_tones = 10 * math.log10((10 ** -1.2 + 10 ** -1.1) / (10 ** -1.7 + 10 ** -1.6))
    assert slopes["im3_slope"] == pytest.approx(mean_rise / mean_tones, abs=0.01)


def test_slope_between_equal_levels_fails(tmp_path, capsys):
    a1, a3 = 2.2, -cubic(2.2, -10.0)
    found = levels_of(tmp_path, capsys, lambda x: a1 * x + a3 * x ** 3, pins=(-35.0,))
    with pytest.raises(two_tone.Refused, match="differ by"):
        two_tone.slopes(found[-35.0], found[-35.0])


def test_slope_without_a_figure_fails(tmp_path, capsys):
    a1, a3 = 2.2, -cubic(2.2, -10.0)
    found = levels_of(tmp_path, capsys, lambda x: a1 * x + a3 * x ** 3)
    del found[-35.0]["pout_f1_dbm"]
    with pytest.raises(KeyError):
        two_tone.slopes(found[-40.0], found[-35.0])
