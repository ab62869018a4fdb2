"""Noise figure at one frequency from ngspice's per-source output noise.

The source resistor is simulated at the corner's temperature like every other part, so its
noise is scaled to the 290 K of the definition here, not through a resistor's temp= (which
ngspice versions handle differently):

    F = 1 + (N_total - N_source) / (N_source * 290 / T)

with N the output noise power densities and T the corner's temperature in kelvin.
"""

import argparse
import math
import os
import re
import sys
from collections import defaultdict

T0 = 290.0
LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def read(text):
    """{name: value} of the 'name = value' lines that 'print all' writes for one frequency."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"line {number} is not 'name = value': {line.strip()[:60]}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {match[1]} is {value}")
        found[match[1].lower()] = value
    if "onoise_spectrum" not in found:
        raise ValueError("no onoise_spectrum: the noise analysis did not run or was not printed")
    return found


def device_totals(values):
    """{device: output noise density} for each device, leaving out the parts (_thermal, _1overf, ...)."""
    names = [name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    named = set(names)
    totals = {}
    for name in names:
        stem, _, suffix = name.rpartition("_")
        if stem and stem in named and "." not in suffix:
            continue
        totals[name] = values["onoise_" + name]
    return totals


def noise_figure(values, source, kelvin):
    if kelvin <= 0:
        raise ValueError(f"temperature {kelvin} K")
    totals = device_totals(values)
    if source not in totals:
        raise ValueError(f"no output noise from the source {source!r}")
    total = values["onoise_spectrum"] ** 2
    summed = sum(value ** 2 for value in totals.values())
    if not math.isclose(summed, total, rel_tol=0.01):
        raise ValueError(f"the devices' noise adds up to {summed:.4g}, not the total {total:.4g}: the listing is incomplete")
    from_source = totals[source] ** 2
    if from_source <= 0:
        raise ValueError("the source gives no output noise")
    factor = 1 + (total - from_source) / (from_source * T0 / kelvin)
    return 10 * math.log10(factor), totals


def block_of(device, depth):
    """The instance path of a device, cut to depth levels: 'q.xdut.xlna.xq1.qnpn13g2' -> 'xdut_xlna'."""
    parts = device.split(".")
    path = [part for part in parts[1:-1] if part.startswith("x")]
    return "_".join(path[:depth]) if path else "bench"


def shares(totals, source, depth):
    """Each block's share of the output noise that is not the source's, in percent."""
    excess = sum(value ** 2 for name, value in totals.items() if name != source)
    grouped = defaultdict(float)
    for name, value in totals.items():
        if name != source:
            grouped[re.sub(r"\W", "_", block_of(name, depth))] += value ** 2
    return {block: 100 * power / excess for block, power in sorted(grouped.items())} if excess > 0 else {}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("listing", help="the noise1 plot, printed as 'name = value' lines")
    parser.add_argument("--source", required=True, help="the source resistor, as ngspice names it (e.g. rs or r.xport.r1)")
    parser.add_argument("--temp", type=float, default=None, help="corner temperature in C (default: SIGNOFF_TEMP)")
    parser.add_argument("--depth", type=int, default=2, help="instance levels that make a block")
    parser.add_argument("--prefix", default="nf", help="prefix of the printed names")
    args = parser.parse_args(argv)
    try:
        celsius = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
        with open(args.listing) as handle:
            values = read(handle.read())
        figure, totals = noise_figure(values, args.source.lower(), celsius + 273.15)
    except (OSError, KeyError, ValueError) as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1
    print(f"{args.prefix}_db = {figure:.4f}")
    for block, share in shares(totals, args.source.lower(), args.depth).items():
        print(f"{args.prefix}_share_{block}_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
