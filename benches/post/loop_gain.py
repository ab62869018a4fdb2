"""Loop gain and phase margin from a Tian probe.

The deck writes two ac runs at the break: the voltage injection (v_voltage, i_voltage) and
the current injection (v_current, i_current), with v the driven side's voltage and i the
current through the series source. The return ratio is
    T = -1 / (1 - 1 / (2 (i_voltage v_current - v_voltage i_current) + v_voltage + i_current))
(Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits
and Devices Magazine, 2001), positive at low frequency for negative feedback. The margin is
180 degrees plus the phase of T, taken at every downward unity crossing, and the lowest counts.
"""

import argparse
import sys

import numpy as np

NAMES = ["v_voltage", "i_voltage", "v_current", "i_current"]


class Refused(ValueError):
    """The file cannot give a margin."""


def read(path):
    """(frequency, {name: complex column}) from an ngspice wrdata file with complex columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise Refused(f"{path}: {error}") from None
    if not header or header[0] != "frequency":
        raise Refused(f"{path}: the first column is not frequency")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise Refused(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise Refused(f"{path}: nan or inf in the data")

    columns = {}
    for index in range(1, len(header), 2):
        name = header[index].split(".")[-1].lower()
        if index + 1 >= len(header) or header[index + 1] != header[index]:
            raise Refused(f"{path}: {header[index]} has no imaginary column")
        columns[name] = data[:, index] + 1j * data[:, index + 1]
    missing = [name for name in NAMES if name not in columns]
    if missing:
        raise Refused(f"{path}: no column {', '.join(missing)}")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise Refused(f"{path}: frequency does not rise")
    return frequency, columns


def return_ratio(columns):
    v1, i1, v2, i2 = (columns[name] for name in NAMES)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margin(frequency, ratio):
    """(lowest phase margin in degrees, its frequency) over the downward unity crossings of RATIO."""
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise Refused(f"the loop gain is {20 * np.log10(magnitude[0]):.2f} dB at the lowest frequency, so it has no unity crossing")
    if np.real(ratio[0]) <= 0:
        raise Refused("the return ratio is not positive at the lowest frequency, so the loop is not negative feedback there")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_magnitude = np.log10(magnitude)
    log_frequency = np.log10(frequency)

    margins = []
    for index in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        at = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        phase_at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + phase_at, at))
    if not margins:
        raise Refused(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", help="wrdata file of the two ac runs")
    arguments = parser.parse_args(argv)
    try:
        frequency, columns = read(arguments.data)
        ratio = return_ratio(columns)
        phase_margin, unity = margin(frequency, ratio)
    except Refused as error:
        print(f"loop_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"loop_gain_db = {20 * np.log10(abs(ratio[0])):.4g}")
    print(f"unity_mhz = {unity / 1e6:.4g}")
    print(f"phase_margin_deg = {phase_margin:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
