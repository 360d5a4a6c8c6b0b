"""Tests of the golden-column model and its bench's measurements."""

import json

import numpy as np
import pytest

from model import bench, corners, gain, linearity, mismatch, netlist, noise, plots, spice

PIXEL = """** hold capacitors of a pixel
.subckt gc_pixel VDD VSS FD VRST RST BP S1_N S2_N SEL COL
XCS1 CS VSS sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1 m=1
XCR1 CR VSS sky130_fd_pr__cap_mim_m3_1 W=9.8
+ L=4.9 MF=1 m=2
CW3 CS VSS 1f m=1
CW4 CR VSS 0.5f m=2
.ends
"""


def replace(text, old, new):
    assert old in text
    return text.replace(old, new)


# kT/C sums

def test_ktc_of_200_ff_at_27_c():
    # k = 1.380649e-23 J/K, T = 300.15 K: kT = 4.144017e-21 J, over 200 fF
    assert noise.ktc(200e-15, 27) == pytest.approx(2.0720e-8, rel=1e-4)


def test_equation4_of_equal_capacitors_is_equation5():
    # C_S = C_R = 200 fF at 27 C: kT/(2C) = 4.144017e-21 / 400e-15 = 1.036004e-8 V^2
    assert noise.equation4(200e-15, 200e-15, 27) == pytest.approx(1.036004e-8, rel=1e-5)


def test_equation4_of_unequal_capacitors():
    # C_S = 100 fF, C_R = 300 fF at 105 C: kT = 5.220924e-21 J and
    # C_S^2/(C_R (C_R + C_S)^2) + C_S/(C_R + C_S)^2 = 2.083333e11 + 6.25e11 per farad
    assert noise.equation4(100e-15, 300e-15, 105) == pytest.approx(4.350770e-9, rel=1e-5)
    # swapping the capacitors gives another answer: C_S = 300 fF, C_R = 100 fF
    assert noise.equation4(300e-15, 100e-15, 105) == pytest.approx(3.915693e-8, rel=1e-5)


def test_shared_variance_of_ktc_terms_is_equation4():
    c_s, c_r, temp = 150e-15, 250e-15, 60
    sampled = noise.shared_variance(noise.ktc(c_r, temp), noise.ktc(c_s, temp), c_s, c_r)
    assert sampled == pytest.approx(noise.equation4(c_s, c_r, temp), rel=1e-12)


def test_equation6_of_the_seed_paper_pixel():
    # C_FD = 10.7 fF, C = 70 fF, A = 2, 27 C: 10.7e-15 / 1.602177e-19 * sqrt(2 kT / (4 * 70e-15))
    assert noise.equation6_electrons(10.7e-15, 70e-15, 2, 27) == pytest.approx(11.4903, rel=1e-4)


def test_read_noise_terms():
    # 100 uV on each hold capacitor, equal capacitors: sqrt(0.25 * 2e-8) / (1.6 * 0.5) = 88.388 uV;
    # 50 uV on C1 over 0.8 * 0.8 and 200 uV at VOUT over 0.8 * 0.8 * 4 are 78.125 uV each
    terms = noise.read_noise(100e-6, 100e-6, 50e-6, 200e-6, 200e-15, 200e-15, 1.6, 0.8, 4)
    assert terms["pixel"] == pytest.approx(88.388e-6, rel=1e-4)
    assert terms["pga_reset"] == pytest.approx(78.125e-6, rel=1e-6)
    assert terms["amplify"] == pytest.approx(78.125e-6, rel=1e-6)
    assert terms["total"] == pytest.approx(141.49e-6, rel=1e-4)


def test_read_noise_rejects_a_negative_term():
    with pytest.raises(ValueError):
        noise.read_noise(100e-6, -1e-6, 50e-6, 200e-6, 200e-15, 200e-15, 1.6, 0.8, 4)


# Gain

def test_cds_gain_known_answer():
    # 0.5 * 1.6 * 0.87 * 4 = 2.784, times 1 / (1 + (1 + 1.7 / 0.4) / 1e4) = 0.99947528
    value = gain.cds_gain(1.6, 0.87, 200e-15, 200e-15, 1.6e-12, 0.4e-12, 0.1e-12, 1e4)
    assert value == pytest.approx(2.782539, rel=1e-6)


def test_sharing_ratio_keeps_c_s_on_top():
    assert gain.sharing_ratio(300e-15, 100e-15) == pytest.approx(0.75)
    assert gain.sharing_ratio(100e-15, 300e-15) == pytest.approx(0.25)


def test_ota_factor_falls_with_feedback_factor():
    # 1 / beta = (C1 + C2 + C_in) / C2 = 5.25, and 1 / (1 + 5.25 / 1000) = 0.99477742
    assert gain.ota_factor(1000, 1.6e-12, 0.4e-12, 0.1e-12) == pytest.approx(0.99477742, rel=1e-7)


def test_secant_keeps_the_sign_of_an_inverting_stage():
    fd = np.linspace(0.3, 0.9, 61)
    amp = 2.0 - 1.6 * fd
    assert gain.secant(fd, amp, 0.8, 0.7) == pytest.approx(-1.6)
    assert gain.secant(fd[::-1], amp[::-1], 0.7, 0.8) == pytest.approx(-1.6)


def test_secant_outside_the_sweep_fails():
    fd = np.linspace(0.3, 0.9, 61)
    with pytest.raises(ValueError):
        gain.secant(fd, fd, 0.95, 0.85)


def test_gain_error_in_both_orders():
    assert gain.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert gain.error_pct(2.5, 2.0) == pytest.approx(25.0)


def test_gain_error_without_transistor_gain_fails():
    with pytest.raises(ValueError):
        gain.error_pct(2.0, 0.0)
    with pytest.raises(ValueError):
        gain.error_pct(2.0, float("nan"))


# Nonlinearity

def test_deviation_of_three_points():
    # best line through (0,0) (1,2) (2,2) is x + 1/3: largest miss 2/3 of a 2 V span
    assert linearity.deviation_pct([0, 1, 2], [0, 2, 2]) == pytest.approx(100 / 3)


def test_linear_chain_gives_its_gain_and_no_deviation():
    fd = np.linspace(0.3, 0.9, 121)
    amp = 2.0 - 1.6 * fd
    col = 0.87 * amp - 0.3
    signal = np.linspace(0, 0.2, 11)
    output = linearity.cds_output(signal, 0.8, fd, amp, col, 0.5, 4)
    assert output[-1] / signal[-1] == pytest.approx(0.5 * 1.6 * 0.87 * 4, rel=1e-9)
    assert linearity.deviation_pct(signal, output) < 1e-6


def test_compressing_amplifier_deviates():
    # V_CS - V_CR = 1.6 u - 2 u^2 for a signal u, so A falls as the signal grows
    fd = np.linspace(0.3, 0.9, 601)
    amp = 2.0 - 1.6 * fd - 2.0 * (0.8 - fd) ** 2
    col = 0.87 * amp
    deviation = linearity.swing_deviation_pct(0.8, fd, amp, col, 0.5, 4)
    # a u - b u^2 over a swing s misses its least-squares line by b s^2 / 6
    # at the ends, against a fitted span of (a - b s) s: 5.56% here
    assert deviation == pytest.approx(100 * (2.0 * 0.2 / 6) / (1.6 - 2.0 * 0.2), rel=0.03)


def test_signal_outside_the_sweep_fails():
    fd = np.linspace(0.6, 0.9, 31)
    amp = 2.0 - 1.6 * fd
    with pytest.raises(ValueError):
        linearity.cds_output([0, 0.3], 0.8, fd, amp, amp, 0.5, 4)


# Mismatch

def test_relative_sigma_known_answer():
    # mean 2, sample standard deviation of (1.9, 2.0, 2.1) is 0.1
    assert mismatch.relative_sigma([1.9, 2.0, 2.1]) == pytest.approx(0.05)


def test_gain_sigma_adds_in_squares():
    assert mismatch.gain_sigma(0.03, 0.04) == pytest.approx(0.05)


def test_column_gains_repeat_with_their_seed():
    first = mismatch.column_gains(2.7, 0.01, 256, seed=1)
    again = mismatch.column_gains(2.7, 0.01, 256, seed=1)
    other = mismatch.column_gains(2.7, 0.01, 256, seed=2)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first, ddof=1) / np.mean(first) == pytest.approx(0.01, rel=0.15)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        mismatch.relative_sigma([1.0, 1.1])


# Worst corner

def test_worst_corner_in_both_orders():
    figures = {"tt": 300.0, "ff_hot": 420.0, "ss_cold": 380.0}
    assert corners.worst(figures) == ("ff_hot", 420.0)
    assert corners.worst(dict(reversed(figures.items()))) == ("ff_hot", 420.0)


def test_worst_corner_of_a_minimum_in_both_orders():
    figures = {"tt": 62.0, "ss_cold": 58.5, "ff_hot": 71.0}
    assert corners.worst(figures, larger_is_worse=False) == ("ss_cold", 58.5)
    assert corners.worst(dict(reversed(figures.items())), larger_is_worse=False) == ("ss_cold", 58.5)


def test_worst_corner_without_a_value_fails():
    with pytest.raises(ValueError):
        corners.worst({})
    with pytest.raises(ValueError):
        corners.worst({"tt": 300.0, "ff_hot": float("nan")})


# Netlist values

def test_hold_capacitors_from_the_netlist():
    cells = netlist.parse(PIXEL)
    assert netlist.mim_capacitors(cells, "gc_pixel", "CS", "VSS") == [(9.8, 9.8, 1)]
    assert netlist.mim_capacitors(cells, "gc_pixel", "VSS", "CR") == [(9.8, 4.9, 2)]


def test_capacitance_of_drawn_parts():
    unit = {(9.8, 9.8): 200e-15, (9.8, 4.9): 101e-15}
    parts = [(9.8, 9.8, 1), (9.8, 4.9, 2)]
    assert bench.total(parts, unit) == pytest.approx(402e-15)


def test_spice_numbers():
    assert netlist.number("2p", "test") == pytest.approx(2e-12)
    assert netlist.number("1meg", "test") == pytest.approx(1e6)
    assert netlist.number("0.5f", "test") == pytest.approx(0.5e-15)


@pytest.mark.parametrize("old, new", [
    ("XCR1 CR VSS", "XCR1 CRX VSS"),
    ("W=9.8 L=9.8", "W=9,8 L=9.8"),
    ("W=9.8 L=9.8", "W= L=9.8"),
    ("W=9.8 L=9.8", "W=9.8x L=9.8"),
    ("W=9.8 L=9.8 MF=1", "W=9.8 MF=1"),
    ("L=9.8 MF=1", "L=9.8 MF=2"),
    ("W=9.8\n", "W=-9.8\n"),
])
def test_missing_or_garbled_hold_capacitor_fails(old, new):
    cells = netlist.parse(replace(PIXEL, old, new))
    with pytest.raises(netlist.NetlistError):
        netlist.mim_capacitors(cells, "gc_pixel", "CS", "VSS")
        netlist.mim_capacitors(cells, "gc_pixel", "CR", "VSS")


def test_missing_cell_or_file_fails(tmp_path):
    cells = netlist.parse(PIXEL)
    with pytest.raises(netlist.NetlistError):
        bench.drawn_capacitors(cells)
    with pytest.raises(netlist.NetlistError):
        netlist.read(tmp_path / "cells.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.parse("* no subcircuit here\nR1 a b 1k\n")


# Simulation output

def test_echoed_values():
    text = "Doing analysis\na_ss = 1.5337\nfd_step = 1.046E-01\nfd_step_note = 3 mV\n"
    found = spice.values(text)
    assert found == {"a_ss": 1.5337, "fd_step": 0.1046}
    assert spice.require(found, ["fd_step", "a_ss"], "test") == [0.1046, 1.5337]


def test_missing_or_empty_value_fails():
    found = spice.values("a_ss = 1.5\nratio0 = \n")
    with pytest.raises(spice.SimulationError):
        spice.require(found, ["a_ss", "ratio0"], "test")


def test_table_with_garbled_row_fails(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text("v-sweep v(fdd) v(cold)\n0.1 0.1 0.2\n0.2 0.2 abc\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["v(fdd)", "v(cold)"])
    path.write_text("v-sweep v(fdd)\n0.1 0.1\n0.2 0.2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(str(path), ["v(fdd)", "v(cold)"])


def test_mismatch_header_switches_mismatch_on_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.temp 27\n")
    assert ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0" in bench.mismatch_header(header)
    header.write_text(".param MC_PR_SWITCH=0\n.temp 27\n")
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header)


def test_bench_without_signoff_prints_nothing(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "GAIN", "CORNER"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_rejects_a_third_gain(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_GAIN", "3")
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


# Plots

def test_plots_without_runs_fail(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "doc")]) == 1


def test_plots_reject_an_incomplete_run(tmp_path):
    run = tmp_path / "tt_temp_105.0"
    run.mkdir()
    (run / "model.json").write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(plots.PlotError):
        plots.load(str(tmp_path))
