"""Photo-transfer curve and column FPN plots from the model bench's runs."""

import argparse
import glob
import json
import os
import sys

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

from model import corners, mismatch, ptc

KEYS = ("corner", "temp", "gain", "fd_reset", "fd", "amp", "col", "weight", "pga", "model_gain",
        "noise", "capacitance", "sigma", "figures")


class PlotError(Exception):
    pass


def load(folder):
    """Every model.json below folder, by the name of its run folder."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*", "model.json"))):
        try:
            with open(path) as handle:
                result = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise PlotError(f"{path}: {error}") from None
        missing = [key for key in KEYS if key not in result]
        if missing:
            raise PlotError(f"{path}: no {', '.join(missing)}")
        found[os.path.basename(os.path.dirname(path))] = result
    if not found:
        raise PlotError(f"no model.json below {folder}; run the model bench first")
    return found


def draw_ptc(result, path):
    signal = np.geomspace(0.0005, 0.3, 150)
    fd, amp, col = (np.array(result[key]) for key in ("fd", "amp", "col"))
    read = result["noise"]["total"]
    output, slope, temporal = ptc.photo_transfer(signal, result["fd_reset"], fd, amp, col, result["weight"],
                                                 result["pga"], read, result["capacitance"]["c_fd"])
    inside = signal <= 0.2
    fit, offset = np.polyfit(signal[inside], output[inside], 1)

    figure = Figure(figsize=(7, 3), dpi=100)
    left, right = figure.subplots(1, 2)
    left.plot(1000 * signal, output, label="model")
    left.plot(1000 * signal[inside], fit * signal[inside] + offset, "--", label="best fit to 200 mV")
    left.set_xlabel("FD signal (mV)")
    left.set_ylabel("CDS output (V)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    right.loglog(1000 * output, 1000 * temporal, label="read and shot noise")
    right.loglog(1000 * output, 1000 * read * slope, ":", color="grey", label="read noise alone")
    right.set_ylim(bottom=0.8 * 1000 * read * slope.min())
    for axis, subs in ((right.xaxis, (1,)), (right.yaxis, (1, 2, 5))):
        axis.set_major_locator(LogLocator(subs=subs))
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(NullFormatter())
    right.set_xlabel("CDS output (mV)")
    right.set_ylabel("rms noise at output (mV)")
    right.legend(fontsize=7)
    right.grid(alpha=0.3, which="both")

    figure.suptitle(f"Photo-transfer curve, {result['corner']}, {result['temp']:g} C, gain {result['gain']}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def draw_fpn(result, path, signal=0.1, columns=256, seed=1):
    gains = mismatch.column_gains(result["model_gain"], result["sigma"]["gain"], columns, seed)
    outputs, spread = mismatch.column_fpn(gains, signal)
    deviation = 1000 * (outputs - outputs.mean())

    figure = Figure(figsize=(7, 2.6), dpi=100)
    axes = figure.subplots()
    axes.plot(np.arange(columns), deviation, ".", markersize=3)
    for sign in (1, -1):
        axes.axhline(sign * 1000 * spread, color="grey", linestyle=":")
    axes.set_xlabel("column")
    axes.set_ylabel("output - mean (mV)")
    axes.set_title(f"Column FPN at {1000 * signal:.0f} mV FD signal, {result['corner']}, gain {result['gain']}: "
                   f"{100 * spread / outputs.mean():.2f}% rms", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds the model bench's run folders")
    parser.add_argument("out", help="folder for ptc.png and fpn.png")
    args = parser.parse_args(argv)

    try:
        results = load(args.runs)

        # pick the worst runs at gain 4, where the read noise is defined
        four = {name: run for name, run in results.items() if run["gain"] == 4}
        if not four:
            raise PlotError(f"no run at gain 4 below {args.runs}")
        noisiest, noise_uv = corners.worst({name: run["figures"]["read_noise_uv"] for name, run in four.items()})
        widest, sigma = corners.worst({name: run["figures"]["gain_sigma_pct"] for name, run in four.items()})
        print(f"plots: {len(four)} runs at gain 4; photo-transfer curve at {noisiest} ({noise_uv:.0f} uV), "
              f"FPN at {widest} ({sigma:.2f}%)", file=sys.stderr)
        os.makedirs(args.out, exist_ok=True)
        draw_ptc(results[noisiest], os.path.join(args.out, "ptc.png"))
        draw_fpn(results[widest], os.path.join(args.out, "fpn.png"))
    except (PlotError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
