"""Linearity of a transfer curve: best-fit deviation and linear range."""

import argparse
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, columns):
    """Read named columns from an ngspice wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 3:
        raise MeasureError(f"{path}: too few rows or ragged columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value that is not finite")
    return [table[:, header.index(name)] for name in columns]


def deviation_pct(x, y):
    """Largest distance from the least-squares line, as a share of the full-scale output."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("need three or more points of equal length")
    slope, offset = np.polyfit(x, y, 1)
    fit = slope * x + offset
    full_scale = abs(fit.max() - fit.min())
    if full_scale == 0:
        raise MeasureError("flat transfer, no full scale")
    return 100 * np.max(np.abs(y - fit)) / full_scale


def linear_range(x, y, start, limit_pct=1.0, step=0.001, first=0.02):
    """Widest swing down from start whose deviation stays within limit_pct.

    The swing grows in steps until the deviation first exceeds the limit, so
    a range is never counted across a region that failed.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if start > x.max() + 1e-9 or start < x.min():
        raise MeasureError(f"start {start} outside the swept input")
    best = 0.0
    swing = first
    while start - swing >= x.min() - 1e-12:
        inside = (x <= start + 1e-12) & (x >= start - swing - 1e-12)
        if deviation_pct(x[inside], y[inside]) > limit_pct:
            break
        best = swing
        swing += step
    return best


def pixel_gain(x, y, start, step):
    """Secant of an inverting transfer over a step down from start: the rise of y per volt of fall in x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("need three or more points of equal length")
    if not step > 0:
        raise MeasureError(f"step {step} is not positive")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if start > x.max() + 1e-9 or start - step < x.min() - 1e-9:
        raise MeasureError(f"{start:.4f} V down by {step:.4f} V leaves the swept input")
    return float((np.interp(start - step, x, y) - np.interp(start, x, y)) / step)


def read_start(path):
    """The top of the swing, the one number in a file that the bench writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            return float(handle.read().split()[0])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: no number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file, relative to $SIGNOFF_DIR if that is set")
    parser.add_argument("--x", required=True, help="input column")
    parser.add_argument("--y", required=True, help="output column")
    parser.add_argument("--start", type=float, help="top of the swing (default: largest input)")
    parser.add_argument("--start-from", help="file holding the top of the swing as one number")
    parser.add_argument("--limit-pct", type=float, default=1.0)
    parser.add_argument("--min-range-mv", type=float, help="also print range_ok against this range")
    parser.add_argument("--gain-step-mv", type=float, help="also print pixel_gain, the secant over this step down")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, args.table)
    try:
        x, y = read_table(path, [args.x, args.y])
        start = args.start
        if args.start_from:
            start = read_start(os.path.join(folder, args.start_from))
        if start is None:
            start = float(np.max(x))
        print(f"linear range from {start:.4f} V, limit {args.limit_pct}%", file=sys.stderr)
        span = linear_range(x, y, start, args.limit_pct)
        gain = None
        if args.gain_step_mv is not None:
            print(f"pixel gain over {args.gain_step_mv} mV down from the start", file=sys.stderr)
            gain = pixel_gain(x, y, start, args.gain_step_mv / 1000)
    except MeasureError as error:
        print(f"linear: {error}", file=sys.stderr)
        return 1
    print(f"range_mv = {1000 * span:.1f}")
    if args.min_range_mv is not None:
        print(f"range_ok = {int(1000 * span >= args.min_range_mv)}")
    if gain is not None:
        print(f"pixel_gain = {gain:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
