# golden-column

golden-column is a global-shutter pixel readout macro for SKY130, for machine-vision sensors that
freeze fast motion. It holds one 8T pixel with an in-pixel PMOS amplifier of gain near 1.6, the
column correlated double sampling (CDS) PGA of gain 2 or 4, the bias that feeds them with a
power-down pin and a defined wake-up, and a small sequencer. Its headline figure is the read noise
referred to the floating diffusion (FD) at PGA gain 4.

The pixel's two-PMOS amplifier samples the FD reset and signal levels onto equal 200 fF MIM
capacitors C_S and C_R. Charge sharing between them then cancels the FD reset noise and divides the
capacitors' kT/C by A squared. A native source follower drives the column line into a
switched-capacitor PGA, whose output is held on C3:

    V_OUT = VREF + (C1/C2) (V_CR - V_CS+CR)

```
 bench          gc_pixel                                            gc_column
 PPD -TG-+ FD      BP (M1 source)
         |         |
 VRST -RST-+--- M1 -+- AMP - S1 -+- S2 -+- SF - COL -+-- C1 --+---- S3 ----+
              M2 (gate VSS)      |      |  SEL     2 pF, sink |            |
                                C_S    C_R                    +--- C2 -----+
                                                              |            |
                                                         INN [OTA] - OUT --+-- SH -- VOUT
                                                        VREF                          C3
 gc_bias: beta multiplier, start-up, PD, VBN, VBNC, replica servo -> VRST
 gc_ctrl: CLK, PD, SEL, GAIN -> S3, SH, G2, READY
```

## Results

Every figure below comes from `signoff run signoff/golden_column.toml` on the schematic netlists
of the leaves (no layout is drawn yet), with the worst corner given. The read noise is an estimate
from .noise plus the sampled kT/C terms, because ngspice has no periodic noise analysis.

| row | limit | result | worst at | source |
|---|---|---|---|---|
| read noise at FD, gain 4, 105 C | at most 400 uV | 391.8 uV | ff_hot | schematic |
| read noise from the model | at most 400 uV | 385.8 uV | ff_hot | model |
| main function at typical (gains 2 and 4) | at most 3% | 0.29% | tt, gain 2 | schematic |
| main function at every corner | at most 3% | 0.68% | ff_hot, gain 2 | schematic |
| linearity over 200 mV at 1.6 V, ss, -40 C | at most 1% | 0.76% | ss_cold | schematic |
| linearity yield, 50 mismatch samples | at least 48 of 50 | 50 of 50 | ss_cold | schematic |
| wake-up error | at most 1 mV | 0.18 mV | ss_cold | schematic |
| power-down current | at most 300 nA | 20 nA | ff_hot | schematic |
| active current | at most 60 uA | 31.3 uA | tt | schematic |
| model against transistors, CDS gain | at most 2% | 0.30% | ff_hot, gain 2 | model |
| phase margin, every loop | at least 60 deg | 69.4 deg | ff_hot | schematic |
| reference start-up error | at most 1% | 0.07% | ss_cold | schematic |
| sequencer bench mismatches, unknown outputs | 0 | 0, 0 | | Icarus |
| sequencer setup and hold slack, route violations | at least 0 ns, 0 | 17.2 ns, 0.19 ns, 0 | | OpenROAD |
| stretch: read noise | at most 300 uV | 391.8 uV, missed | ff_hot | schematic |
| stretch: linear range | at least 250 mV | 237.5 mV, missed | ss_cold | schematic |

The rows that the specification judges on the extracted core (read noise and linearity) are met
on the schematic only, and the layout is not drawn yet. signoff/pending lists these and every
other part not built yet.

## Getting started

You need the `signoff` command on PATH: it is the project's sign-off, and only a run whose last
line reads `SIGNOFF PASS` is signed off. You also need ngspice 45 with Icarus co-simulation,
xschem, Icarus Verilog, OpenROAD-flow-scripts (for the sequencer's flow), the SKY130 PDK under
`PDK_ROOT`, and Python 3 with numpy, scipy, matplotlib and pytest.

Set up and run the main job, the whole circuit through the chain bench at typical:

    make netlist rtl
    make sim

Set up and pass the tests (pytest, then the whole `signoff run`, then the list of what stays
open):

    python3 -m pip install numpy scipy matplotlib pytest
    make test

`make test` prints signoff's verdict, then signoff/pending, which lists every part of the
specification not built yet. No release is cut while that list holds anything. The CI script
.ci/run installs what it needs and runs the same command.

## Using the macro

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.6 to 2.0 V |
| VDDD | supply | sequencer supply; must equal VDD |
| FD | inout | floating diffusion, to the photodiode's transfer gate |
| RST, BP, S1_N, S2_N | in | global pixel phases: reset, amplifier power, sample switches (active low) |
| SEL | in | row select; the row's cycle count starts on the first rising CLK edge that sees it high |
| CLK | in | 10 MHz sequencer clock |
| PD | in | power-down, active high; also resets the sequencer |
| GAIN | in | high for gain 4, low for gain 2; latched at the row start |
| VREF | in | PGA reference, 1.2 V |
| COL | inout | column line, carries the 2 pF line load |
| VOUT | out | held PGA output |
| READY | out | high 20 clock cycles after PD falls |

Hold PD high until both supplies are valid, then release it, and start a frame only once READY is
high. After a supply ramp with PD low the sequencer's flip-flops hold arbitrary values, so READY
means nothing until a PD pulse. Change every input on falling CLK edges. A frame takes 8 us: global
reset, integration, the reset and signal samples with 1 us each, then a 4 us row in which S3 opens
at cycle 10, S2 closes at cycle 12 and SH tracks from cycle 13 to cycle 35. The benches under tb/
show the exact phases.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | the six leaf cells as xschem schematics |
| spice/ | the column and the macro, joined by hand, and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer, gc_ctrl.sv |
| tb/ | one ngspice deck per row, the sequencer's Icarus bench |
| golden_column/ | the measurements that benches compute after ngspice |
| model/ | the Python model and its command bench |
| flow/, scripts/ | the sequencer's OpenROAD flow and the logic bench script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review, and the model's plots, which `make plots` draws |
| tests/ | pytest tests, and the planted faults under tests/faults/ |
