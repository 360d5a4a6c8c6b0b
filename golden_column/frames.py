"""Linearity of the CDS chain from a series of frames."""

import argparse
import os
import sys

import numpy as np

from golden_column.linear import MeasureError, deviation_pct, read_table


def swing_deviation_pct(step, out, swing):
    """Deviation over the frames from dark up to the first that reaches swing.

    The covered swing is never less than asked for, so a corner with a
    smaller FD capacitance is judged over a slightly wider swing.
    """
    order = np.argsort(step)
    step, out = np.asarray(step)[order], np.asarray(out)[order]
    reach = np.nonzero(step >= swing)[0]
    if len(reach) == 0:
        raise MeasureError(f"no frame reaches a {1000 * swing:.0f} mV swing")
    last = reach[0]
    if last < 2:
        raise MeasureError("fewer than three frames inside the swing")
    return deviation_pct(step[: last + 1], out[: last + 1]), step[last]


def linear_range(step, out, limit_pct=1.0):
    """Widest swing from dark whose frames stay within limit_pct.

    Between the last frame inside the limit and the first outside it, the
    swing is interpolated on the deviation.
    """
    order = np.argsort(step)
    step, out = np.asarray(step)[order], np.asarray(out)[order]
    if len(step) < 3:
        raise MeasureError("fewer than three frames")
    previous = None
    for last in range(2, len(step)):
        deviation = deviation_pct(step[: last + 1], out[: last + 1])
        if deviation > limit_pct:
            if previous is None:
                return 0.0
            low_step, low_dev = previous
            share = (limit_pct - low_dev) / (deviation - low_dev)
            return low_step + share * (step[last] - low_step)
        previous = (step[last], deviation)
    return step[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file with fd_step and vout, in $SIGNOFF_DIR if set")
    parser.add_argument("--swing-mv", type=float, default=200.0)
    parser.add_argument("--limit-pct", type=float, default=1.0)
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        step, out = read_table(path, ["fd_step", "vout"])
        print(f"linearity of {len(step)} frames up to {1000 * step.max():.0f} mV", file=sys.stderr)
        deviation, covered = swing_deviation_pct(step, out, args.swing_mv / 1000)
        span = linear_range(step, out, args.limit_pct)
    except MeasureError as error:
        print(f"frames: {error}", file=sys.stderr)
        return 1
    print(f"swing_mv = {1000 * covered:.1f}")
    print(f"deviation_pct = {deviation:.4f}")
    print(f"range_mv = {1000 * span:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
