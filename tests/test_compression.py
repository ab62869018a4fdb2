import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches.post import compression

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TONE = 10e9
STEP = 2e-12
START = 20e-9
SPAN = 2e-9
DECK_LEVELS = [float(word) for word in re.search(r"^foreach level (.*)$", (ROOT / "benches" / "compression.sp").read_text(),
                                                  re.MULTILINE)[1].split()]


def grid(span=SPAN):
    return START + np.arange(int(round(span / STEP)) + 1) * STEP


def source(time, pin_dbm):
    """Open-circuit tone behind 50 ohm at pin_dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10)) * np.cos(2 * np.pi * TONE * time + 0.4)


def cubic(a1, iip3_dbm):
    """a3 of y = a1 x - a3 x^3 with its two-tone intercept at iip3_dbm a tone."""
    return 4 / 3 * a1 / (8 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))


def write(path, time, src, out):
    with open(path, "w") as handle:
        handle.write("time src out\n")
        np.savetxt(handle, np.column_stack([time, src, out]), fmt="%.12e")
    return path


def sweep(tmp_path, amplifier, levels=DECK_LEVELS, time=None):
    time = grid() if time is None else time
    paths = []
    for pin in levels:
        src = source(time, pin)
        paths.append(write(tmp_path / f"compression_{pin:g}.txt", time, src, amplifier(src, time)))
    return [str(path) for path in paths]


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def tanh_point(a1, limit):
    """Input 1 dB point of y = limit tanh(a1 x / limit), from the fundamental by quadrature."""
    angle = np.linspace(0, 2 * np.pi, 20000, endpoint=False)

    def compression(pin):
        amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
        fundamental = 2 * np.mean(limit * np.tanh(a1 * amplitude * np.cos(angle) / limit) * np.cos(angle))
        return -20 * math.log10(fundamental / (a1 * amplitude))

    low, high = -60.0, 20.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if compression(middle) < 1 else (low, middle)
    return (low + high) / 2


def test_deck_levels_meet_the_post_rules():
    assert len(DECK_LEVELS) == len(set(DECK_LEVELS))
    assert DECK_LEVELS == sorted(DECK_LEVELS)
    assert max(np.diff(DECK_LEVELS[compression.FLAT_POINTS - 1:])) <= 5
    assert max(np.diff([level for level in DECK_LEVELS if -22 <= level <= -12])) <= 0.5
    assert max(np.diff([level for level in DECK_LEVELS if level >= -22])) <= compression.MAX_STEP_DB


# the cubic's fundamental vanishes at its intercept, so every sweep stays below it
@pytest.mark.parametrize("iip3_dbm", [-4.0, -6.0])
def test_cubic_compresses_9p6_db_below_its_intercept(tmp_path, capsys, iip3_dbm):
    a1, a3 = 2.2, cubic(2.2, iip3_dbm)
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3)) == 0
    found = printed(capsys)
    assert found["ip1db_dbm"] == pytest.approx(iip3_dbm + 10 * math.log10(1 - 10 ** -0.05), abs=0.02)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * a1), abs=0.01)
    assert found["op1db_dbm"] == pytest.approx(found["ip1db_dbm"] + found["gain_db"] - 1, abs=1e-3)
    assert found["expansion_db"] == pytest.approx(0, abs=1e-3)
    assert found["levels"] == len(DECK_LEVELS)
    assert found["pin_low_dbm"] == pytest.approx(-45, abs=1e-3)


def test_tanh_limiter(tmp_path, capsys):
    a1, limit = 3.0, 0.5
    expected = tanh_point(a1, limit)
    assert -20 < expected < -10
    assert compression.main(sweep(tmp_path, lambda x, t: limit * np.tanh(a1 * x / limit))) == 0
    assert printed(capsys)["ip1db_dbm"] == pytest.approx(expected, abs=0.02)


def test_sweep_in_either_order(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3)
    assert compression.main(paths) == 0
    upward = printed(capsys)
    assert compression.main(paths[::-1]) == 0
    assert printed(capsys) == upward


def test_expansion_before_compression(tmp_path, capsys):
    # y = a1 x + b3 x^3 - b5 x^5: the fundamental is a1 A (1 + c3 A^2 - c5 A^4), which peaks
    # 0.3 dB up at -20 dBm and falls through 1 dB of compression near -15.2 dBm
    a1, c5 = 2.2, 2194.0
    c3 = 2 * c5 * 0.4 * 10 ** -2
    b3, b5 = 4 / 3 * c3 * a1, 8 / 5 * c5 * a1
    levels = [level for level in DECK_LEVELS if level <= -13]
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x + b3 * x ** 3 - b5 * x ** 5, levels)) == 0
    found = printed(capsys)

    def gain_db(pin):
        square = 8 * 50 * 1e-3 * 10 ** (pin / 10)
        return 20 * math.log10(1 + c3 * square - c5 * square ** 2)

    small_signal = np.mean([gain_db(pin) for pin in levels[:3]])
    low, high = -20.0, -13.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if gain_db(middle) > small_signal - 1 else (low, middle)
    assert low == pytest.approx(-15.2, abs=0.1)
    assert found["ip1db_dbm"] == pytest.approx(low, abs=0.03)
    assert found["expansion_db"] == pytest.approx(gain_db(-20.0) - small_signal, abs=0.005)
    assert found["expansion_db"] == pytest.approx(0.30, abs=0.01)


def test_expanding_amplifier_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x + a3 * x ** 3)) == 1
    assert "never 1 dB" in capsys.readouterr().err


def test_sweep_that_stops_short_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    levels = [level for level in DECK_LEVELS if level <= -22]
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3, levels)) == 1
    assert "never 1 dB" in capsys.readouterr().err


def test_sweep_that_starts_compressed_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    levels = [level for level in DECK_LEVELS if level >= -17]
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3, levels)) == 1
    assert "starts too high" in capsys.readouterr().err


def test_coarse_steps_around_the_point_fail(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    levels = [-45, -44, -43, -40, -35, -30, -25, -20, -15, -10]
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3, levels)) == 1
    assert "more than 1 dB apart" in capsys.readouterr().err


def test_unsettled_level_fails(tmp_path, capsys):
    # gain creeping up by 0.03 dB over the window, as if the bias were still moving
    a1, a3 = 2.2, cubic(2.2, -4.0)
    creep = lambda t: 10 ** (0.03 / 20 * (t - START) / SPAN)
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * creep(t) * x - a3 * x ** 3)) == 1
    assert "has not settled" in capsys.readouterr().err


def test_unsettled_level_above_the_point_is_not_judged(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    creep = lambda t, x: 10 ** (0.03 / 20 * (t - START) / SPAN) if np.max(np.abs(x)) > 0.2 else 1.0
    assert compression.main(sweep(tmp_path, lambda x, t: a1 * creep(t, x) * x - a3 * x ** 3)) == 0
    found = printed(capsys)
    assert found["ip1db_dbm"] == pytest.approx(-4.0 + 10 * math.log10(1 - 10 ** -0.05), abs=0.02)
    assert found["drift_max_db"] < 1e-6


def test_two_files_of_one_level_fail(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3)
    assert compression.main(paths + paths[-1:]) == 1
    assert "two levels" in capsys.readouterr().err


def test_window_of_partial_periods_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3, time=grid(2.05e-9))
    assert compression.main(paths) == 1
    assert "periods of" in capsys.readouterr().err


def test_window_of_an_odd_period_count_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3, time=grid(2.1e-9))
    assert compression.main(paths) == 1
    assert "half of the window" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3)
    assert compression.main(paths + [str(tmp_path / "compression_-7.5.txt")]) == 1


def test_unexpanded_pattern_fails(tmp_path):
    assert compression.main([str(tmp_path / "compression_*.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    a1, a3 = 2.2, cubic(2.2, -4.0)
    paths = sweep(tmp_path, lambda x, t: a1 * x - a3 * x ** 3)
    assert compression.main(paths + [str(CASES / "two_tone_garbled.txt")]) == 1


def test_nan_in_a_level_fails(tmp_path):
    a1, a3 = 2.2, cubic(2.2, -4.0)

    def broken(x, t):
        out = a1 * x - a3 * x ** 3
        out[700] = np.nan
        return out

    assert compression.main(sweep(tmp_path, broken)) == 1
