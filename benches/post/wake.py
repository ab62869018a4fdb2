"""Wake-up figures from a transient with a 10 GHz tone at the antenna.

The tone's amplitude at the source and at the output is taken over whole periods, so
S21(t) = 20 log10(2 |V_out| / |V_source|) for a 50 ohm source and load. The wake time runs
from the request's rising edge to the last entry of S21 into 1 dB of its final value.
The result is refused unless the last 5 ns are flat within 0.1 dB and the final S21 lies
at least 20 dB above its level before the request, so a dead or late circuit never reads fast.
It is also refused when the final S21 is below 0 dB: the switch alone turning on lifts
S21 by more than 20 dB from sleep, but only a live amplifier has gain.
"""

import argparse
import math
import sys

import numpy as np

FLAT_WINDOW = 5e-9
FLAT_DB = 0.1
RISE_DB = 20.0
GAIN_DB = 0.0
BAND_DB = 1.0
GUARD = 0.5e-9


class Refused(ValueError):
    """The transient cannot give a wake time."""


def read(path, wanted):
    """{name: column} from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise Refused(f"{path}: {error}") from None
    names = [name.lower() for name in header]
    if not names or names[0] != "time":
        raise Refused(f"{path}: the first column is not time")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise Refused(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: nan or inf in the data")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise Refused(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise Refused(f"{path}: time does not rise")
    return columns


def uniform(time, values, step):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def envelope(time, values, frequency, periods=2, points=32):
    """Amplitude of the tone over a sliding window of whole periods: (window centres, amplitudes)."""
    step = 1 / (frequency * points)
    grid, wave = uniform(time, values, step)
    size = periods * points
    if len(grid) < size + 1:
        raise Refused("the transient is shorter than the envelope window")
    phase = np.exp(-2j * np.pi * frequency * grid)
    product = np.convolve(wave * phase, np.ones(size) / size, mode="valid")
    centres = grid[size // 2: size // 2 + len(product)]
    return centres, 2 * np.abs(product)


def crossing(time, values, level, rising=True):
    """First time that values cross level in the given direction, interpolated."""
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if not len(edges):
        raise Refused(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = edges[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def s21_trace(columns, frequency):
    centres, source = envelope(columns["time"], columns["src"], frequency)
    _, output = envelope(columns["time"], columns["out"], frequency)
    if np.median(source) <= 0:
        raise Refused("no tone at the source")
    return centres, 20 * np.log10(np.maximum(2 * output, 1e-30) / np.median(source))


def wake_time(centres, s21, request):
    """(wake time after request, final S21, S21 before the request), or Refused."""
    end = centres[-1]
    tail = centres >= end - FLAT_WINDOW
    if centres[0] > end - FLAT_WINDOW or tail.sum() < 10:
        raise Refused("the transient is shorter than its 5 ns flat window")
    final = float(np.mean(s21[tail]))
    spread = float(np.max(s21[tail]) - np.min(s21[tail]))
    if spread > FLAT_DB:
        raise Refused(f"S21 still moves by {spread:.2f} dB in the last 5 ns (limit {FLAT_DB} dB)")
    before = centres < request - GUARD
    if before.sum() < 10:
        raise Refused("too little of the transient lies before the request")
    level_before = float(np.max(s21[before]))
    if final - level_before < RISE_DB:
        raise Refused(f"final S21 {final:.1f} dB is only {final - level_before:.1f} dB above its level before the request")
    if final < GAIN_DB:
        raise Refused(f"final S21 {final:.1f} dB is a loss: the amplifier has not woken")
    outside = np.flatnonzero((centres >= request) & (np.abs(s21 - final) > BAND_DB))
    settled = centres[outside[-1] + 1] if len(outside) else request
    return settled - request, final, level_before


def period_mean(time, values, at, frequency):
    """Mean over the whole period of the tone centred on a time, so the tone itself drops out."""
    grid, wave = uniform(time, values, 1 / (frequency * 32))
    window = (grid >= at - 0.5 / frequency) & (grid < at + 0.5 / frequency)
    if not window.any():
        raise Refused(f"{at * 1e9:.2f} ns lies outside the transient")
    return float(np.mean(wave[window]))


def settle_time(time, values, start, share, frequency):
    """Time after start from which the period mean stays within share of its final value."""
    grid, wave = uniform(time, values, 1 / (frequency * 32))
    size = 32
    mean = np.convolve(wave, np.ones(size) / size, mode="valid")
    centres = grid[size // 2: size // 2 + len(mean)]
    final = float(np.mean(mean[centres >= centres[-1] - FLAT_WINDOW]))
    if final == 0:
        raise Refused("the settling signal ends at zero")
    outside = np.flatnonzero((centres >= start) & (np.abs(mean - final) > share * abs(final)))
    if len(outside) and outside[-1] == len(centres) - 1:
        raise Refused(f"the settling signal is still more than {100 * share:g} % from its final value at the end")
    return (centres[outside[-1] + 1] if len(outside) else start) - start


def figures(columns, frequency, supply_share=0.02):
    time = columns["time"]
    request = crossing(time, columns["rx_req"], 0.5 * float(np.max(columns["rx_req"])))
    centres, s21 = s21_trace(columns, frequency)
    wake, final, before = wake_time(centres, s21, request)
    found = {"t_wake_ns": wake * 1e9, "s21_final_db": final, "s21_before_db": before}
    if "pchg" in columns:
        pchg = columns["pchg"]
        release = crossing(time, pchg, 0.5 * float(np.max(pchg)), rising=False)
        found["t_release_ns"] = (release - request) * 1e9
        end = time[-1]
        for name in ("base1", "base2"):
            if name in columns:
                late = np.mean([period_mean(time, columns[name], at, frequency) for at in np.linspace(end - FLAT_WINDOW, end - 0.1e-9, 20)])
                found[f"dv_{name}_mv"] = (period_mean(time, columns[name], release + 1e-9, frequency) - late) * 1e3
    if "i_lna" in columns:
        found["t_ib_lna_ns"] = settle_time(time, columns["i_lna"], request, supply_share, frequency) * 1e9
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", help="wrdata file: time, src, out, rx_req and optional pchg, base1, base2, i_lna")
    parser.add_argument("--frequency", type=float, default=10e9)
    args = parser.parse_args(argv)
    try:
        found = figures(read(args.data, ["src", "out", "rx_req"]), args.frequency)
    except (OSError, Refused) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"wake: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
