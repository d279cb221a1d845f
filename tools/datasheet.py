#!/usr/bin/env python3
"""The datasheet's plots from one `signoff sim` of the trim and model benches (make datasheet-plots)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
except ImportError:
    sys.exit("datasheet: matplotlib is missing (make setup-plots)")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vitaltrack import trim  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TEMPERATURES = (-40, 0, 27, 85, 125)
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def figures(folder):
    """name = number lines of a bench run's command.log."""
    path = folder / "command.log"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def response(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        folder = runs / "trim" / f"{corner}_temp_27"
        frequency, magnitude = map(np.asarray, trim.read_sweep(folder / "sweep_shipped.csv"))
        order = np.argsort(frequency)
        code = int(figures(folder)["code"])
        axes.semilogx(frequency[order] / 1e6, 20 * np.log10(magnitude[order]), color=COLOURS[corner],
                      label=f"{corner}, code {code}")
    ticks = [0.6, 1, 1.5, 2, 3, 4, 6]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("V(OUT) / V(IN) (dB)")
    axes.set_title("Response after trim, 27 C, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, out / "response.png")


def f0_against_temperature(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        values = [2.0 * (1 + figures(runs / "trim" / f"{corner}_temp_{t}")["f0_err_pct"] / 100) for t in TEMPERATURES]
        axes.plot(TEMPERATURES, values, "o-", color=COLOURS[corner], label=f"{corner}, transistors")
        modelled = [(t, figures(runs / "model" / f"{corner}_temp_{t}")["f0_model_mhz"]) for t in (-40, 27, 125)]
        axes.plot(*zip(*modelled), "x", color=COLOURS[corner], markersize=9, label=f"{corner}, model")
    axes.axhspan(1.96, 2.04, color="0.9", zorder=0)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title("f0 with the code set at 27 C")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    save(figure, out / "f0_temperature.png")


def mismatch(runs, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for temperature, colour in ((-40, "tab:blue"), (125, "tab:red")):
        folders = sorted((runs / "trim").glob(f"tt_temp_{temperature}_*"))
        errors = [figures(folder)["f0_err_pct"] for folder in folders]
        if len(errors) < 2:
            raise FileNotFoundError(f"no mismatch samples at tt, {temperature} C in {runs / 'trim'}")
        mean, sigma = np.mean(errors), np.std(errors, ddof=1)
        edges = np.arange(min(-4.0, np.floor(min(errors))), max(4.0, np.ceil(max(errors))) + 0.01, 0.25)
        axes.hist(errors, bins=edges, alpha=0.6, color=colour,
                  label=f"{temperature} C: {len(errors)} samples, mean {mean:+.2f} %, sigma {sigma:.2f} %")
    axes.axvline(-4, color="k", linewidth=0.8)
    axes.axvline(4, color="k", linewidth=0.8)
    axes.set_xlabel("f0 error from 2.00 MHz (%)")
    axes.set_ylabel("samples")
    axes.set_title("Mismatch, tt, code set at 27 C in each sample")
    axes.legend(fontsize=8)
    save(figure, out / "f0_mismatch.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the spec folder of the signoff sim")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        response(arguments.runs, arguments.out)
        f0_against_temperature(arguments.runs, arguments.out)
        mismatch(arguments.runs, arguments.out)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
