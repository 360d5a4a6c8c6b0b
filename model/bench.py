"""Command bench of the golden-column model."""

import json
import os
import string
import sys
from pathlib import Path

import numpy as np

from model import gain, linearity, mismatch, netlist, noise, spice

ROOT = Path(__file__).resolve().parents[1]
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

HEAD = """* model block run: %title
.include "%header"
.include "%netlist"
.option num_threads=1
"""

TRANSFER = """
vdd vdd 0 {vdd}

* bias with the replica servo closed
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vrst rep rep gc_bias

* reset copy: RST opens with the amplifier on, as in a frame
vrst rstd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rrst rstd rst 1k
vbp bpd 0 pwl(0 0 1.5u 0 1.502u {vdd})
rbp bpd bp 1k
vs1 s1d 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
rs1 s1d s1n 1k
vs2 s2d 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
rs2 s2d s2n 1k
xpr vdd 0 fdr vrst rst bp s1n s2n 0 colr gc_pixel
xsinkr colr vbn vbnc 0 vdd 0 gc_sink
ccolr colr 0 2p
xtg fdr 0 ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f

* DC copy: amplifier on, both switches closed, follower selected, BP through
* the frames' source resistance, which degenerates M1
vfd fdd 0 0.7
rbpd vdd bpdc 1k
xpd vdd 0 fdd vrst 0 bpdc 0 0 vdd cold gc_pixel
xsinkd cold vbn vbnc 0 vdd 0 gc_sink

.control
set wr_singlescale
set wr_vecnames
tran 1n 2.4u
meas tran fd_level find v(fdr) at=2.4u
meas tran vrst_level find v(vrst) at=2.4u
echo "fd_reset = $&fd_level"
echo "vrst = $&vrst_level"
let start = fd_level + 0.02
let stop = fd_level - 0.42
dc vfd $&stop $&start 0.002
wrdata transfer.dat v(fdd) v(xpd.amp) v(cold)
.endc
.end
"""

CAPACITANCE = """
vdd vdd 0 {vdd}
vref vref 0 1.2
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
ecr crref 0 rep 0 1

* Each node gets a 1 A AC current and a noiseless 1 Gohm path for its
* operating point, so its capacitance is the imaginary part of 1/v.

* lone MIM capacitors of each drawn size
%mims

* C_S in the read phase, S2 open
xh vdd 0 0 0 0 0 vdd vdd vdd colh gc_pixel
rholdh xh.cs crref 1e9 noisy=0
rholdh2 xh.cr crref 1e9 noisy=0
iinh 0 xh.cs dc 0 ac 1
ccolh colh 0 2p
xsinkh colh vbn vbnc 0 vdd 0 gc_sink

* C_S and C_R shared, S2 closed, with the follower's gate riding on the column
xs vdd 0 0 0 0 0 vdd 0 vdd cols gc_pixel
rholds xs.cr crref 1e9 noisy=0
iins 0 xs.cr dc 0 ac 1
ccols cols 0 2p
xsinks cols vbn vbnc 0 vdd 0 gc_sink

* FD in the reset sample, with the bench's transfer gate and photodiode
vfdref fdref 0 %fd_reset
xf vdd 0 fdf vrst 0 vdd 0 0 0 colf gc_pixel
rholdf fdf fdref 1e9 noisy=0
iinf 0 fdf dc 0 ac 1
xsinkf colf vbn vbnc 0 vdd 0 gc_sink
xtgf fdf 0 ppdf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppdf ppdf 0 2f

* PGA input in the amplify phase, OUT held, column at its read level
ecol colc 0 colh 0 1
voutc outc 0 1.2
xpgac colc innc outc 0 %g2 vdd 0 gc_pgacap
xotac vref innc outc vbn vdd 0 gc_ota
rholdc innc vref 1e9 noisy=0
iinc 0 innc dc 0 ac 1

.control
ac lin 1 %frequency %frequency
let omega = 2*pi*%frequency
%mim_lines
let c_s_node = imag(1/v(xh.cs))/omega
let c_share = imag(1/v(xs.cr))/omega
let c_fd = imag(1/v(fdf))/omega
let c_inn = imag(1/v(innc))/omega
echo "c_s_node = $&c_s_node"
echo "c_share = $&c_share"
echo "c_fd = $&c_fd"
echo "c_inn = $&c_inn"
.endc
.end
"""

OTA = """
vdd vdd 0 {vdd}
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias

* open loop at DC: feedback through 1 Gohm and a level shift sets OUT
* below VREF, and 1 F grounds INN for the AC signal
vinp inp 0 dc 1.2 ac 1
xota inp inn out vbn vdd 0 gc_ota
vshift fb out %shift
rfb fb inn 1e9 noisy=0
cbig inn 0 1
cout out 0 %c_load

.control
ac lin 1 1 1
let a_ota = mag(v(out)/(v(inp) - v(inn)))
let out_level = v(out)
echo "a_ota = $&a_ota"
.endc
.end
"""

NOISE = """
vdd vdd 0 {vdd}
vhi hi 0 {vddd}
vref vref 0 1.2
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
ecr crref 0 rep 0 1

* Each sampled term is the integrated .noise of the configuration that the
* opening switch freezes, from 100 kHz up, because the pixel CDS and the PGA
* CDS cancel what lies below. Nodes that only capacitors hold get a
* noiseless 1 Gohm path for the operating point. The sink's VBN is held
* through the row, so the bias noise frozen there cancels in the CDS.

* reset sample: amplifier on, S1 and S2 closed, frozen on C_R
vfdr fdr 0 dc %fd_reset ac 1
xr vdd 0 fdr fdr 0 vdd 0 0 0 colr gc_pixel
xsinkr colr vbn vbnc 0 vdd 0 gc_sink

* signal sample: S2 open, frozen on C_S
vfds fds 0 dc %fd_reset ac 1
xs vdd 0 fds fds 0 vdd 0 vdd 0 cols gc_pixel
xsinks cols vbn vbnc 0 vdd 0 gc_sink
rholds xs.cr 0 1e9 noisy=0

* PGA reset: V_CR read, S3 closed, frozen on C1 when S3 opens
xp vdd 0 0 0 0 0 vdd vdd vdd colp gc_pixel
rholdp xp.cr crref 1e9 noisy=0
rholdp2 xp.cs crref 1e9 noisy=0
ccolp colp 0 2p
xsinkp colp vbn vbnc hi vdd 0 gc_sink
rbiasp xsinkp.vbnh vbn 1e9 noisy=0
xpgap colp innp outp hi 0 vdd 0 gc_pgacap
xotap vref innp outp vbn vdd 0 gc_ota
xshp outp voutp 0 vdd 0 gc_sh
xselp voutp 0 busp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbusp busp 0 1p

* amplify phase at gain 4: share, S3 open, SH tracking, frozen on C3
xa vdd 0 0 0 0 0 vdd 0 vdd cola gc_pixel
rholda xa.cr crref 1e9 noisy=0
ccola cola 0 2p
xsinka cola vbn vbnc hi vdd 0 gc_sink
rbiasa xsinka.vbnh vbn 1e9 noisy=0
xpgaa cola inna outa 0 0 vdd 0 gc_pgacap
xotaa vref inna outa vbn vdd 0 gc_ota
rdca inna outa 1e9 noisy=0
xsha outa vouta hi vdd 0 gc_sh
xsela vouta 0 busa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbusa busa 0 1p

* small-signal A and G_SF at the reset point
vfdg fdg 0 dc %fd_reset ac 1
xg vdd 0 fdg fdg 0 vdd 0 0 vdd colg gc_pixel
xsinkg colg vbn vbnc 0 vdd 0 gc_sink

.control
ac lin 1 10k 10k
let a_ss = mag(v(xg.amp))
let g_ss = mag(v(colg))/a_ss
echo "a_ss = $&a_ss"
echo "g_ss = $&g_ss"

noise v(xr.cr) vfdr dec 10 100k 10G
echo "sampled_r = $&onoise_total"
noise v(xs.cs) vfds dec 10 100k 10G
echo "sampled_s = $&onoise_total"
noise v(innp, colp) vfdr dec 10 100k 10G
echo "pga_reset = $&onoise_total"
noise v(vouta) vfdr dec 10 100k 10G
echo "amplify = $&onoise_total"
.endc
.end
"""

MISMATCH = """
vdd vdd 0 {vdd}
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias

* pixels at the frame's reset and signal levels, amplifier on, switches closed
vfd fd 0 %fd_reset
%pixels

* PGA capacitors: COL or OUT driven, the current into INN taken
vcol pcol 0 dc 0.8 ac 1
vout pout 0 dc 1.2 ac 0
%pgas

* pixel hold capacitors, each pair driven from one source
vhold hold 0 dc 0.9 ac 1
%holds

.control
op
%reset_lines
alter vfd dc = %fd_signal
op
%signal_lines
ac lin 1 %frequency %frequency
%c1_lines
alter @vcol[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 %frequency %frequency
%c2_lines
.endc
.end
"""

CHAIN = """
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u tframe=7u
.param t1=2.55u t2={t1+tframe} tstop={t2+tframe}

.include "%root/spice/golden_column.spice"
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["./gc_ctrl.vvp"]

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* gain pin and PGA reference
vgain gaind 0 %gain_pin
rgain gaind gainp {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* pixel phases of a dark and a bright frame, each from its frame start t1 or t2
vrst rstd 0 pwl(0 {vdd}
+ {t1+1.3u} {vdd} {t1+1.3u+tedge} 0 {t1+2.85u} 0 {t1+2.85u+tedge} {vdd}
+ {t2+1.3u} {vdd} {t2+1.3u+tedge} 0 {t2+2.85u} 0 {t2+2.85u+tedge} {vdd})
vtg tgd 0 pwl(0 {vdd}
+ {t1+0.5u} {vdd} {t1+0.5u+tedge} 0 {t1+1.9u} 0 {t1+1.9u+tedge} {vdd} {t1+2.3u} {vdd} {t1+2.3u+tedge} 0
+ {t2} 0 {t2+tedge} {vdd}
+ {t2+0.5u} {vdd} {t2+0.5u+tedge} 0 {t2+1.9u} 0 {t2+1.9u+tedge} {vdd} {t2+2.3u} {vdd} {t2+2.3u+tedge} 0)
vbp bpd 0 pwl(0 0
+ {t1+1u} 0 {t1+1u+tedge} {vdd} {t1+2.9u} {vdd} {t1+2.9u+tedge} 0
+ {t2+1u} 0 {t2+1u+tedge} {vdd} {t2+2.9u} {vdd} {t2+2.9u+tedge} 0)
vs1 s1d 0 pwl(0 {vdd}
+ {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+2.8u} 0 {t1+2.8u+tedge} {vdd}
+ {t2+1u} {vdd} {t2+1u+tedge} 0 {t2+2.8u} 0 {t2+2.8u+tedge} {vdd})
vs2 s2d 0 pwl(0 {vdd}
+ {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+1.8u} 0 {t1+1.8u+tedge} {vdd}
+ {t1+4.3u} {vdd} {t1+4.3u+tedge} 0 {t1+6.8u} 0 {t1+6.8u+tedge} {vdd}
+ {t2+1u} {vdd} {t2+1u+tedge} 0 {t2+1.8u} 0 {t2+1.8u+tedge} {vdd}
+ {t2+4.3u} {vdd} {t2+4.3u+tedge} 0 {t2+6.8u} 0 {t2+6.8u+tedge} {vdd})
vsel seld 0 pwl(0 0
+ {t1+3u} 0 {t1+3u+tedge} {vdd} {t1+6.8u} {vdd} {t1+6.8u+tedge} 0
+ {t2+3u} 0 {t2+3u+tedge} {vdd} {t2+6.8u} {vdd} {t2+6.8u+tedge} 0)
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* pinned photodiode: charge integrated in a reservoir and moved out of FD
* through the transfer gate while TG is high, so the transfer is complete
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f
iphoto 0 q pwl(0 0 {t2+0.5u} 0 {t2+0.5u+tedge} {qsig/0.5u} {t2+1u} {qsig/0.5u} {t2+1u+tedge} 0)
cq q 0 1p
btransfer ppd 0 i={50u*v(q)*v(tgd)/vdd}
bdrain q 0 i={50u*v(q)*v(tgd)/vdd}

* macro, with the 2 pF column line and the output's next stage
xdut vdd vddd 0 fd rst bp s1n s2n sel clk pd gainp vref col vout ready golden_column
ccol col 0 2p
xcolsel vout 0 bus 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbus bus 0 1p
rbus bus busd 100k
vbus busd 0 0.9

.csparam t1={t1} t2={t2} tstop={tstop}

.control
tran 2n $&tstop
let tm = t1 + 1.75e-6
meas tran fdr1 find v(fd) at=$&tm
let tm = t1 + 2.75e-6
meas tran fds1 find v(fd) at=$&tm
let tm = t1 + 6.95e-6
meas tran out1 find v(vout) at=$&tm
let tm = t2 + 1.75e-6
meas tran fdr2 find v(fd) at=$&tm
let tm = t2 + 2.75e-6
meas tran fds2 find v(fd) at=$&tm
let tm = t2 + 6.95e-6
meas tran out2 find v(vout) at=$&tm
let step = (fdr2 - fds2) - (fdr1 - fds1)
let out_step = out1 - out2
echo "fd_step = $&step"
echo "out_step = $&out_step"
echo "fd_reset_frame = $&fdr2"
.endc
.end
"""


def deck(body, title, header, cells, **fields):
    text = Deck(HEAD).substitute(title=title, header=header, netlist=cells) + body
    return Deck(text).substitute(fields)


# Netlist values


def drawn_capacitors(cells):
    """The MIM capacitors that the model needs, as (W, L, count) lists."""
    return {
        "c_s": netlist.mim_capacitors(cells, "gc_pixel", "CS", "VSS"),
        "c_r": netlist.mim_capacitors(cells, "gc_pixel", "CR", "VSS"),
        "c1": netlist.mim_capacitors(cells, "gc_pgacap", "INN", "COL"),
        "c2": netlist.mim_capacitors(cells, "gc_pgacap", "INN", "OUT"),
        "c2_switched": netlist.mim_capacitors(cells, "gc_pgacap", "G2N", "OUT"),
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
    found = spice.run(deck(TRANSFER, "pixel amplifier and follower DC transfer", **context["files"]),
                      "transfer", context["folder"])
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
    body = Deck(CAPACITANCE).safe_substitute(mims="\n".join(mims), mim_lines="\n".join(lines))
    text = deck(body, "node capacitances", fd_reset=fd_reset, g2=g2_level(pga_gain),
                frequency=FREQUENCY, **context["files"])
    found = spice.run(text, "capacitance", context["folder"])

    names = [f"c_mim{index}" for index in range(len(shapes))]
    unit = dict(zip(shapes, spice.require(found, names, "capacitance")))
    c_s_node, c_share, c_fd, c_inn = spice.require(found, ["c_s_node", "c_share", "c_fd", "c_inn"], "capacitance")
    drawn = context["drawn"]
    caps = {name: total(parts, unit) for name, parts in drawn.items()}
    c2 = caps["c2"] + (caps["c2_switched"] if pga_gain == 2 else 0)
    caps.update(c_s_node=c_s_node, c_r_node=c_share - c_s_node, c_fd=c_fd,
                c2_gain=c2, c_in=c_inn - caps["c1"] - c2)
    for name in ("c_s_node", "c_r_node", "c_fd", "c_in"):
        if not caps[name] > 0:
            raise BenchError(f"capacitance: {name} = {caps[name]:.3g} F is not positive")
    return caps


def echo(name, expression):
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def g2_level(pga_gain):
    return "vdd" if pga_gain == 2 else "0"


def run_ota(context, shift, c_load):
    progress("OTA open-loop DC gain")
    text = deck(OTA, "OTA open-loop DC gain", shift=f"{shift:.6f}", c_load=f"{c_load:.6g}", **context["files"])
    (a_ota,) = spice.require(spice.run(text, "ota", context["folder"]), ["a_ota"], "ota")
    return a_ota


def run_noise(context, fd_reset):
    progress("sampled noise terms")
    text = deck(NOISE, "sampled noise terms at gain 4", fd_reset=fd_reset, **context["files"])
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
        blocks["pgas"] += [f"vinn{k} pinn{k} 0 1.2", f"xc{k} pcol pinn{k} pout 0 {g2_level(pga_gain)} vdd 0 gc_pgacap"]
        blocks["holds"] += [f"vcs{k} hold cs{k} 0", f"vcr{k} hold cr{k} 0"]
        for unit, (width, length) in enumerate(hold_units):
            blocks["holds"] += [f"xcs{k}_{unit} cs{k} 0 {netlist.MIM} W={width} L={length}",
                                f"xcr{k}_{unit} cr{k} 0 {netlist.MIM} W={width} L={length}"]
        blocks["reset_lines"] += echo(f"amp_r{k}", f"v(xp{k}.amp)") + echo(f"col_r{k}", f"v(col{k})")
        blocks["signal_lines"] += echo(f"amp_s{k}", f"v(xp{k}.amp)") + echo(f"col_s{k}", f"v(col{k})")
        blocks["c1_lines"] += echo(f"c1_{k}", f"mag(i(vinn{k}))")
        blocks["c2_lines"] += (echo(f"c2_{k}", f"mag(i(vinn{k}))") + echo(f"cs_{k}", f"mag(i(vcs{k}))")
                               + echo(f"cr_{k}", f"mag(i(vcr{k}))"))
    body = Deck(MISMATCH).safe_substitute({name: "\n".join(lines) for name, lines in blocks.items()})
    files = dict(context["files"], header=header)
    text = deck(body, "mismatch samples", fd_reset=fd_reset, fd_signal=fd_reset - STEP,
                frequency=FREQUENCY, **files)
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
    text = deck(CHAIN, "whole circuit, dark and 100 mV frames", root=ROOT,
                gain_pin="{vddd}" if pga_gain == 4 else "0", **context["files"])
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
    c2_four = caps["c2"]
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
        if pga_gain not in (2, 4):
            raise BenchError(f"gain {pga_gain:g} is neither 2 nor 4")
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
