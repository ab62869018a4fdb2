"""S-parameter figures of the receive chain from a two-port Touchstone file."""

import argparse
import sys

import numpy as np
import skrf


def read(path):
    network = skrf.Network(str(path))
    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports} ports, a two-port is needed")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"{path}: S-parameters hold nan or inf")
    return network.f, network.s


def band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points from {low:g} to {high:g} Hz")
    return inside


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point:g} Hz lies outside the sweep")
    return np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag)


def db(value):
    return 20 * np.log10(np.abs(value))


def mu(s):
    """Edwards-Sinsky stability factor from port 1, for each frequency of an (n, 2, 2) array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def figures(frequency, s):
    match = band(frequency, 8e9, 12e9)
    stable = band(frequency, 0.1e9, 40e9)
    return {
        "s11_max_db": float(np.max(db(s[match, 0, 0]))),
        "s21_db": float(db(at(frequency, s[:, 1, 0], 10e9))),
        "s22_max_db": float(np.max(db(s[match, 1, 1]))),
        "mu_min": float(np.min(mu(s[stable]))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("touchstone")
    args = parser.parse_args(argv)
    try:
        found = figures(*read(args.touchstone))
    except (OSError, ValueError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
