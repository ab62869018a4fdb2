"""Input 1 dB compression point of the receive chain from a single-tone transient stepped
in power.

Each file holds one level: the open-circuit source voltage (src) and the output into
50 ohm (out) on uniform time points over whole periods of the tone, as for the two-tone
intercept. The tone's amplitude at the source gives the available power at the antenna,
and the output's gives the power into the load, so the gain is the transducer gain. The
small-signal gain is the mean of the lowest levels, which must agree within FLAT_DB. The
compression point is where the gain first falls 1 dB below it, interpolated linearly in
dB between the two levels on either side, which must lie within MAX_STEP_DB. The gain of
every level up to the one above the point must agree within SETTLED_DB between the two
halves of its window, or the level has not settled and the sweep is refused. Levels
further up are read but not judged.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.post import two_tone  # noqa: E402

TONE = 10e9
COMPRESSION_DB = 1.0
FLAT_POINTS = 3
FLAT_DB = 0.05
MAX_STEP_DB = 1.0
SAME_LEVEL_DB = 0.01
SETTLED_DB = 0.002
Refused = two_tone.Refused


def powers(time, source, output, tone):
    """(available input power, output power) in dBm over whole periods of the tone."""
    count, span = two_tone.window(time, [tone])
    index = int(round(tone * span))
    available = two_tone.dbm(float(two_tone.amplitudes(source, count)[index]), 4 * two_tone.RESISTANCE)
    delivered = two_tone.dbm(float(two_tone.amplitudes(output, count)[index]))
    return available, delivered


def level(time, source, output, tone=TONE):
    """(available input power, output power, gain change from the first half of the window
    to the second) of one level."""
    available, delivered = powers(time, source, output, tone)
    middle = (len(time) - 1) // 2
    try:
        first = powers(time[:middle + 1], source[:middle + 1], output[:middle + 1], tone)
        second = powers(time[middle:], source[middle:], output[middle:], tone)
    except Refused as error:
        raise Refused(f"half of the window: {error}") from None
    return available, delivered, (second[1] - second[0]) - (first[1] - first[0])


def figures(levels):
    """Compression figures from level() of every level, in any order."""
    levels = sorted(levels)
    if len(levels) < FLAT_POINTS + 2:
        raise Refused(f"{len(levels)} levels, too few for a small-signal gain and a compression point")
    inputs = np.array([entry[0] for entry in levels])
    gains = np.array([entry[1] - entry[0] for entry in levels])
    close = np.flatnonzero(np.diff(inputs) < SAME_LEVEL_DB)
    if len(close):
        raise Refused(f"two levels at {inputs[close[0]]:.3f} dBm")

    flat = gains[:FLAT_POINTS]
    if np.ptp(flat) > FLAT_DB:
        raise Refused(f"the gain at the lowest {FLAT_POINTS} levels ({inputs[0]:.2f} to {inputs[FLAT_POINTS - 1]:.2f} dBm) "
                      f"spans {np.ptp(flat):.3f} dB, more than {FLAT_DB:g} dB, so the sweep starts too high")
    small_signal = float(np.mean(flat))

    compression = small_signal - gains
    beyond = np.flatnonzero(compression >= COMPRESSION_DB)
    if not len(beyond):
        raise Refused(f"the gain falls at most {np.max(compression):.3f} dB up to {inputs[-1]:.2f} dBm, "
                      f"never {COMPRESSION_DB:g} dB")
    above = int(beyond[0])
    below = above - 1
    if above < FLAT_POINTS:
        raise Refused("the gain is compressed within the levels taken as small-signal")
    if inputs[above] - inputs[below] > MAX_STEP_DB:
        raise Refused(f"the levels around the point, {inputs[below]:.2f} and {inputs[above]:.2f} dBm, "
                      f"are more than {MAX_STEP_DB:g} dB apart")
    drifts = np.array([entry[2] for entry in levels[:above + 1]])
    moving = np.flatnonzero(np.abs(drifts) > SETTLED_DB)
    if len(moving):
        raise Refused(f"at {inputs[moving[0]]:.2f} dBm the gain moves {drifts[moving[0]]:+.3f} dB between the halves "
                      f"of the window, more than {SETTLED_DB:g} dB, so the level has not settled")
    share = (COMPRESSION_DB - compression[below]) / (compression[above] - compression[below])
    input_point = float(inputs[below] + share * (inputs[above] - inputs[below]))
    return {
        "ip1db_dbm": input_point,
        "op1db_dbm": input_point + small_signal - COMPRESSION_DB,
        "gain_db": small_signal,
        "expansion_db": float(max(0.0, -np.min(compression[:above]))),
        "pin_low_dbm": float(inputs[0]),
        "pin_high_dbm": float(inputs[-1]),
        "drift_max_db": float(np.max(np.abs(drifts))),
        "levels": float(len(levels)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", nargs="+", help="wrdata files with time, src and out, one level each")
    parser.add_argument("--tone", type=float, default=TONE, help="tone in Hz")
    args = parser.parse_args(argv)
    try:
        levels = []
        for path in args.data:
            columns = two_tone.read(path)
            try:
                levels.append(level(*columns, args.tone))
            except Refused as error:
                raise Refused(f"{path}: {error}") from None
        found = figures(levels)
    except (OSError, Refused) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"compression: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
