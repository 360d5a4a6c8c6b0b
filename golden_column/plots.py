"""Datasheet plots from bench runs."""

import argparse
import math
import os
import re
import sys

import numpy as np
from matplotlib.figure import Figure

from golden_column.figures import read_figures
from golden_column.linear import MeasureError, linear_range, read_start, read_table

NOISE_TERMS = (("pixel_noise_uv", "pixel", "C0"), ("pga_reset_noise_uv", "PGA reset", "C1"),
               ("amplify_noise_uv", "amplify", "C2"), ("read_noise_uv", "total", "0.35"))
ARRAY_TERMS = (("row_noise_uv", "row", "C3"), ("column_noise_uv", "column", "C4"))

LOGIC = (("RST", "v(rst)"), ("TG", "v(tg)"), ("BP", "v(bp)"), ("S1_N", "v(s1n)"), ("S2_N", "v(s2n)"),
         ("SEL", "v(sel)"), ("S3", "v(xdut.s3)"), ("SH", "v(sh)"), ("GA", "v(xdut.ga)"),
         ("GB", "v(xdut.gb)"), ("HOLD", "v(xdut.hold)"))
ANALOG = (("FD", "v(fd)"), ("CR", "v(xdut.xcore.xpix.cr)"), ("VOUT", "v(vout)"))
BIAS = (("VBN", "v(xdut.vbn)"), ("VBNC", "v(xdut.vbnc)"), ("VRST", "v(xdut.vrst)"))

class PlotError(MeasureError):
    pass


def progress(text):
    print(f"plots: {text}", file=sys.stderr)


def folder_of(path):
    if not os.path.isdir(path):
        raise PlotError(f"{path}: no such run folder")
    return path


def label_of(folder):
    """Corner and settings from a run folder's name, as in tt_temp_105.0."""
    corner, settings = split_label(folder)
    return ", ".join([corner] + settings)


def split_label(folder):
    name = os.path.basename(os.path.normpath(folder))
    pattern = r"_(temp|vdd|vddd|gain)_(-?[\d.]+)"
    units = {"temp": "{:g} C", "vdd": "vdd {:.1f} V", "vddd": "vddd {:.1f} V", "gain": "gain {:g}"}
    settings = [units[key].format(float(value)) for key, value in re.findall(pattern, name)]
    return re.sub(pattern, "", name), settings


def edges(time, value, level, rising):
    """Times where value crosses level upward (rising) or downward, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge(time, value, level, rising, after, name):
    found = edges(time, value, level, rising)
    found = found[found > after]
    if len(found) == 0:
        raise PlotError(f"no {'rising' if rising else 'falling'} {name} edge after {1e6 * after:.3f} us")
    return found[0]


def window(columns, start, stop, where):
    time = columns[0]
    slack = 1e-12
    if time[0] > start + slack or time[-1] < stop - slack:
        raise PlotError(f"{where}: the run covers {1e6 * time[0]:g} to {1e6 * time[-1]:g} us, "
                        f"not {1e6 * start:g} to {1e6 * stop:g} us")
    inside = (time >= start - slack) & (time <= stop + slack)
    return [column[inside] for column in columns]


# DC transfer

def pixel_transfer(folder):
    """The DC transfer of one run with its 1% linear range down from the FD reset level."""
    folder = folder_of(folder)
    fd, column, amplifier = read_table(os.path.join(folder, "pixel_dc.dat"), ["v(fdd)", "v(cold)", "v(xpd.amp)"])
    start = read_start(os.path.join(folder, "fd_reset.txt"))
    span = linear_range(fd, column, start)
    return {"label": label_of(folder), "fd": fd, "column": column, "amplifier": amplifier,
            "start": start, "span": span}


def draw_pixel_dc(folders, path):
    runs = [pixel_transfer(folder) for folder in folders]
    figure = Figure(figsize=(6, 4), dpi=100)
    axes = figure.subplots()
    for number, run in enumerate(runs):
        color = f"C{number}"
        progress(f"pixel_dc {run['label']}: FD reset {1000 * run['start']:.1f} mV, "
                 f"1% range {1000 * run['span']:.1f} mV")
        axes.plot(run["fd"], run["column"], color=color, linewidth=1,
                  label=f"{run['label']}: {1000 * run['span']:.0f} mV")
        axes.plot(run["fd"], run["amplifier"], color=color, linewidth=1, linestyle="--")

        # mark the 1% range thick, with ticks at its ends
        inside = (run["fd"] <= run["start"]) & (run["fd"] >= run["start"] - run["span"])
        axes.plot(run["fd"][inside], run["column"][inside], color=color, linewidth=4, alpha=0.4)
        for end in (run["start"], run["start"] - run["span"]):
            axes.plot(end, np.interp(end, *sorted_pair(run["fd"], run["column"])), "|", color=color,
                      markersize=10)

    axes.plot([], [], color="grey", linewidth=1, label="COL")
    axes.plot([], [], color="grey", linewidth=1, linestyle="--", label="AMP")
    axes.plot([], [], color="grey", linewidth=4, alpha=0.4, label="1% range below FD reset")
    axes.set_xlabel("FD (V)")
    axes.set_ylabel("V")
    axes.set_title("Pixel amplifier and follower DC transfer", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    return runs


def sorted_pair(x, y):
    order = np.argsort(x)
    return x[order], y[order]


# Read noise

def noise_terms(folders):
    """Each run's noise terms, with the row and column split only where every run has it."""
    runs = []
    for folder in folders:
        log = os.path.join(folder_of(folder), "run.log")
        figures = read_figures(log, [term[0] for term in NOISE_TERMS], [term[0] for term in ARRAY_TERMS])
        runs.append((folder, figures))
    for name, _, _ in ARRAY_TERMS:
        having = [label_of(folder) for folder, figures in runs if name in figures]
        if having and len(having) < len(runs):
            lacking = [label_of(folder) for folder, figures in runs if name not in figures]
            raise PlotError(f"{name} in the runs at {'; '.join(having)} but not at {'; '.join(lacking)}")
    return runs


def draw_noise(folders, path):
    runs = noise_terms(folders)
    split = all(term[0] in runs[0][1] for term in ARRAY_TERMS)
    for folder, figures in runs:
        parts = [figures[term[0]] for term in NOISE_TERMS[:3]]
        progress(f"noise {label_of(folder)}: total {figures['read_noise_uv']:.1f} uV, "
                 f"root sum of squares of the terms {math.sqrt(sum(part**2 for part in parts)):.1f} uV")

    # name the corners under the bars and any setting they share in the title
    corners = [split_label(folder)[0] for folder, _ in runs]
    settings = [split_label(folder)[1] for folder, _ in runs]
    if all(setting == settings[0] for setting in settings):
        ticks, common = corners, settings[0]
    else:
        ticks, common = [label_of(folder) for folder, _ in runs], []

    figure = Figure(figsize=(6, 4), dpi=100)
    panels = figure.subplots(1, 2, width_ratios=(3, 2)) if split else [figure.subplots()]
    groups = [(panels[0], NOISE_TERMS, "by source")]
    if split:
        groups.append((panels[1], ARRAY_TERMS + NOISE_TERMS[3:], "row and column parts"))
    for axes, terms, title in groups:
        width = 0.8 / len(terms)
        for number, (name, term_label, color) in enumerate(terms):
            values = [figures[name] for _, figures in runs]
            offsets = np.arange(len(runs)) + (number - (len(terms) - 1) / 2) * width
            bars = axes.bar(offsets, values, width, label=term_label, color=color)
            axes.bar_label(bars, fmt="%.0f", fontsize=5, padding=1)
        axes.set_xticks(np.arange(len(runs)), ticks, fontsize=7)
        axes.set_title(title, fontsize=8)
        axes.legend(fontsize=7, loc="lower right")
        axes.grid(alpha=0.3, axis="y")
    panels[0].set_ylabel("uV rms at FD")
    figure.suptitle(", ".join(["Read noise at FD, gain 4"] + common), fontsize=9)
    figure.text(0.5, 0.01, "Each total is the root sum of squares of the bars beside it, not their sum.",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    return runs


# Wake-up

def draw_wakeup(folder, path):
    folder = folder_of(folder)
    printed = read_figures(os.path.join(folder, "run.log"),
                           ["frame_start_error_mv", "frame_a_us", "frame_b_us", "frame_us"])
    error = printed["frame_start_error_mv"]
    params = {"ta": 1e-6 * printed["frame_a_us"], "tb": 1e-6 * printed["frame_b_us"],
              "tframe": 1e-6 * printed["frame_us"]}
    names = ["time", "v(pd)", "v(ready)", "v(vout)"] + [node for _, node in BIAS]
    columns = read_table(os.path.join(folder, "wakeup.dat"), names)
    stop = params["tb"] + params["tframe"]
    time, pd, ready, vout, *bias = window(columns, 0, stop, folder)

    # find release and READY in the waveforms, take the frames from the deck
    level = pd.max() / 2
    release = edge(time, pd, level, False, 0, "PD")
    ready_rise = edge(time, ready, level, True, release, "READY")
    progress(f"wakeup {label_of(folder)}: PD released at {1e6 * release:.3f} us, READY at "
             f"{1e6 * ready_rise:.3f} us, frame A at {1e6 * params['ta']:.3f} us, "
             f"frame B at {1e6 * params['tb']:.3f} us")

    figure = Figure(figsize=(6, 4.5), dpi=100)
    logic, lines, output = figure.subplots(3, 1, sharex=True, height_ratios=(1, 2, 1.4))
    micro = 1e6 * time
    logic.plot(micro, pd, label="PD")
    logic.plot(micro, ready, label="READY")
    for (name, _), trace in zip(BIAS, bias):
        lines.plot(micro, trace, label=name)
    output.plot(micro, vout, color="C3", label="VOUT")

    # shade both frames, mark release and READY
    for axes in (logic, lines, output):
        for start, shade in ((params["ta"], "C2"), (params["tb"], "C0")):
            axes.axvspan(1e6 * start, 1e6 * (start + params["tframe"]), color=shade, alpha=0.08)
        for moment in (release, ready_rise):
            axes.axvline(1e6 * moment, color="grey", linewidth=0.6, linestyle=":")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=6, loc="center right")
    for start, name in ((params["ta"], "frame A"), (params["tb"], "frame B (settled)")):
        logic.text(1e6 * (start + params["tframe"] / 2), 1.15, name, transform=logic.get_xaxis_transform(),
                   ha="center", fontsize=7)
    logic.text(1e6 * release, 0.7, f" release {1e6 * release:.2f} us", transform=logic.get_xaxis_transform(),
               fontsize=6, va="center")
    logic.text(1e6 * ready_rise, 0.3, f" READY {1e6 * ready_rise:.2f} us", transform=logic.get_xaxis_transform(),
               fontsize=6, va="center")
    output.text(0.99, 0.08, f"|A - B| = {error:.2f} mV", transform=output.transAxes, ha="right", fontsize=7)
    logic.set_ylabel("V", fontsize=7)
    lines.set_ylabel("bias (V)", fontsize=7)
    output.set_ylabel("V", fontsize=7)
    output.set_xlabel("time (us)")
    output.set_xlim(0, 1e6 * stop)
    figure.suptitle(f"Wake-up after PD release, {label_of(folder)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# Frame timing

def frame_phases(time, logic, level):
    """Phase spans of one frame from the edges of its pixel and sequencer lines."""
    start = time[0]
    tg_fall = edge(time, logic["TG"], level, False, start, "TG")
    tg_rise = edge(time, logic["TG"], level, True, tg_fall, "TG")
    transfer_end = edge(time, logic["TG"], level, False, tg_rise, "TG")
    rst_fall = edge(time, logic["RST"], level, False, start, "RST")
    reset_held = edge(time, logic["S2_N"], level, True, rst_fall, "S2_N")
    signal_held = edge(time, logic["S1_N"], level, True, transfer_end, "S1_N")
    row_start = edge(time, logic["SEL"], level, True, signal_held, "SEL")
    row_end = edge(time, logic["SEL"], level, False, row_start, "SEL")
    s3_open = edge(time, logic["S3"], level, False, row_start, "S3")
    share = edge(time, logic["S2_N"], level, False, s3_open, "S2_N")
    sh_close = edge(time, logic["SH"], level, True, share, "SH")
    return [("global reset", start, tg_fall), ("integration", tg_fall, tg_rise), ("transfer", tg_rise, transfer_end),
            ("reset sample", rst_fall, reset_held), ("signal sample", transfer_end, signal_held),
            ("PGA reset", row_start, s3_open), ("share", share, sh_close), ("amplify/hold", sh_close, row_end)]


def draw_timing(folder, path):
    folder = folder_of(folder)
    printed = read_figures(os.path.join(folder, "run.log"), ["first_frame_us", "frame_us"])
    params = {"t1": 1e-6 * printed["first_frame_us"], "tframe": 1e-6 * printed["frame_us"]}
    names = ["time"] + [node for _, node in LOGIC + ANALOG]
    columns = read_table(os.path.join(folder, "chain.dat"), names)
    start = params["t1"] + params["tframe"]
    columns = window(columns, start, start + params["tframe"], folder)
    time = columns[0]
    logic = {name: trace for (name, _), trace in zip(LOGIC, columns[1:])}
    analog = {name: trace for (name, _), trace in zip(ANALOG, columns[1 + len(LOGIC):])}
    level = max(trace.max() for trace in logic.values()) / 2
    spans = frame_phases(time, logic, level)
    for name, begin, end in spans:
        progress(f"timing {label_of(folder)}: {name} {1e6 * (begin - start):.3f} to {1e6 * (end - start):.3f} us")

    figure = Figure(figsize=(6, 5), dpi=100)
    lanes, levels, phases = figure.subplots(3, 1, sharex=True, height_ratios=(5, 2.4, 1.2))
    micro = 1e6 * (time - start)

    # draw the logic lines as lanes, top to bottom
    for lane, (name, _) in enumerate(LOGIC):
        offset = len(LOGIC) - 1 - lane
        lanes.plot(micro, offset + 0.7 * logic[name] / (2 * level), linewidth=0.9, color=f"C{lane % 10}")
    lanes.set_yticks(range(len(LOGIC)), [name for name, _ in reversed(LOGIC)], fontsize=7)
    lanes.set_ylim(-0.3, len(LOGIC))
    lanes.grid(alpha=0.3, axis="x")

    # draw FD, CR and VOUT on one scale
    for name, trace in analog.items():
        levels.plot(micro, trace, linewidth=1, label=name)
    levels.set_ylabel("V", fontsize=7)
    levels.tick_params(labelsize=7)
    levels.legend(fontsize=6, loc="upper left", ncols=3)
    levels.grid(alpha=0.3)

    # draw the phase bars in three rows, the short phases on top with their names to the right
    rows = {"global reset": 2, "transfer": 2, "share": 2, "integration": 1, "PGA reset": 1, "amplify/hold": 1}
    for number, (name, begin, end) in enumerate(spans):
        left, right = 1e6 * (begin - start), 1e6 * (end - start)
        row = rows.get(name, 0)
        phases.barh(row, right - left, left=left, height=0.8, color=f"C{number}", alpha=0.35)
        if row == 2:
            phases.text(left + 0.03, row, name, ha="left", va="center", fontsize=6)
        else:
            phases.text((left + right) / 2, row, name, ha="center", va="center", fontsize=6)
    phases.set_yticks([])
    phases.set_ylim(-0.5, 2.5)
    phases.set_xlim(0, 1e6 * params["tframe"])
    phases.set_xlabel("time from the frame start (us)", fontsize=8)
    phases.tick_params(labelsize=7)
    figure.suptitle(f"Timing of the second frame, {label_of(folder)}, from {1e6 * start:.2f} us", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


DRAWINGS = {"pixel_dc": (draw_pixel_dc, None), "noise": (draw_noise, None), "wakeup": (draw_wakeup, 1),
            "timing": (draw_timing, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(DRAWINGS))
    parser.add_argument("runs", nargs="+", help="run folders of the bench, one for each corner")
    parser.add_argument("-o", "--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    draw, count = DRAWINGS[args.kind]
    try:
        if count is not None and len(args.runs) != count:
            raise PlotError(f"{args.kind} takes {count} run folder, not {len(args.runs)}")
        draw(args.runs if count is None else args.runs[0], args.out)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
