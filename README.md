# golden-column

golden-column is a global-shutter pixel readout macro for SKY130, for machine-vision sensors that
freeze fast motion. It holds one 8T pixel with an in-pixel PMOS amplifier of gain near 1.6, the
column correlated double sampling (CDS) PGA of gain 2, 4 or 8, the bias that feeds them with a
power-down pin and a defined wake-up, and a small sequencer. Its headline figure is the read noise
referred to the floating diffusion (FD) at PGA gain 4.

The pixel's two-PMOS amplifier samples the FD reset and signal levels onto equal 200 fF MIM
capacitors C_S and C_R. Charge sharing between them then cancels the FD reset noise and divides the
capacitors' kT/C by A squared. A native source follower drives the column line into a
switched-capacitor PGA, whose output is held on C3:

    V_OUT = VREF + (C1/C2) (V_CR - V_CS+CR)

A dark pixel reads above VREF, not at it. SEL's rising edge lifts C_R, the follower's gate, more
than C_S, the share halves the difference, and the PGA multiplies the column's fall between its
reset and the share by C1/C2. The offset grows with C1/C2 and differs from column to column, so
take the black level from dark pixels, not from VREF. The main-function rows below are a frame's
step taken against a dark frame, in which the offset cancels.

```
 bench          gc_pixel                                            gc_sink, gc_pgacap, gc_ota, gc_sh
 PPD -TG-+ FD      BP (M1 source)
         |         |
 VRST -RST-+--- M1 -+- AMP - S1 -+- S2 -+- SF - COL -+-- C1 --+---- S3 ----+
              M2 (gate VSS)      |      |  SEL     2 pF, sink |            |
                                C_S    C_R                    +--- C2 -----+
                                                              |            |
                                                         INN [OTA] - OUT --+-- SH -- VOUT -- ADC
                                                        VREF                          C3
 gc_bias: beta multiplier, start-up, PD, VBN, VBNC, replica servo -> VRST
 gc_ctrl: CLK, PD, SEL, GAIN0, GAIN1 -> S3, SH, GA, GB, HOLD, READY
```

The column sink samples its own bias. While a row is idle it tracks VBN, and from the row start
(the sequencer's HOLD) it holds it on a MIM capacitor, so the bias noise, which every column of an
array shares, is frozen before the PGA reset and cancels in the CDS.

C2 is one fixed 200 fF unit and two switched groups of one and two units, so the PGA's gain is 8,
4 or 2, set by the two-bit code on GAIN1 and GAIN0 and latched at each row start. A group that is
out rests at VREF, the level of INN, so the first row at a new gain reads like a settled one. VOUT
is C3 with no buffer, so the column ADC's input must track VOUT while the SH pin is high and open
with it. The benches load VOUT that way with 0.5 pF.

## Results

Every figure below comes from `signoff run signoff/golden_column.toml` with the drawn leaves
extracted and the bias block as its schematic, with the worst corner given, except the linearity
on the joined core, which comes from `signoff run signoff/gc_core.toml`. The read noise is an
estimate from .noise plus the sampled kT/C terms, because ngspice has no periodic noise analysis.

| row | limit | result | worst at | source |
|---|---|---|---|---|
| read noise at FD, gain 4, 105 C | at most 400 uV | 309.4 uV | ff_hot | extracted leaves |
| read noise from the model | at most 400 uV | 307.1 uV | ff_hot | model, extracted leaves |
| main function, 100 mV step against a dark frame, at typical (gains 2 and 4) | at most 3% | 0.67% | tt, gain 4 | extracted leaves |
| main function, 100 mV step against a dark frame, at every corner | at most 3% | 1.04% | ss_cold, gain 4 | extracted leaves |
| linearity over 200 mV at 1.6 V, ss, -40 C | at most 1% | 0.82% | ss_cold | extracted leaves |
| linearity on the joined core | at most 1% | 0.81% | ss_cold | extracted core |
| linearity yield, 50 mismatch samples | at least 48 of 50 | 50 of 50 | ss_cold | extracted leaves |
| wake-up error | at most 1 mV | 0.41 mV | ss_cold | extracted leaves |
| power-down current | at most 300 nA | 22.1 nA | ff_hot | extracted leaves |
| active current | at most 60 uA | 38.9 uA | tt | extracted leaves |
| model against transistors, CDS gain | at most 2% | 0.61% | ss_cold, gain 2 | model, extracted leaves |
| phase margin, every loop | at least 60 deg | 67.9 deg | ff_hot | extracted leaves |
| reference start-up error | at most 1% | 0.07% | ss_cold | schematic (gc_bias) |
| sequencer bench mismatches, unknown outputs | 0 | 0, 0 | | Icarus |
| sequencer setup and hold slack, route violations | at least 0 ns, 0 | 17.2 ns, 0.18 ns, 0 | | OpenROAD |
| own row: main function, 100 mV step against a dark frame, at gain 8 | at most 3% | 1.42% | ss_cold | extracted leaves |
| own row: main function, 100 mV step against a dark frame, at ff, -40 C, 2.0 V, gains 2, 4, 8 | at most 3% | 0.58% | gain 8 | extracted leaves |
| own row: main function, 100 mV step against a dark frame, at ss, -40 C, 2.0 V, gains 2, 4, 8 | at most 3% | 1.17% | gain 8 | extracted leaves |
| own row: main function, 200 mV step against a dark frame, at gain 2, both cold crossings | at most 3% | 0.50% | ss, -40 C, 2.0 V | extracted leaves |
| own row: first row after PD or a gain change | at most 1 mV | 0.17 mV | ff_hot | extracted leaves |
| own row: the same at ff, -40 C, 2.0 V | at most 1 mV | 0.13 mV | | extracted leaves |
| own row: the same at ss, -40 C, 2.0 V | at most 1 mV | 0.08 mV | | extracted leaves |
| own row: read noise at FD, gain 8, 105 C | at most 400 uV | 293.1 uV | ff_hot | extracted leaves |
| own row: phase margin at gain 8 | at least 60 deg | 81.2 deg | ff_hot | extracted leaves |
| own row: pixel gain spread over 50 samples, sigma/mean | at most 0.5% | 0.42% | ss_cold | extracted leaves |
| own row: read noise at ff, 105 C, 1.6 V | at most 400 uV | 312.3 uV | ff_hot, 1.6 V | extracted leaves |
| own row: pixel range at ff, 105 C, 1.6 V | at least 160 mV | 239 mV | ff_hot, 1.6 V | extracted leaves |
| own row: pixel range at ff, -40 C, 2.0 V | at least 160 mV | 163 mV | ff_hot, -40 C | extracted leaves |
| own row: lowest FD level over the frames | at least 0 mV | 335 mV | ss_cold | extracted leaves |
| own row: FD's move between a dark frame's samples | at most 5 mV | 1.1 mV | tt | extracted leaves |
| own row: error of a 1 ms hold, referred to FD | at most 400 uV | 69.8 uV | ss_cold | extracted leaves |
| stretch: read noise | at most 300 uV | 309.4 uV, missed | ff_hot | extracted leaves |
| stretch: linear range | at least 250 mV | 218 mV, missed | ss_cold | extracted leaves |
| stretch: pixel gain spread | at most 0.3% | 0.42%, missed | ss_cold | extracted leaves |

The supply and temperature ranges also allow crossings that the three corners do not reach. At
each of them `make crossings` runs the shortest bench of every block once, on the extracted leaves
with the bias block as its schematic. The main figures are below, and the design notes give
the whole table. The pixel range here and in the rows above, the pixel gain spread and the
linearity yield come from the DC transfer of a copy of the pixel with BP and SEL tied straight to
VDD. Resistance in series with BP shrinks the range, because M1's current drops across it and the
drop reads as FD signal.

| crossing | main function (100 mV step against a dark frame), gains 2, 4, 8 | first row after PD or a gain change | wake-up | pixel range | read noise |
|---|---|---|---|---|---|
| ss, -40 C, 2.0 V | 0.78, 0.83, 1.17% | 0.08 mV | 0.45 mV | 349 mV | 205.6 uV |
| ff, -40 C, 2.0 V | 0.45, 0.50, 0.58% | 0.13 mV | 0.21 mV | 163 mV | 222.8 uV |
| ff, 105 C, 1.6 V | 0.52, 0.58, 0.75% | 0.20 mV | 0.24 mV | 239 mV | 312.3 uV |
| ss, -40 C, 1.6 V, low passives | 0.50, 0.55, 0.68% | 0.12 mV | 0.14 mV | 197 mV | 243.3 uV |
| ff, 105 C, 2.0 V, high passives | 0.69, 0.80, 1.82% | 0.10 mV | 0.93 mV | 275 mV | 267.5 uV |

Each drawn cell also passes its own configuration in signoff/ (DRC, LVS, extraction and one row
on that cell alone). The datasheet (doc/datasheet.rst) is the user guide: the pins, the operating
conditions, the frame timing, these results with the cells' own rows, the sensor figures
(conversion gain, read noise in electrons, full well, dynamic range, BP current), the row noise,
the photodiode window and the hold droop, with the plots and the run behind each figure.

## Getting started

You need the `signoff` command on PATH: it is the project's sign-off, and only a run whose last
line reads `SIGNOFF PASS` is signed off. You also need ngspice 45 with Icarus co-simulation,
xschem, Magic and netgen (for the layouts), KLayout's Python module (for the layout picture),
Icarus Verilog, OpenROAD-flow-scripts (for the sequencer's flow), the SKY130 PDK under
`PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.

Set up and run the main job, the whole circuit through the chain bench at typical (it builds the
netlists, the layouts and the sequencer first):

    make sim

Set up and pass the tests (it installs the Python packages in requirements.txt, then runs pytest,
`signoff run` on every configuration in signoff/, and prints the list of what stays open):

    make check

`make check` prints each configuration's verdict, then signoff/pending, which lists every part of
the specification not built yet and every row not met. No release is cut while that list holds
anything. The CI script .ci/run installs the system packages it needs and runs the same command.
The datasheet's figures and plots come from `make sensor`, `make figures`, `make plots` and
`make layout-plot`, each a set of `signoff sim` runs that the datasheet names.

## Using the macro

The datasheet gives the pins, the operating conditions and the order of every phase of a frame.
Hold PD high until both supplies are valid, and start a frame only once READY is high. RST must be
asserted again after S1 opens and before BP falls, and stay asserted through the row, so that BP's
falling edge cannot pull the floating FD below VSS.

The pixel is drawn at a 24 um square pitch with 199 um2 (34.5%) left free for the photodiode, and
the column readout is 48 um wide, two pixel pitches. gc_core, the pixel joined to its column, is
48 x 233.3 um. `make layout` builds the GDS under build/gds, and `make layout-plot` draws
doc/gc_core.png.

![gc_core](doc/gc_core.png)

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the six leaf cells as xschem schematics |
| layout/ | one Magic script per drawn cell, and gc_core, which joins them |
| spice/ | the core and the macro, joined by hand, and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer, gc_ctrl.sv |
| tb/ | one ngspice deck per row, the drawn cells' own decks under tb/cells, the model's block decks under tb/model, the crossings' configuration, the sequencer's Icarus bench |
| golden_column/ | the measurements that benches compute after ngspice, the sensor figures and the datasheet's plots |
| model/ | the Python model and its command bench |
| flow/, scripts/ | the sequencer's OpenROAD flow and the logic bench script |
| signoff/ | the sign-off configurations (the macro's and one per drawn cell), the locked limits and the pending list |
| doc/ | the datasheet with its plots and generated sensor tables, the design notes and the design review |
| tests/ | pytest tests, and the planted faults under tests/faults/ |
