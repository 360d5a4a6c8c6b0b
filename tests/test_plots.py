"""Tests of the datasheet plots."""

import shutil
from pathlib import Path

import pytest
from matplotlib.image import imread

from golden_column import plots
from golden_column.linear import MeasureError

CASES = Path(__file__).parent / "cases"
PIXEL = CASES / "plots_pixel_dc"
NOISE = CASES / "plots_noise"
WAKEUP = CASES / "plots_wakeup" / "ss_cold"
TIMING = CASES / "plots_timing" / "tt_gain_4.0"


def bent_range(bend, limit=0.01):
    # u + a u^2 misses its line by a s^2 / 6 over a swing s, against a span of s (1 + a s)
    return 6 * limit / (1 - 6 * limit) / bend


def copy_case(source, tmp_path):
    target = tmp_path / source.name
    shutil.copytree(source, target)
    return target


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def drawn(path):
    # a small PNG of about 6 x 4 inches at 100 dpi
    height, width = imread(path).shape[:2]
    assert 550 <= width <= 700 and 350 <= height <= 550
    assert path.stat().st_size < 150_000


# Pixel DC transfer

def test_pixel_range_of_known_transfer():
    run = plots.pixel_transfer(PIXEL / "tt")
    assert run["start"] == pytest.approx(0.72)
    assert run["span"] == pytest.approx(bent_range(0.3), abs=0.004)


def test_pixel_range_of_each_corner_stays_its_own(tmp_path):
    runs = plots.draw_pixel_dc([PIXEL / "ss_cold", PIXEL / "tt"], tmp_path / "dc.png")
    assert [run["label"] for run in runs] == ["ss_cold", "tt"]
    assert runs[0]["span"] == pytest.approx(bent_range(0.6), abs=0.004)
    assert runs[1]["span"] == pytest.approx(bent_range(0.3), abs=0.004)
    drawn(tmp_path / "dc.png")


def test_pixel_missing_start_file_fails(tmp_path):
    folder = copy_case(PIXEL / "tt", tmp_path)
    (folder / "fd_reset.txt").unlink()
    with pytest.raises(MeasureError):
        plots.pixel_transfer(folder)


def test_pixel_garbled_row_fails(tmp_path):
    folder = copy_case(PIXEL / "tt", tmp_path)
    lines = (folder / "pixel_dc.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0l", 1)
    (folder / "pixel_dc.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plots.pixel_transfer(folder)


def test_pixel_missing_column_fails(tmp_path):
    folder = copy_case(PIXEL / "tt", tmp_path)
    replace_line(folder / "pixel_dc.dat", "v(xpd.amp)", "v(xpd.out)")
    assert plots.main(["pixel_dc", str(folder), "-o", str(tmp_path / "dc.png")]) == 1


# Read noise

def test_noise_terms_by_corner():
    runs = plots.noise_terms([NOISE / "ss_cold_temp_105.0", NOISE / "tt_temp_105.0"])
    assert [Path(folder).name for folder, _ in runs] == ["ss_cold_temp_105.0", "tt_temp_105.0"]
    assert runs[0][1]["pga_reset_noise_uv"] == 209.65
    assert runs[1][1]["read_noise_uv"] == 305.33
    assert runs[1][1]["row_noise_uv"] == 95.367


def test_noise_draws_with_and_without_the_split(tmp_path):
    assert plots.main(["noise", str(NOISE / "tt_temp_105.0"), str(NOISE / "ss_cold_temp_105.0"),
                       "-o", str(tmp_path / "split.png")]) == 0
    drawn(tmp_path / "split.png")
    assert plots.main(["noise", str(NOISE / "ff_hot_temp_105.0"), "-o", str(tmp_path / "terms.png")]) == 0
    drawn(tmp_path / "terms.png")


def test_noise_split_in_some_runs_only_fails():
    with pytest.raises(plots.PlotError, match="row_noise_uv"):
        plots.noise_terms([NOISE / "tt_temp_105.0", NOISE / "ff_hot_temp_105.0"])


def test_noise_missing_figure_fails(tmp_path):
    folder = copy_case(NOISE / "tt_temp_105.0", tmp_path)
    replace_line(folder / "run.log", "amplify_noise_uv = 122.63\n", "")
    with pytest.raises(MeasureError, match="amplify_noise_uv"):
        plots.noise_terms([folder])


def test_noise_garbled_figure_fails(tmp_path):
    folder = copy_case(NOISE / "tt_temp_105.0", tmp_path)
    replace_line(folder / "run.log", "read_noise_uv = 305.33", "read_noise_uv = 3O5.33")
    assert plots.main(["noise", str(folder), "-o", str(tmp_path / "noise.png")]) == 1
    assert not (tmp_path / "noise.png").exists()


def test_noise_missing_run_folder_fails(tmp_path):
    assert plots.main(["noise", str(tmp_path / "tt_temp_105.0"), "-o", str(tmp_path / "noise.png")]) == 1


# Wake-up and frame timing

def test_wakeup_draws(tmp_path):
    assert plots.main(["wakeup", str(WAKEUP), "-o", str(tmp_path / "wakeup.png")]) == 0
    drawn(tmp_path / "wakeup.png")


def test_wakeup_missing_frame_start_fails(tmp_path):
    folder = copy_case(WAKEUP, tmp_path)
    replace_line(folder / "run.log", "frame_b_us = 10.25\n", "")
    with pytest.raises(MeasureError, match="frame_b_us"):
        plots.draw_wakeup(folder, tmp_path / "wakeup.png")


def test_wakeup_short_run_fails(tmp_path):
    folder = copy_case(WAKEUP, tmp_path)
    lines = (folder / "wakeup.dat").read_text().splitlines()
    (folder / "wakeup.dat").write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(plots.PlotError, match="covers"):
        plots.draw_wakeup(folder, tmp_path / "wakeup.png")


def test_timing_phases_of_known_frame():
    names = ["time"] + [node for _, node in plots.LOGIC]
    time, *traces = plots.window(plots.read_table(TIMING / "chain.dat", names), 10.55e-6, 18.55e-6, "case")
    logic = {name: trace for (name, _), trace in zip(plots.LOGIC, traces)}
    spans = {name: (begin - 10.55e-6, end - 10.55e-6) for name, begin, end in plots.frame_phases(time, logic, 0.9)}
    expected = {"global reset": (0, 0.5), "integration": (0.5, 2.4), "transfer": (2.4, 2.8),
                "reset sample": (1.3, 2.3), "signal sample": (2.8, 3.8), "PGA reset": (4.0, 5.05),
                "share": (5.3, 5.35), "amplify/hold": (5.35, 7.8)}
    assert list(spans) == list(expected)
    for name, (begin, end) in expected.items():
        assert spans[name] == pytest.approx((1e-6 * begin, 1e-6 * end), abs=2e-9), name


def test_timing_garbled_frame_length_fails(tmp_path):
    folder = copy_case(TIMING, tmp_path)
    replace_line(folder / "run.log", "frame_us = 8", "frame_us = 8us")
    assert plots.main(["timing", str(folder), "-o", str(tmp_path / "timing.png")]) == 1


def test_timing_draws(tmp_path):
    assert plots.main(["timing", str(TIMING), "-o", str(tmp_path / "timing.png")]) == 0
    drawn(tmp_path / "timing.png")


def test_timing_missing_edge_fails(tmp_path):
    folder = copy_case(TIMING, tmp_path)
    names = (folder / "chain.dat").read_text().splitlines()[0].split()
    lines = [line.split() for line in (folder / "chain.dat").read_text().splitlines()[1:]]
    for row in lines:
        row[names.index("v(sh)")] = "0"
    (folder / "chain.dat").write_text("\n".join(" ".join(row) for row in [names] + lines) + "\n")
    with pytest.raises(plots.PlotError, match="SH"):
        plots.draw_timing(folder, tmp_path / "timing.png")


def test_timing_garbled_row_fails(tmp_path):
    folder = copy_case(TIMING, tmp_path)
    lines = (folder / "chain.dat").read_text().splitlines()
    lines[10] = lines[10][:30]
    (folder / "chain.dat").write_text("\n".join(lines) + "\n")
    assert plots.main(["timing", str(folder), "-o", str(tmp_path / "timing.png")]) == 1


def test_timing_takes_one_run_folder(tmp_path):
    assert plots.main(["timing", str(TIMING), str(TIMING), "-o", str(tmp_path / "timing.png")]) == 1
