"""Tests of the transfer-curve linearity measurements."""

from pathlib import Path

import numpy as np
import pytest

from golden_column import frames, linear
from golden_column.linear import MeasureError

CASES = Path(__file__).parent / "cases"

def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bent_curve(start=1.0, bend=0.3, points=401):
    """Input swept down from start; output u + bend*u^2 with u the swing."""
    swing = np.linspace(0, 0.4, points)
    return start - swing, swing + bend * swing**2


def test_deviation_of_three_points():
    # best line through (0,0) (1,2) (2,2) is x + 1/3: largest miss 2/3 of a 2 V span
    assert linear.deviation_pct([0, 1, 2], [0, 2, 2]) == pytest.approx(100 / 3)


def test_deviation_ignores_scale_and_sign():
    x = np.linspace(0, 1, 11)
    y = x + 0.1 * x**2
    assert linear.deviation_pct(x, -5 * y) == pytest.approx(linear.deviation_pct(x, y))


def bent_range(bend, limit=0.01):
    # u + a u^2 over a swing s misses its line by a s^2 / 6 against a span
    # of s (1 + a s), so the limit is met while a s / (1 + a s) <= 6 limit
    return 6 * limit / (1 - 6 * limit) / bend


def test_range_of_bent_curve():
    x, y = bent_curve()
    span = linear.linear_range(x, y, start=1.0)
    assert span == pytest.approx(bent_range(0.3), abs=0.003)


def test_range_looks_down_from_start():
    # linear below the start, badly bent above it: only the part below counts
    x = np.linspace(0.6, 1.4, 801)
    y = np.where(x <= 1.0, 1.0 - x, (x - 1.0) ** 2 * 50)
    assert linear.linear_range(x, y, start=1.0) == pytest.approx(0.4, abs=0.002)


def test_range_stops_at_first_failure():
    # a kink at 100 mV pushes the deviation over 1% and a long straight tail
    # would pull it back under; the range must end at the first failure
    swing = np.linspace(0, 0.4, 401)
    y = np.where(swing < 0.1, swing, 0.1 + 0.8 * (swing - 0.1))
    span = linear.linear_range(1.0 - swing, y, start=1.0)
    assert 0.09 < span < 0.16
    assert linear.deviation_pct(swing, y) > 1.0


def test_range_in_either_sweep_order():
    x, y = bent_curve()
    forward = linear.linear_range(x, y, start=1.0)
    backward = linear.linear_range(x[::-1], y[::-1], start=1.0)
    assert forward == backward


def test_start_outside_sweep_fails():
    x, y = bent_curve()
    with pytest.raises(MeasureError):
        linear.linear_range(x, y, start=2.0)


def test_main_prints_range(tmp_path, monkeypatch, capsys):
    x, y = bent_curve()
    write_table(tmp_path / "dc.dat", ["v-sweep", "v(fd)", "v(col)"], zip(x, x, y))
    (tmp_path / "start.txt").write_text("1.0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = linear.main(["dc.dat", "--x", "v(fd)", "--y", "v(col)",
                        "--start-from", "start.txt", "--min-range-mv", "160"])
    out = capsys.readouterr().out
    assert code == 0
    assert "range_ok = 1" in out
    value = float(out.split("range_mv = ")[1].split()[0])
    assert value == pytest.approx(1000 * bent_range(0.3), abs=3)


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linear.main(["none.dat", "--x", "a", "--y", "b"]) == 1


def test_main_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "dc.dat").write_text("v(fd) v(col)\n0.1 0.2\n0.2 nonsense\n0.3 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linear.main(["dc.dat", "--x", "v(fd)", "--y", "v(col)"]) == 1


def test_main_fails_on_missing_column(tmp_path, monkeypatch):
    write_table(tmp_path / "dc.dat", ["v(fd)", "v(out)"], [(0.1, 1), (0.2, 2), (0.3, 3)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linear.main(["dc.dat", "--x", "v(fd)", "--y", "v(col)"]) == 1


def test_main_fails_on_empty_start_file(tmp_path, monkeypatch):
    x, y = bent_curve()
    write_table(tmp_path / "dc.dat", ["v(fd)", "v(col)"], zip(x, y))
    (tmp_path / "start.txt").write_text("\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linear.main(["dc.dat", "--x", "v(fd)", "--y", "v(col)", "--start-from", "start.txt"]) == 1


def pixel_gain_args(start="fd_reset.txt"):
    return ["pixel_dc.dat", "--x", "v(fdd)", "--y", "v(cold)", "--start-from", start,
            "--min-range-mv", "160", "--gain-step-mv", "100"]


def test_pixel_gain_known_answer():
    # rise of 1.16 u + 2 u^2 over a 100 mV fall: 1.36; 50 mV would give 1.26
    swing = np.linspace(0, 0.4, 201)
    fd = 0.72 - swing
    column = 0.38 + 1.16 * swing + 2 * swing**2
    assert linear.pixel_gain(fd, column, 0.72, 0.1) == pytest.approx(1.36, abs=1e-9)
    assert linear.pixel_gain(fd[::-1], column[::-1], 0.72, 0.1) == pytest.approx(1.36, abs=1e-9)


def test_pixel_gain_of_rising_transfer_is_negative():
    x = np.linspace(0.3, 0.8, 251)
    assert linear.pixel_gain(x, 2 * x, 0.7, 0.1) == pytest.approx(-2)


def test_pixel_gain_step_past_sweep_fails():
    x = np.linspace(0.6, 0.8, 101)
    with pytest.raises(MeasureError):
        linear.pixel_gain(x, -x, 0.7, 0.15)
    with pytest.raises(MeasureError):
        linear.pixel_gain(x, -x, 0.7, 0)


def test_main_prints_pixel_gain(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pixel_gain_known"))
    assert linear.main(pixel_gain_args()) == 0
    out = capsys.readouterr().out
    value = float(out.split("pixel_gain = ")[1].split()[0])
    assert value == pytest.approx(1.36, abs=1e-5)


def test_main_pixel_gain_fails_on_garbled_table(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pixel_gain_garbled"))
    assert linear.main(pixel_gain_args(start="../pixel_gain_known/fd_reset.txt")) == 1
    assert "pixel_gain" not in capsys.readouterr().out


def test_main_pixel_gain_fails_on_garbled_start(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pixel_gain_known"))
    assert linear.main(pixel_gain_args(start="../pixel_gain_garbled/fd_reset.txt")) == 1
    assert "pixel_gain" not in capsys.readouterr().out


def test_main_pixel_gain_fails_on_missing_start(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pixel_gain_known"))
    assert linear.main(pixel_gain_args(start="none.txt")) == 1
    assert "pixel_gain" not in capsys.readouterr().out


def frame_series(bend, frames_count=13, step=0.025):
    swing = np.arange(frames_count) * step
    return swing, 1.2 - 4 * (swing + bend * swing**2)


def test_frames_deviation_known_answer():
    # three frames at 0, 0.1, 0.2 V with outputs 0, 2, 2: 1/3 of full scale
    deviation, covered = frames.swing_deviation_pct([0, 0.1, 0.2], [0, 2, 2], 0.2)
    assert deviation == pytest.approx(100 / 3)
    assert covered == pytest.approx(0.2)


def test_frames_cover_at_least_the_swing():
    step = np.array([0, 0.05, 0.1, 0.15, 0.19, 0.23, 0.27])
    _, covered = frames.swing_deviation_pct(step, step, 0.2)
    assert covered == pytest.approx(0.23)


def test_frames_range_interpolates_to_limit():
    # straight to 150 mV, then one frame off its line: the range ends where
    # the deviation, drawn between the last two frames, reaches 1%
    step = np.arange(13) * 0.025
    out = 1.2 - 4 * step
    out[7:] -= 0.02
    miss = linear.deviation_pct(step[:8], out[:8])
    assert miss > 1
    expected = 0.15 + 0.025 / miss
    assert frames.linear_range(step, out) == pytest.approx(expected, rel=1e-9)


def test_frames_in_either_order():
    step, out = frame_series(bend=0.4)
    forward = frames.linear_range(step, out)
    backward = frames.linear_range(step[::-1], out[::-1])
    assert forward == backward
    assert frames.swing_deviation_pct(step, out, 0.2) == frames.swing_deviation_pct(step[::-1], out[::-1], 0.2)


def test_frames_short_series_fails():
    with pytest.raises(MeasureError):
        frames.swing_deviation_pct([0, 0.05, 0.1], [1, 0.9, 0.8], 0.2)


def test_frames_main_fails_on_garbled_table(tmp_path, monkeypatch):
    (tmp_path / "lin.dat").write_text("fd_step vout\n0 1.2\n0.1 x\n0.2 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frames.main(["lin.dat"]) == 1


def test_frames_main_prints_figures(tmp_path, monkeypatch, capsys):
    step, out = frame_series(bend=0.02)
    write_table(tmp_path / "lin.dat", ["fd_step", "fd_step", "vout"], zip(step, step, out))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert frames.main(["lin.dat"]) == 0
    out_text = capsys.readouterr().out
    assert "deviation_pct = " in out_text and "range_mv = 300.0" in out_text
