# Generator of the plot tests' input tables (tests/cases/plots_*)

import sys
from pathlib import Path

import numpy as np

HALF_EDGE = 1e-9
US = 1e-6

NOISE_LOGS = {
    "tt_temp_105.0": """\
Note: No compatibility mode selected!

No. of Data Rows : 1
a_small_signal = 1.4922
g_sf_small_signal = 0.82877
pixel_noise_uv = 180.75
pga_reset_noise_uv = 213.35
amplify_noise_uv = 122.63
read_noise_uv = 305.33
column_noise_uv = 290.06
row_noise_uv = 95.367
row_noise_share_pct = 9.7555
Note: Simulation executed from .control section 
""",
    "ss_cold_temp_105.0": """\
a_small_signal = 1.4116
g_sf_small_signal = 0.82791
pixel_noise_uv = 177.15
pga_reset_noise_uv = 209.65
amplify_noise_uv = 119.16
read_noise_uv = 299.22
column_noise_uv = 286.11
row_noise_uv = 87.62
Note: Simulation executed from .control section 
""",
    "ff_hot_temp_105.0": """\
a_small_signal = 1.5855
pixel_noise_uv = 186.08
pga_reset_noise_uv = 218.91
amplify_noise_uv = 128.31
read_noise_uv = 314.66
Note: Simulation executed from .control section 
""",
}

TIMING_LOG = """\
fd_min_mv = 628.9
first_frame_us = 2.55
frame_us = 8
"""

WAKEUP_LOG = """\
Note: No compatibility mode selected!

out_a               =  9.919296e-01
out_b               =  9.915430e-01
frame_start_error_mv = 0.3866
held_frame_error_mv = 0.0098
error_mv = 0.3866
frame_a_us = 2.25
frame_b_us = 10.25
frame_us = 8
Note: Simulation executed from .control section 
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def write_table(path, names, columns):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    write(path, "\n".join(lines) + "\n")


def logic(time, start, edges):
    # Keep this arithmetic as it is. The foot of a rising edge holds a rounding
    # residue near 1e-12 V, and the committed tables carry it digit for digit.
    level = np.full_like(time, start)
    for moment, value in edges:
        rising = np.clip((time - moment + HALF_EDGE) / (2 * HALF_EDGE), 0, 1)
        falling = np.clip((moment + HALF_EDGE - time) / (2 * HALF_EDGE), 0, 1)
        level = level * falling + value * rising
    return level


def edge_times(schedules, start, stop):
    moments = {start, stop}
    for edges in schedules:
        for moment, _ in edges:
            moments.update({moment - HALF_EDGE, moment + HALF_EDGE})
    return np.array(sorted(moment for moment in moments if start <= moment <= stop))


def pixel_dc(folder, bend):
    fd = np.linspace(0.74, 0.30, 221)
    swing = 0.72 - fd
    column = 0.4 + swing + bend * swing**2
    amplifier = 0.63 + 1.6 * swing
    write_table(folder / "pixel_dc.dat", ["v-sweep", "v(fdd)", "v(cold)", "v(xpd.amp)"], [fd, fd, column, amplifier])
    write(folder / "fd_reset.txt", "0.72\n")


def timing(folder):
    high = 1.8
    t1, tframe = 2.55 * US, 8 * US
    tint, tamp, trst, ts2, ttg, ts1, trh, tbp, tsel = (value * US for value in
                                                       (0.5, 1, 1.3, 2.3, 2.4, 3.8, 3.85, 3.9, 4))
    tshare, tend = tsel + 1.3 * US, tsel + 3.8 * US
    transfer_end, s3_fall, sh_rise, sh_fall, hold_rise, hold_fall = (value * US for value in
                                                                     (2.8, 5.05, 5.35, 7.55, 4.05, 7.85))
    tstop = t1 + 2 * tframe
    frames = [t1 + number * tframe for number in range(2)]
    tails = [t1 + number * tframe for number in range(-1, 2)]

    # edges of every frame
    per_frame = {
        "v(rst)": [(trst, 0), (trh, high)],
        "v(tg)": [(0, high), (tint, 0), (ttg, high), (transfer_end, 0)],
        "v(bp)": [(tamp, high), (tbp, 0)],
        "v(s1n)": [(tamp, 0), (ts1, high)],
        "v(s2n)": [(tamp, 0), (ts2, high), (tshare, 0)],
        "v(sel)": [(tsel, high)],
        "v(xdut.s3)": [(s3_fall, 0)],
        "v(sh)": [(sh_rise, high)],
        "v(xdut.ga)": [],
        "v(xdut.gb)": [],
        "v(xdut.hold)": [(hold_rise, high)],
    }

    # edges that end a frame, also before the first one
    tail = {"v(s2n)": [(tend, high)], "v(sel)": [(tend, 0)], "v(xdut.s3)": [(hold_fall, high)],
            "v(sh)": [(sh_fall, 0)], "v(xdut.hold)": [(hold_fall, 0)]}

    # rise at power-up or start high
    powered = {"v(rst)", "v(s1n)", "v(s2n)", "v(xdut.s3)"}
    idle_high = {"v(sel)", "v(sh)", "v(xdut.hold)"}

    waves = []
    for name, edges in per_frame.items():
        moments = [(frame + offset, value) for frame in frames for offset, value in edges]
        moments += [(frame + offset, value) for frame in tails for offset, value in tail.get(name, [])]
        moments = sorted((moment, value) for moment, value in moments if 0 <= moment <= tstop)
        if name in powered:
            moments.insert(0, (0.0, high))
        if name == "v(tg)":
            moments.append((tstop, high))
        waves.append((name, high if name in idle_high else 0, moments))

    # drop FD by 100 mV in the second frame, step VOUT after its share
    lit = frames[1]
    waves.append(("v(fd)", 0.76, [(lit + ttg, 0.66), (lit + trh, 0.76)]))
    waves.append(("v(xdut.xcore.xpix.cr)", 0.69, []))
    waves.append(("v(vout)", 1.22, [(lit + sh_rise, 0.98)]))

    time = edge_times([edges for _, _, edges in waves], 0.0, tstop)
    columns = [logic(time, start, edges) for _, start, edges in waves]
    write_table(folder / "chain.dat", ["time"] + [name for name, _, _ in waves], [time] + columns)
    write(folder / "run.log", TIMING_LOG)


def wakeup(folder):
    high = 1.6
    tpd, ta, tframe = 0.25 * US, 2.25 * US, 8 * US
    tc = ta + 2 * tframe
    td = tc + tframe + 5 * US
    tstop = td + tframe + 5 * US
    settle = 1.5 * US

    # pulse PD twice, READY 2 us after each release
    pd = [(0.0, high), (tpd, 0), (tc + 4 * US, high), (tc + 7 * US, 0)]
    ready = [(ta, high), (tc + 4 * US, 0), (tc + 9 * US, high)]
    grid = np.arange(int(round(tstop / (0.25 * US))) + 1) * 0.25 * US
    time = np.union1d(grid, edge_times([pd, ready], 0.0, tstop))

    # ramp the bias lines from release, step VOUT at frame A's share
    ramp = np.clip((time - tpd) / settle, 0, 1)
    vout = np.where(time >= ta + 5.35 * US, 0.99, 0.53)
    columns = [logic(time, 0.0, pd), logic(time, 0.0, ready), vout, 0.68 * ramp, 0.77 * ramp, 0.45 * ramp]
    names = ["time", "v(pd)", "v(ready)", "v(vout)", "v(xdut.vbn)", "v(xdut.vbnc)", "v(xdut.vrst)"]
    write_table(folder / "wakeup.dat", names, [time] + columns)
    write(folder / "run.log", WAKEUP_LOG)


def main(argv):
    target = Path(argv[0]) if argv else Path(__file__).resolve().parent

    # pixel DC transfers
    pixel_dc(target / "plots_pixel_dc" / "tt", 0.3)
    pixel_dc(target / "plots_pixel_dc" / "ss_cold", 0.6)

    # frame timing
    timing(target / "plots_timing" / "tt_gain_4.0")

    # wake-up
    wakeup(target / "plots_wakeup" / "ss_cold")

    # noise logs
    for name, text in NOISE_LOGS.items():
        write(target / "plots_noise" / name / "run.log", text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
