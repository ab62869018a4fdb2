"""Third-order intercept of a chain or block from a two-tone transient.

The file holds the open-circuit source voltage (src) and the output into 50 ohm (out) on
uniform time points, first and last point included, over whole periods of both tones. The
last point repeats the phase of the first and is dropped, so a rectangular window over the
rest puts every tone and product on its own bin. For each side,
IIP3 = Pin + (P_fundamental - P_IM3)/2 with Pin the available power of one tone, and
OIP3 = P_fundamental + (P_fundamental - P_IM3)/2 with the tone next to that product. The
lower of the two sides is reported for each. Both tones and both products must stand 20 dB above
the floor, the median of the bins within 5 % of the tones outside their cluster of
products. The stated input power must agree with the tones found in src, so a command
line that does not match the deck is refused.
"""

import argparse
import math
import re
import sys

import numpy as np

RESISTANCE = 50.0
PERIOD_SLACK = 1e-3
STEP_SLACK = 1e-3
FLOOR_SPAN = 0.05
FLOOR_GUARD = 20
ABOVE_FLOOR_DB = 20.0
SOURCE_SLACK_DB = 0.05
MIN_LEVEL_STEP_DB = 1.0


class Refused(ValueError):
    """The transient cannot give an intercept."""


def read(path):
    """(time, src, out) from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise Refused(f"{path}: {error}") from None
    names = [name.lower() for name in header]
    if names[:1] != ["time"]:
        raise Refused(f"{path}: the first column is not time")
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise Refused(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: nan or inf in the data")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in ("src", "out") if name not in columns]
    if missing:
        raise Refused(f"{path}: no column {', '.join(missing)}")
    return columns["time"], columns["src"], columns["out"]


def window(time, tones):
    """(sample count, span) of the window, checked for uniform steps and whole periods."""
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_SLACK * step:
        raise Refused("the time points are not uniform (linearize the transient)")
    span = float(time[-1] - time[0])
    count = len(time) - 1
    if abs(span - count * step) > STEP_SLACK * step:
        raise Refused("the time points do not add up to the span")
    for tone in tones:
        periods = span * tone
        if abs(periods - round(periods)) > PERIOD_SLACK:
            raise Refused(f"the window of {span * 1e9:.6g} ns holds {periods:.4f} periods of {tone / 1e9:g} GHz")
    if 0.5 / step <= max(tones):
        raise Refused(f"a step of {step * 1e12:.4g} ps cannot resolve {max(tones) / 1e9:g} GHz")
    return count, span


def amplitudes(values, count):
    """Peak amplitude of each bin under a rectangular window."""
    return 2 * np.abs(np.fft.rfft(values[:count])) / count


def dbm(amplitude, resistance=RESISTANCE):
    return 10 * math.log10(max(amplitude, 1e-300) ** 2 / (2 * resistance) / 1e-3)


def floor_bins(low, high, size):
    """Bins within FLOOR_SPAN of the tones, outside the cluster of intermodulation products."""
    centre = (low + high) // 2
    reach = max(int(FLOOR_SPAN * centre), FLOOR_GUARD + 10)
    chosen = [index for index in range(centre - reach, centre + reach + 1)
              if 0 < index < size and not low - FLOOR_GUARD <= index <= high + FLOOR_GUARD]
    if len(chosen) < 10:
        raise Refused("too few bins around the tones to find the floor")
    return chosen


def figures(time, source, output, pin_dbm, low=10e9, high=10.01e9):
    tones = {"f1": low, "f2": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    count, span = window(time, [low, high, tones["im3_low"], tones["im3_high"]])
    bins = {name: int(round(frequency * span)) for name, frequency in tones.items()}

    out = amplitudes(output, count)
    src = amplitudes(source, count)
    floor = dbm(float(np.median(out[floor_bins(bins["f1"], bins["f2"], len(out))])))
    power = {name: dbm(float(out[index])) for name, index in bins.items()}
    for name, level in power.items():
        if level < floor + ABOVE_FLOOR_DB:
            raise Refused(f"{name} at {tones[name] / 1e9:g} GHz is {level:.1f} dBm, "
                          f"not {ABOVE_FLOOR_DB:g} dB above the floor of {floor:.1f} dBm")

    for name in ("f1", "f2"):
        available = dbm(float(src[bins[name]]), 4 * RESISTANCE)
        if abs(available - pin_dbm) > SOURCE_SLACK_DB:
            raise Refused(f"the source tone at {tones[name] / 1e9:g} GHz is {available:.3f} dBm available, "
                          f"not the stated {pin_dbm:g} dBm")

    iip3_low = pin_dbm + (power["f1"] - power["im3_low"]) / 2
    iip3_high = pin_dbm + (power["f2"] - power["im3_high"]) / 2
    oip3_low = power["f1"] + (power["f1"] - power["im3_low"]) / 2
    oip3_high = power["f2"] + (power["f2"] - power["im3_high"]) / 2
    fundamental = 10 * math.log10((10 ** (power["f1"] / 10) + 10 ** (power["f2"] / 10)) / 2)
    return {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "oip3_dbm": min(oip3_low, oip3_high),
        "oip3_low_dbm": oip3_low,
        "oip3_high_dbm": oip3_high,
        "gain_db": fundamental - pin_dbm,
        "pout_fund_dbm": fundamental,
        "pout_f1_dbm": power["f1"],
        "pout_f2_dbm": power["f2"],
        "pout_im3_low_dbm": power["im3_low"],
        "pout_im3_high_dbm": power["im3_high"],
        "floor_dbm": floor,
    }


def mean_dbm(*levels):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels) / len(levels))


def slopes(first, second):
    """dB of third-order product per dB of fundamental between two runs of figures(), for
    the mean of both sides and for each side against its neighbouring tone."""
    pairs = {
        "im3_slope": (mean_dbm(first["pout_im3_low_dbm"], first["pout_im3_high_dbm"]),
                      mean_dbm(second["pout_im3_low_dbm"], second["pout_im3_high_dbm"]),
                      first["pout_fund_dbm"], second["pout_fund_dbm"]),
        "im3_slope_low": (first["pout_im3_low_dbm"], second["pout_im3_low_dbm"],
                          first["pout_f1_dbm"], second["pout_f1_dbm"]),
        "im3_slope_high": (first["pout_im3_high_dbm"], second["pout_im3_high_dbm"],
                           first["pout_f2_dbm"], second["pout_f2_dbm"]),
    }
    found = {}
    for name, (product_first, product_second, tone_first, tone_second) in pairs.items():
        step = tone_second - tone_first
        if abs(step) < MIN_LEVEL_STEP_DB:
            raise Refused(f"the fundamentals of the two levels differ by {step:.3f} dB, "
                          f"under the {MIN_LEVEL_STEP_DB:g} dB that a slope needs")
        found[name] = (product_second - product_first) / step
    return found


def stated_power(log):
    """The last 'pin_dbm = X' line that the deck printed."""
    with open(log) as handle:
        found = re.findall(r"^\s*pin_dbm\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if not found:
        raise Refused(f"{log}: no pin_dbm line")
    try:
        return float(found[-1])
    except ValueError:
        raise Refused(f"{log}: pin_dbm = {found[-1]} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", help="wrdata file with time, src and out")
    power = parser.add_mutually_exclusive_group(required=True)
    power.add_argument("--pin-dbm", type=float, help="available power of each tone at the antenna")
    power.add_argument("--deck-log", help="the deck's own output, which prints pin_dbm")
    parser.add_argument("--low", type=float, default=10e9, help="lower tone in Hz")
    parser.add_argument("--high", type=float, default=10.01e9, help="upper tone in Hz")
    args = parser.parse_args(argv)
    try:
        pin_dbm = args.pin_dbm if args.deck_log is None else stated_power(args.deck_log)
        found = figures(*read(args.data), pin_dbm, args.low, args.high)
    except (OSError, Refused) as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"two_tone: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
