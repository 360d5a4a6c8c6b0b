import math
import os

import pytest

from golden_column import sensor

CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = os.path.join(CASES, "sensor_known")


def known():
    names = {"sensor": sensor.SENSOR, "noise": sensor.NOISE, "pixel_dc": sensor.PIXEL_DC}
    return [sensor.read_run(os.path.join(KNOWN, name), names[name]) for name in names]


def test_known_answer():
    result = sensor.sensor_figures(*known(), margin_mv=300)
    assert result["conversion_gain_uv"] == pytest.approx(10.0, rel=1e-6)
    assert result["fd_capacitance_ff"] == pytest.approx(16.02176634, rel=1e-6)
    assert result["read_noise_e"] == pytest.approx(30.0, rel=1e-6)
    assert result["full_well_e"] == pytest.approx(25000.0, rel=1e-6)
    assert result["dynamic_range_db"] == pytest.approx(20 * math.log10(25000 / 30), rel=1e-6)
    assert result["bp_dark_average_na"] == pytest.approx(2.0)
    assert result["bp_bright_average_na"] == pytest.approx(8.0)
    assert result["array_peak_ma"] == pytest.approx(655.36)
    assert result["array_settled_ma"] == pytest.approx(327.68)


def test_window_takes_the_sensor_reset_level():
    result = sensor.sensor_figures(*known(), margin_mv=300)
    assert result["fd_reset_mv"] == 700
    assert result["fd_full_scale_mv"] == pytest.approx(450)
    assert result["pinning_max_mv"] == pytest.approx(150)


def test_worst_in_both_orders():
    low, high = {"dynamic_range_db": 50.0}, {"dynamic_range_db": 60.0}
    assert sensor.worst({"a": low, "b": high}, "dynamic_range_db", False) == ("a", 50.0)
    assert sensor.worst({"b": high, "a": low}, "dynamic_range_db", False) == ("a", 50.0)
    assert sensor.worst({"a": low, "b": high}, "dynamic_range_db", True) == ("b", 60.0)
    assert sensor.worst({"b": high, "a": low}, "dynamic_range_db", True) == ("b", 60.0)


def test_missing_folder_fails():
    with pytest.raises(sensor.SensorError):
        sensor.read_run(os.path.join(CASES, "no_such_run"), sensor.NOISE)


def test_missing_figure_fails():
    figures, noise, pixel_dc = known()
    del figures["fd_step_mv"]
    with pytest.raises(sensor.SensorError):
        sensor.sensor_figures(figures, noise, pixel_dc)


def test_garbled_number_fails():
    with pytest.raises(sensor.MeasureError):
        sensor.read_run(os.path.join(CASES, "sensor_garbled", "noise"), sensor.NOISE)


def test_missing_figure_in_log_fails():
    with pytest.raises(sensor.SensorError, match="range_mv"):
        sensor.read_run(os.path.join(KNOWN, "noise"), sensor.PIXEL_DC)


def test_negative_step_fails():
    figures, noise, pixel_dc = known()
    figures["fd_step_mv"] = -100
    with pytest.raises(sensor.SensorError):
        sensor.sensor_figures(figures, noise, pixel_dc)


def test_command_writes_the_tables(tmp_path):
    out = tmp_path / "sensor.rst"
    folders = [os.path.join(KNOWN, name) for name in ("sensor", "noise", "pixel_dc")]
    assert sensor.main(["--corner", "tt", *folders, "--out", str(out)]) == 0
    text = out.read_text()
    assert "10.00" in text and "25000" in text


def test_command_fails_on_missing_run():
    assert sensor.main(["--corner", "tt", "nowhere", "nowhere", "nowhere"]) == 1


def gain8_noise():
    return sensor.read_run(os.path.join(KNOWN, "noise_gain8"), sensor.NOISE_GAIN8)


def test_gain8_known_answer():
    # 1.6/2 x 0.8 x 8 = 5.12 from FD to VOUT, so 700 mV of output is 136.72 mV at FD
    result = sensor.gain8_figures(gain8_noise(), 10.0, 250.0)
    assert result["read_noise_gain8_e"] == pytest.approx(15.0, rel=1e-6)
    assert result["swing_gain8_mv"] == pytest.approx(136.71875, rel=1e-6)
    assert result["full_well_gain8_e"] == pytest.approx(13671.875, rel=1e-6)


def test_gain8_full_well_takes_the_smaller_limit():
    # a linear range below the swing limit sets the full well instead
    result = sensor.gain8_figures(gain8_noise(), 10.0, 100.0)
    assert result["full_well_gain8_e"] == pytest.approx(10000.0, rel=1e-6)
    wide = sensor.gain8_figures(gain8_noise(), 10.0, 300.0)
    assert wide["full_well_gain8_e"] == pytest.approx(13671.875, rel=1e-6)


def test_gain8_missing_gain_fails():
    noise = gain8_noise()
    del noise["a_small_signal"]
    with pytest.raises(sensor.SensorError, match="a_small_signal"):
        sensor.gain8_figures(noise, 10.0, 250.0)


def test_gain8_run_without_its_figures_fails():
    with pytest.raises(sensor.SensorError, match="g_sf_small_signal"):
        sensor.read_run(os.path.join(KNOWN, "noise"), sensor.NOISE_GAIN8)


def test_command_writes_the_gain8_rows(tmp_path):
    out = tmp_path / "sensor.rst"
    folders = [os.path.join(KNOWN, name) for name in ("sensor", "noise", "pixel_dc")]
    gain8 = os.path.join(KNOWN, "noise_gain8")
    assert sensor.main(["--corner", "tt", *folders, "--gain8", "tt", gain8, "--out", str(out)]) == 0
    text = out.read_text()
    assert "read noise, gain 8 (e-)" in text and "13672" in text


def test_command_fails_on_gain8_without_its_corner():
    folders = [os.path.join(KNOWN, name) for name in ("sensor", "noise", "pixel_dc")]
    gain8 = os.path.join(KNOWN, "noise_gain8")
    assert sensor.main(["--corner", "tt", *folders, "--gain8", "ss_cold", gain8]) == 1
