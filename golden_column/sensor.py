"""Sensor figures of the macro from its bench runs."""

import argparse
import math
import os
import sys

from golden_column.figures import read_figures
from golden_column.linear import MeasureError

ELECTRON = 1.602176634e-19
ARRAY_PIXELS = 256 * 256
SENSOR = ["fd_reset_mv", "fd_step_mv", "charge_fc", "bp_reset_ua", "bp_full_ua", "bp_peak_ua",
          "bp_dark_charge_pc", "bp_bright_charge_pc"]
NOISE = ["read_noise_uv"]
NOISE_GAIN8 = ["read_noise_uv", "a_small_signal", "g_sf_small_signal"]
PIXEL_DC = ["range_mv"]
OUTPUT_SWING_MV = 700.0


class SensorError(MeasureError):
    pass


def read_run(folder, names):
    """Named figures of a run folder, from its run.log and its post step's post.log."""
    if not os.path.isdir(folder):
        raise SensorError(f"{folder}: no such run folder")
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    logs = [path for path in logs if os.path.isfile(path)]
    if not logs:
        raise SensorError(f"{folder}: no run.log")
    figures = {}
    for path in logs:
        figures.update(read_figures(path, [], optional=names))
    missing = [name for name in names if name not in figures]
    if missing:
        raise SensorError(f"{folder}: no {', '.join(missing)}")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SensorError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def window(sensor, pixel_dc, margin_mv):
    """FD reset level, lowest FD at full scale and the highest pinning voltage served."""
    reset_mv, = need(sensor, ["fd_reset_mv"], "sensor run")
    range_mv, = need(pixel_dc, ["range_mv"], "pixel_dc run")
    if range_mv <= 0:
        raise SensorError("pixel_dc run: range_mv must be positive")
    lowest_mv = reset_mv - range_mv
    return {"fd_reset_mv": reset_mv, "range_mv": range_mv, "fd_full_scale_mv": lowest_mv,
            "pinning_max_mv": lowest_mv - margin_mv}


def sensor_figures(sensor, noise, pixel_dc, margin_mv=300.0, frame_rate=1000.0):
    """Conversion gain, noise and full well in electrons, dynamic range and BP current."""
    step_mv, charge_fc = need(sensor, ["fd_step_mv", "charge_fc"], "sensor run")
    if step_mv <= 0 or charge_fc <= 0:
        raise SensorError("sensor run: the FD step and the charge must be positive")
    read_uv, = need(noise, ["read_noise_uv"], "noise run")
    if read_uv <= 0:
        raise SensorError("noise run: read_noise_uv must be positive")
    reset_ua, full_ua, peak_ua, dark_pc, bright_pc = need(
        sensor, ["bp_reset_ua", "bp_full_ua", "bp_peak_ua", "bp_dark_charge_pc",
                 "bp_bright_charge_pc"], "sensor run")

    # conversion gain from the frame's charge and FD step
    electrons = charge_fc * 1e-15 / ELECTRON
    gain_uv = 1000 * step_mv / electrons
    result = window(sensor, pixel_dc, margin_mv)
    result.update({
        "fd_capacitance_ff": charge_fc / (step_mv / 1000),
        "conversion_gain_uv": gain_uv,
        "read_noise_uv": read_uv,
        "read_noise_e": read_uv / gain_uv,
        "full_well_e": 1000 * result["range_mv"] / gain_uv,
    })
    result["dynamic_range_db"] = 20 * math.log10(result["full_well_e"] / result["read_noise_e"])

    # BP current: per pixel, its frame average, and a whole array's draw
    result.update({
        "bp_reset_ua": reset_ua,
        "bp_full_ua": full_ua,
        "bp_dark_average_na": 1e-3 * dark_pc * frame_rate,
        "bp_bright_average_na": 1e-3 * bright_pc * frame_rate,
        "array_settled_ma": 1e-3 * full_ua * ARRAY_PIXELS,
        "array_peak_ma": 1e-3 * peak_ua * ARRAY_PIXELS,
    })
    return result


def gain8_figures(noise, conversion_gain_uv, range_mv, swing_mv=OUTPUT_SWING_MV):
    """Read noise in electrons at gain 8, and the full well that fits the output swing there."""
    read_uv, amplifier, follower = need(noise, NOISE_GAIN8, "gain-8 noise run")
    if read_uv <= 0 or amplifier <= 0 or follower <= 0 or conversion_gain_uv <= 0:
        raise SensorError("gain-8 noise run: the noise, A and G_SF must be positive")

    # FD swing that takes VOUT through the PGA's output swing at gain 8
    swing_fd_mv = swing_mv / (amplifier / 2 * follower * 8)
    usable_mv = min(range_mv, swing_fd_mv)
    return {
        "read_noise_gain8_uv": read_uv,
        "read_noise_gain8_e": read_uv / conversion_gain_uv,
        "swing_gain8_mv": swing_fd_mv,
        "full_well_gain8_e": 1000 * usable_mv / conversion_gain_uv,
    }


def worst(rows, key, highest):
    """The corner whose key is highest (or lowest), as (corner, value)."""
    if not rows:
        raise SensorError("no corners")
    pick = max if highest else min
    corner = pick(rows, key=lambda name: rows[name][key])
    return corner, rows[corner][key]


SENSOR_COLUMNS = [
    ("fd_capacitance_ff", "FD capacitance (fF)", "{:.2f}"),
    ("conversion_gain_uv", "conversion gain (uV/e-)", "{:.2f}"),
    ("read_noise_uv", "read noise at FD (uV)", "{:.1f}"),
    ("read_noise_e", "read noise (e-)", "{:.1f}"),
    ("range_mv", "1% linear range at FD (mV)", "{:.0f}"),
    ("full_well_e", "linear full well (e-)", "{:.0f}"),
    ("dynamic_range_db", "dynamic range (dB)", "{:.1f}"),
    ("bp_reset_ua", "BP current at reset level (uA)", "{:.2f}"),
    ("bp_full_ua", "BP current at the 300 mV frame (uA)", "{:.2f}"),
    ("bp_dark_average_na", "average BP current at 1000 fps, dark (nA)", "{:.2f}"),
    ("bp_bright_average_na", "average BP current at 1000 fps, 300 mV frame (nA)", "{:.2f}"),
    ("array_settled_ma", "256 x 256 array, settled at the 300 mV frame (mA)", "{:.0f}"),
    ("array_peak_ma", "256 x 256 array, peak at BP's edge (mA)", "{:.0f}"),
]

GAIN8_COLUMNS = [
    ("read_noise_gain8_uv", "read noise at FD, gain 8 (uV)", "{:.1f}"),
    ("read_noise_gain8_e", "read noise, gain 8 (e-)", "{:.1f}"),
    ("swing_gain8_mv", "FD swing filling the 0.7 V output swing at gain 8 (mV)", "{:.0f}"),
    ("full_well_gain8_e", "full well within the output swing, gain 8 (e-)", "{:.0f}"),
]

WINDOW_COLUMNS = [
    ("fd_reset_mv", "FD reset level (mV)", "{:.0f}"),
    ("range_mv", "1% linear range (mV)", "{:.0f}"),
    ("fd_full_scale_mv", "lowest FD at full scale (mV)", "{:.0f}"),
    ("pinning_max_mv", "highest pinning voltage served (mV)", "{:.0f}"),
]


def table(rows, columns):
    """An RST list-table with one column per corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - figure"]
    lines += [f"     - {name}" for name in rows]
    for key, label, form in columns:
        lines.append(f"   * - {label}")
        lines += [f"     - {form.format(rows[name][key])}" for name in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs=4, action="append", default=[],
                        metavar=("NAME", "SENSOR", "NOISE", "PIXEL_DC"),
                        help="a corner and its sensor, noise and pixel_dc run folders")
    parser.add_argument("--gain8", nargs=2, action="append", default=[], metavar=("NAME", "NOISE"),
                        help="a corner given with --corner and its noise run folder at gain 8")
    parser.add_argument("--window", nargs=3, action="append", default=[],
                        metavar=("NAME", "SENSOR", "PIXEL_DC"),
                        help="a corner for the photodiode window alone")
    parser.add_argument("--margin-mv", type=float, default=300.0,
                        help="FD's margin above the pinning voltage for a complete transfer")
    parser.add_argument("--out", help="RST file for the tables")
    args = parser.parse_args(argv)
    if not args.corner and not args.window:
        parser.error("give at least one --corner or --window")

    try:
        sensor_rows, window_rows = {}, {}
        for name, sensor, noise, pixel_dc in args.corner:
            print(f"sensor figures at {name}")
            sensor_rows[name] = sensor_figures(read_run(sensor, SENSOR), read_run(noise, NOISE),
                                               read_run(pixel_dc, PIXEL_DC), args.margin_mv)
            window_rows[name] = sensor_rows[name]
        for name, noise in args.gain8:
            if name not in sensor_rows:
                raise SensorError(f"--gain8 {name}: no --corner {name} before it")
            print(f"gain-8 figures at {name}")
            row = sensor_rows[name]
            row.update(gain8_figures(read_run(noise, NOISE_GAIN8), row["conversion_gain_uv"], row["range_mv"]))
        if args.gain8 and len({name for name, _ in args.gain8}) != len(sensor_rows):
            raise SensorError("give --gain8 for every --corner or for none")
        for name, sensor, pixel_dc in args.window:
            print(f"photodiode window at {name}")
            window_rows[name] = window(read_run(sensor, ["fd_reset_mv"]),
                                       read_run(pixel_dc, PIXEL_DC), args.margin_mv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print each figure and the worst corner of the headline ones
    for name, row in window_rows.items():
        for key, value in row.items():
            print(f"{name}.{key} = {value:.6g}")
    if sensor_rows:
        headline = [("read_noise_e", True), ("dynamic_range_db", False), ("full_well_e", False),
                    ("array_peak_ma", True)]
        if args.gain8:
            headline += [("read_noise_gain8_e", True), ("full_well_gain8_e", False)]
        for key, highest in headline:
            corner, value = worst(sensor_rows, key, highest)
            print(f"worst {key} = {value:.6g} at {corner}")
    corner, value = worst(window_rows, "pinning_max_mv", False)
    print(f"worst pinning_max_mv = {value:.6g} at {corner}")

    if args.out:
        with open(args.out, "w") as handle:
            handle.write(f".. Generated by `python3 -m golden_column.sensor` (make sensor); "
                         f"FD margin {args.margin_mv:.0f} mV.\n\n")
            if sensor_rows:
                columns = SENSOR_COLUMNS + (GAIN8_COLUMNS if args.gain8 else [])
                handle.write(table(sensor_rows, columns) + "\n")
            handle.write(table(window_rows, WINDOW_COLUMNS))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
