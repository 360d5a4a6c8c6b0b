"""Command bench of the golden-column model."""

import json
import os
import string
import sys
from pathlib import Path

import numpy as np

from model import gain, linearity, mismatch, netlist, noise, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tb" / "model"
STEP = 0.1
SWING = 0.2
SAMPLES = 32
COLUMNS = 256
SEED = 1
FREQUENCY = 1e4


class BenchError(Exception):
    pass


class Deck(string.Template):
    delimiter = "%"


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if value == "":
        if default is None:
            raise BenchError(f"SIGNOFF_{name} is not set; run the bench through signoff")
        return default
    return value


def read_number(name, default=None):
    text = setting(name, default)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name}={text} is not a number") from None


# Decks


def fill(path, fields):
    """The deck at path, filled; every %name field needs a value, and every value a field."""
    try:
        template = Deck(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"deck {path}: {error.strerror}") from None

    # reject a % that starts no field
    for match in template.pattern.finditer(template.template):
        if match["invalid"] is not None:
            line = template.template.count("\n", 0, match.start()) + 1
            raise BenchError(f"deck {path}, line {line}: % starts no field name")

    # match the fields to the values
    names = set(template.get_identifiers())
    unfilled = sorted(names - set(fields))
    if unfilled:
        raise BenchError(f"deck {path}: no value for " + ", ".join(f"%{name}" for name in unfilled))
    unused = sorted(set(fields) - names)
    if unused:
        raise BenchError(f"deck {path}: no field for " + ", ".join(f"%{name}" for name in unused))
    return template.substitute(fields)


def deck(name, **fields):
    return fill(DECKS / f"{name}.spice", fields)


# Netlist values


def drawn_capacitors(cells):
    """The MIM capacitors that the model needs, as (W, L, count) lists."""
    return {
        "c_s": netlist.mim_capacitors(cells, "gc_pixel", "CS", "VSS"),
        "c_r": netlist.mim_capacitors(cells, "gc_pixel", "CR", "VSS"),
        "c1": netlist.mim_capacitors(cells, "gc_pgacap", "INN", "COL"),
        "c2": netlist.mim_capacitors(cells, "gc_pgacap", "INN", "OUT"),
        "c2_a": netlist.mim_capacitors(cells, "gc_pgacap", "NA", "OUT"),
        "c2_b": netlist.mim_capacitors(cells, "gc_pgacap", "NB", "OUT"),
        "c3": netlist.mim_capacitors(cells, "gc_sh", "OUT", "VSS"),
    }


def geometries(drawn):
    return sorted({(width, length) for parts in drawn.values() for width, length, _ in parts})


def total(parts, unit):
    """Capacitance of a list of (W, L, count), with unit[(W, L)] from the AC run."""
    return sum(count * unit[(width, length)] for width, length, count in parts)


def mismatch_header(header):
    """The corner's header with the kit's mismatch switched on, at the header's own seed."""
    text = Path(header).read_text()
    if ".param MC_MM_SWITCH=1" in text:
        return text
    if text.count(".param MC_MM_SWITCH=0") != 1:
        raise BenchError(f"{header} has no single MC_MM_SWITCH line to switch mismatch on")
    return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")


# Block runs


def run_transfer(context):
    progress("pixel amplifier and follower DC transfer")
    found = spice.run(deck("transfer", **context["files"]), "transfer", context["folder"])
    fd_reset, vrst = spice.require(found, ["fd_reset", "vrst"], "transfer")
    fd, amp, col = spice.read_table(os.path.join(context["folder"], "transfer.dat"),
                                    ["v(fdd)", "v(xpd.amp)", "v(cold)"])
    return {"fd_reset": fd_reset, "vrst": vrst, "fd": fd, "amp": amp, "col": col}


def run_capacitance(context, fd_reset, pga_gain):
    progress("capacitances from an AC run")
    shapes = geometries(context["drawn"])
    mims, lines = [], []
    for index, (width, length) in enumerate(shapes):
        mims += [f"xm{index} m{index} 0 {netlist.MIM} W={width} L={length}",
                 f"rm{index} m{index} 0 1e9 noisy=0",
                 f"im{index} 0 m{index} dc 0 ac 1"]
        lines += [f"let c_mim{index} = imag(1/v(m{index}))/omega", f'echo "c_mim{index} = $&c_mim{index}"']
    group_a, group_b = group_levels(pga_gain)
    text = deck("capacitance", mims="\n".join(mims), mim_lines="\n".join(lines), fd_reset=fd_reset,
                ga=group_a, gb=group_b, frequency=FREQUENCY, **context["files"])
    found = spice.run(text, "capacitance", context["folder"])

    names = [f"c_mim{index}" for index in range(len(shapes))]
    unit = dict(zip(shapes, spice.require(found, names, "capacitance")))
    c_s_node, c_share, c_fd, c_inn = spice.require(found, ["c_s_node", "c_share", "c_fd", "c_inn"], "capacitance")
    drawn = context["drawn"]
    caps = {name: total(parts, unit) for name, parts in drawn.items()}
    c2 = c2_at(caps, pga_gain)
    caps.update(c_s_node=c_s_node, c_r_node=c_share - c_s_node, c_fd=c_fd,
                c2_gain=c2, c_in=c_inn - caps["c1"] - c2)
    for name in ("c_s_node", "c_r_node", "c_fd", "c_in"):
        if not caps[name] > 0:
            raise BenchError(f"capacitance: {name} = {caps[name]:.3g} F is not positive")
    return caps


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def group_levels(pga_gain):
    """Gate levels of C2's groups A and B: A is in at gains 4 and 2, B at gain 2."""
    return ("vdd" if pga_gain < 8 else "0"), ("vdd" if pga_gain == 2 else "0")


def c2_at(caps, pga_gain):
    """C2 at a gain: the fixed unit, with group A at gains 4 and 2 and group B at gain 2."""
    group_a, group_b = group_levels(pga_gain)
    return caps["c2"] + (caps["c2_a"] if group_a != "0" else 0) + (caps["c2_b"] if group_b != "0" else 0)


def run_ota(context, shift, c_load):
    progress("OTA open-loop DC gain")
    text = deck("ota", shift=f"{shift:.6f}", c_load=f"{c_load:.6g}", **context["files"])
    (a_ota,) = spice.require(spice.run(text, "ota", context["folder"]), ["a_ota"], "ota")
    return a_ota


def run_noise(context, fd_reset):
    progress("sampled noise terms")
    text = deck("noise", root=ROOT, fd_reset=fd_reset, **context["files"])
    found = spice.run(text, "noise", context["folder"])
    names = ["a_ss", "g_ss", "sampled_r", "sampled_s", "pga_reset", "amplify"]
    return dict(zip(names, spice.require(found, names, "noise")))


def run_mismatch(context, fd_reset, pga_gain):
    progress(f"{SAMPLES} mismatch samples of the pixel and the capacitors")
    header = os.path.join(context["folder"], "mismatch_header.spice")
    Path(header).write_text(mismatch_header(context["files"]["header"]))
    hold_units = [(width, length) for width, length, count in context["drawn"]["c_s"] for _ in range(count)]

    blocks = {name: [] for name in ("pixels", "pgas", "holds", "reset_lines", "signal_lines", "c1_lines", "c2_lines")}
    for k in range(SAMPLES):
        blocks["pixels"] += [f"xp{k} vdd 0 fd fd 0 vdd 0 0 vdd col{k} gc_pixel", f"xs{k} col{k} vbn vbnc 0 vdd 0 gc_sink"]
        blocks["pgas"] += [f"vinn{k} pinn{k} 0 1.2", f"xc{k} pcol pinn{k} pout pref 0 {' '.join(group_levels(pga_gain))} vdd 0 gc_pgacap"]
        blocks["holds"] += [f"vcs{k} hold cs{k} 0", f"vcr{k} hold cr{k} 0"]
        for unit, (width, length) in enumerate(hold_units):
            blocks["holds"] += [f"xcs{k}_{unit} cs{k} 0 {netlist.MIM} W={width} L={length}",
                                f"xcr{k}_{unit} cr{k} 0 {netlist.MIM} W={width} L={length}"]
        blocks["reset_lines"] += echo(f"amp_r{k}", f"v(xp{k}.amp)") + echo(f"col_r{k}", f"v(col{k})")
        blocks["signal_lines"] += echo(f"amp_s{k}", f"v(xp{k}.amp)") + echo(f"col_s{k}", f"v(col{k})")
        blocks["c1_lines"] += echo(f"c1_{k}", f"mag(i(vinn{k}))")
        blocks["c2_lines"] += (echo(f"c2_{k}", f"mag(i(vinn{k}))") + echo(f"cs_{k}", f"mag(i(vcs{k}))")
                               + echo(f"cr_{k}", f"mag(i(vcr{k}))"))
    filled = {name: "\n".join(lines) for name, lines in blocks.items()}
    files = dict(context["files"], header=header)
    text = deck("mismatch", fd_reset=fd_reset, fd_signal=fd_reset - STEP, frequency=FREQUENCY, **filled, **files)
    found = spice.run(text, "mismatch", context["folder"])

    def column(name):
        return np.array(spice.require(found, [f"{name}{k}" for k in range(SAMPLES)], "mismatch"))

    samples = {
        "amp": (column("amp_s") - column("amp_r")) / STEP,
        "pixel": (column("col_s") - column("col_r")) / STEP,
        "ratio": column("c1_") / column("c2_"),
        "hold": column("cs_") / column("cr_"),
    }
    return samples


def run_chain(context, pga_gain):
    progress(f"whole circuit, a dark and a 100 mV frame at gain {pga_gain}")
    link = os.path.join(context["folder"], "gc_ctrl.vvp")
    if os.path.lexists(link):
        os.remove(link)
    rtl = ROOT / "build" / "rtl" / "gc_ctrl.vvp"
    if not rtl.is_file():
        raise BenchError(f"{rtl} is missing; run make rtl")
    os.symlink(rtl, link)
    text = deck("chain", root=ROOT, gain0_pin="{vddd}" if pga_gain == 4 else "0",
                gain1_pin="{vddd}" if pga_gain == 8 else "0", **context["files"])
    found = spice.run(text, "chain", context["folder"], minutes=10)
    fd_step, out_step, fd_reset = spice.require(found, ["fd_step", "out_step", "fd_reset_frame"], "chain")
    if fd_step < 0.05:
        raise BenchError(f"chain: the bright frame moved FD by {1000 * fd_step:.1f} mV only")
    return {"fd_step": fd_step, "out_step": out_step, "fd_reset": fd_reset}


# Model


def evaluate(context):
    pga_gain, temp = context["gain"], context["temp"]

    # read the pixel's DC transfer and the node capacitances
    transfer = run_transfer(context)
    fd_reset = transfer["fd_reset"]
    fd, amp, col = transfer["fd"], transfer["amp"], transfer["col"]
    caps = run_capacitance(context, fd_reset, pga_gain)

    # take DC secants over the frame's levels
    weight = gain.sharing_ratio(caps["c_s_node"], caps["c_r_node"])
    # the amplifier inverts, and A is the size of its slope
    a = -gain.secant(fd, amp, fd_reset, fd_reset - STEP)
    held_reset = float(linearity.curve(fd, amp)(fd_reset))
    held_shared = held_reset + weight * a * STEP
    g_sf = gain.secant(amp, col, held_reset, held_shared)
    ratio = caps["c1"] / caps["c2_gain"]

    # measure the OTA at mid swing
    swing = weight * a * g_sf * ratio * STEP
    a_ota = run_ota(context, swing / 2, caps["c2_gain"] + caps["c3"])
    pga = ratio * gain.ota_factor(a_ota, caps["c1"], caps["c2_gain"], caps["c_in"])
    model_gain = gain.cds_gain(a, g_sf, caps["c_s_node"], caps["c_r_node"], caps["c1"], caps["c2_gain"],
                               caps["c_in"], a_ota)

    # refer the noise terms to FD, at gain 4 whatever the run's gain
    sampled = run_noise(context, fd_reset)
    c2_four = c2_at(caps, 4)
    pga_four = caps["c1"] / c2_four * gain.ota_factor(a_ota, caps["c1"], c2_four, caps["c_in"])
    terms = noise.read_noise(sampled["sampled_r"], sampled["sampled_s"], sampled["pga_reset"], sampled["amplify"],
                             caps["c_s_node"], caps["c_r_node"], sampled["a_ss"], sampled["g_ss"], pga_four)

    # set the closed-form kT/C of equations 4 and 6 beside them
    to_share = sampled["a_ss"] * weight
    closed_form = {
        "pixel": np.sqrt(noise.equation4(caps["c_s"], caps["c_r"], temp)) / to_share,
        "pixel_e": noise.equation6_electrons(caps["c_fd"], (caps["c_s"] + caps["c_r"]) / 2, sampled["a_ss"], temp),
        "c3": np.sqrt(noise.ktc(caps["c3"], temp)) / (to_share * sampled["g_ss"] * pga_four),
    }

    # fit the transfer over the swing
    deviation = linearity.swing_deviation_pct(fd_reset, fd, amp, col, weight, pga, SWING)

    # spread the gain over a row of columns
    samples = run_mismatch(context, fd_reset, pga_gain)
    shares = samples["hold"] / (1 + samples["hold"])
    sigma = {
        "amp": mismatch.relative_sigma(samples["amp"]),
        "pixel": mismatch.relative_sigma(samples["pixel"]),
        "share": mismatch.relative_sigma(shares),
        "ratio": mismatch.relative_sigma(samples["ratio"]),
    }
    sigma["gain"] = mismatch.gain_sigma(sigma["pixel"], sigma["share"], sigma["ratio"])
    gains = mismatch.column_gains(model_gain, sigma["gain"], COLUMNS, SEED)
    _, fpn = mismatch.column_fpn(gains, STEP)

    # run the whole circuit
    chain = run_chain(context, pga_gain)
    transistor_gain = chain["out_step"] / chain["fd_step"]

    return {
        "corner": context["corner"], "vdd": context["vdd"], "temp": temp, "gain": pga_gain,
        "fd_reset": fd_reset, "vrst": transfer["vrst"], "fd": fd.tolist(), "amp": amp.tolist(), "col": col.tolist(),
        "capacitance": caps, "a": a, "g_sf": g_sf, "weight": weight, "a_ota": a_ota, "pga": pga,
        "model_gain": model_gain, "transistor_gain": transistor_gain, "chain": chain,
        "sampled": sampled, "noise": terms, "closed_form": closed_form, "deviation_pct": deviation,
        "sigma": sigma, "fpn_uv": fpn / model_gain * 1e6,
    }


def figures(result):
    """The printed figures, in their units."""
    electrons = result["noise"]["total"] * result["capacitance"]["c_fd"] / noise.elementary_charge
    return {
        "model_gain": result["model_gain"],
        "transistor_gain": result["transistor_gain"],
        "gain_error_pct": gain.error_pct(result["model_gain"], result["transistor_gain"]),
        "a_amp": result["a"],
        "g_sf": result["g_sf"],
        "share_ratio": result["weight"],
        "ota_gain_db": 20 * np.log10(result["a_ota"]),
        "fd_reset_mv": 1000 * result["fd_reset"],
        "c_fd_ff": 1e15 * result["capacitance"]["c_fd"],
        "pixel_noise_uv": 1e6 * result["noise"]["pixel"],
        "pixel_ktc_uv": 1e6 * result["closed_form"]["pixel"],
        "pixel_ktc_e": result["closed_form"]["pixel_e"],
        "c3_ktc_uv": 1e6 * result["closed_form"]["c3"],
        "pga_reset_noise_uv": 1e6 * result["noise"]["pga_reset"],
        "amplify_noise_uv": 1e6 * result["noise"]["amplify"],
        "read_noise_uv": 1e6 * result["noise"]["total"],
        "read_noise_e": electrons,
        "deviation_pct": result["deviation_pct"],
        "a_sigma_pct": 100 * result["sigma"]["amp"],
        "gain_sigma_pct": 100 * result["sigma"]["gain"],
        "fpn_uv": result["fpn_uv"],
    }


def main():
    try:
        folder = os.path.abspath(setting("DIR"))
        pga_gain = read_number("GAIN", "4")
        if pga_gain not in (2, 4, 8):
            raise BenchError(f"gain {pga_gain:g} is not 2, 4 or 8")
        files = {"header": os.path.abspath(setting("HEADER")), "cells": os.path.abspath(setting("NETLIST"))}
        context = {
            "folder": folder, "files": files, "gain": int(pga_gain), "temp": read_number("TEMP"),
            "corner": setting("CORNER"), "vdd": read_number("VDD"),
            "drawn": drawn_capacitors(netlist.read(files["cells"])),
        }
        progress(f"{context['corner']} at {context['temp']:g} C, gain {context['gain']}")
        result = evaluate(context)
        printed = figures(result)
    except (BenchError, netlist.NetlistError, spice.SimulationError, ValueError) as error:
        progress(f"failed: {error}")
        return 1

    if not all(np.isfinite(value) for value in printed.values()):
        progress("failed: a figure is not finite")
        return 1
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(result | {"figures": printed}, handle, indent=1)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
