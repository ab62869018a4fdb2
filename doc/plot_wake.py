"""Datasheet picture of the wake-up transient on transistors: S21 at 10 GHz, pchg and the bases.

Reads the wake.txt that the wake bench leaves in its run folder.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.post import wake  # noqa: E402

TONE = 10e9


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("listing", type=Path, help="wake.txt of one wake run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="Wake-up at tt, transistors")
    args = parser.parse_args(argv)
    try:
        columns = wake.read(args.listing, ["time", "src", "out", "rx_req", "pchg", "base1", "base2"])
        centres, s21 = wake.s21_trace(columns, TONE)
        request = wake.crossing(columns["time"], columns["rx_req"], 0.5 * np.max(columns["rx_req"]))
        settled, final, _ = wake.wake_time(centres, s21, request)
    except (OSError, ValueError) as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    time = columns["time"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True, layout="constrained")
    top.plot((centres - request) * 1e9, s21, color="black")
    top.axhspan(final - 1, final + 1, color="0.9", zorder=0)
    top.axvline(settled * 1e9, color="tab:red", linestyle="--", linewidth=0.8)
    top.set_ylim(final - 25, final + 5)
    top.set_ylabel("S21 at 10 GHz (dB)")
    top.set_title(f"{args.title}, wake {settled * 1e9:.1f} ns", fontsize=9)
    top.grid(True, color="0.85")

    release = wake.crossing(time, columns["pchg"], 0.5 * np.max(columns["pchg"]), rising=False)
    for axes in (top, bottom):
        axes.axvline((release - request) * 1e9, color="tab:blue", linestyle=":", linewidth=0.8)
    # bases averaged over each period of the tone
    step = 1 / TONE / 50
    for name, colour, label in (("base1", "tab:orange", "lna base"), ("base2", "tab:green", "gain-stage base")):
        grid, values = wake.uniform(time, columns[name], step)
        mean = np.convolve(values, np.ones(50) / 50, mode="same")
        keep = (grid > request - 2e-9) & (grid < grid[-1] - 1e-9)
        bottom.plot((grid[keep] - request) * 1e9, 1e3 * (mean[keep] - mean[keep][-1]), color=colour, label=label)
    bottom.set_ylim(-20, 20)
    bottom.set_ylabel("base - final (mV)")
    bottom.set_xlim(-5, 45)
    bottom.set_xlabel("time after rx_req (ns), dotted: pchg falls")
    bottom.grid(True, color="0.85")
    bottom.legend(fontsize=7)
    fig.savefig(args.out)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
