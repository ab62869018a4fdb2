"""Datasheet curves from the model at each corner: S21, S11, noise figure and the wake-up settling.

Reads the measured.json that the model bench leaves in each run folder (make model-plots).
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import komet_rx_model as model  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
FREQUENCIES = np.linspace(2e9, 18e9, 161)


def load(runs):
    found = {}
    for corner in CORNERS:
        path = runs / corner / "spec" / "model" / corner / "measured.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run the model bench at {corner} first")
        measured = json.loads(path.read_text())
        found[corner] = (model.Parameters.from_runs(measured["blocks"]), measured["chain"])
    return found


def band(axes):
    axes.axvspan(8, 12, color="0.92", zorder=0)
    axes.set_xlabel("frequency (GHz)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)


def figure():
    return plt.subplots(figsize=(6, 3.6), dpi=100, layout="constrained")


def plot_sparameter(found, index, name, limit, out):
    fig, axes = figure()
    for corner, (parameters, chain) in found.items():
        network = model.chain(parameters, FREQUENCIES)
        axes.plot(FREQUENCIES / 1e9, 20 * np.log10(np.abs(network.s[:, index[0], index[1]])), color=COLOURS[corner], label=corner)
        frequency = np.array(chain["frequency"])
        values = np.array(chain[name])
        values = values[:, 0] + 1j * values[:, 1]
        inside = (frequency >= FREQUENCIES[0]) & (frequency <= FREQUENCIES[-1])
        axes.plot(frequency[inside][::8] / 1e9, 20 * np.log10(np.abs(values[inside][::8])), "o", ms=2.5, color=COLOURS[corner])
    axes.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_ylabel(f"{name.upper()} (dB)")
    axes.set_title(f"{name.upper()}, model (lines) and transistors, extracted blocks (dots)", fontsize=9)
    band(axes)
    fig.savefig(out)
    plt.close(fig)


def plot_noise(found, out):
    fig, axes = figure()
    for corner, (parameters, chain) in found.items():
        network = model.chain(parameters, FREQUENCIES)
        axes.plot(FREQUENCIES / 1e9, model.noise_figure_db(network), color=COLOURS[corner], label=corner)
        axes.plot([10], [chain["nf_db"]], "o", ms=4, color=COLOURS[corner])
    axes.axhline(6, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure, model (lines) and transistors at 10 GHz (dots)", fontsize=9)
    band(axes)
    fig.savefig(out)
    plt.close(fig)


def plot_wake(found, out):
    fig, axes = figure()
    for corner, (parameters, _) in found.items():
        start = max(model.release_time(parameters), parameters.wake.t_bias)
        times = start + np.linspace(0, 12e-9, 121)
        errors, _ = model.wake_transient(parameters, times)
        axes.plot(times * 1e9, errors, color=COLOURS[corner], label=f"{corner}, wake {model.wake_ns(parameters):.1f} ns")
        axes.axvline(parameters.wake.t_bias * 1e9, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.axhspan(-1, 1, color="0.92", zorder=0)
    axes.set_xlim(0, None)
    axes.set_xlabel("time after the request (ns)")
    axes.set_ylabel("S21 - final (dB)")
    axes.set_title("Wake-up settling from precharge release, model (dotted: bias within 2 %)", fontsize=9)
    axes.grid(True, color="0.85")
    axes.legend(fontsize=7)
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", type=Path, help="folder with one signoff run folder per corner")
    parser.add_argument("out", type=Path, help="folder for the pictures")
    args = parser.parse_args(argv)
    try:
        found = load(args.runs)
    except (OSError, KeyError, ValueError, model.ModelError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    plot_sparameter(found, (1, 0), "s21", 10, args.out / "model_s21.png")
    plot_sparameter(found, (0, 0), "s11", -7, args.out / "model_s11.png")
    plot_noise(found, args.out / "model_nf.png")
    plot_wake(found, args.out / "model_wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
