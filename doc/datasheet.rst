golden-column datasheet
=======================

golden-column is one pixel and its column readout for a global-shutter image sensor in SKY130,
meant for machine-vision cameras that must freeze fast motion. You tile the pixel into an array,
place one column readout at the edge of every column, and feed the columns from gc_bias and
gc_ctrl, one per column or one shared by many (see the row noise below). The macro delivers a
held analog voltage per pixel, ready for your column ADC.

Design
------

The pixel is an 8T global-shutter pixel with an in-pixel amplifier of gain above one. At the end of
each exposure every pixel of the array does the same thing at the same moment (the global phase):
FD is reset, its reset level is amplified by a two-PMOS common-source stage (M1 and M2, gain A of
about 1.5) and held on C_R, the photodiode's charge is transferred to FD, and the signal level is
held on C_S. Both capacitors are 200 fF MIM. The amplifier is powered only while BP is high, about
3 us per frame.

The rows are then read one by one. With SEL high the native source follower drives the column
line. The column PGA first samples C_R alone (the PGA reset), then S2 closes to share C_S and C_R,
and the PGA amplifies the difference:

    V_OUT = VREF + (C1/C2) (V_CR - V_CS+CR)

A dark pixel does not read VREF but above it. SEL's rising edge lifts C_R, the follower's gate,
through MSF's gate capacitance as the follower's source and COL rise, but lifts C_S less, because
its dummy gate MDUM sees COL alone. The share halves that difference, so COL falls between the PGA
reset and the share, and the PGA multiplies the fall by C1/C2. The dark level therefore sits above
VREF by an offset that grows with C1/C2 and differs from column to column. Take the black level
from dark pixels, not from VREF. The main-function rows of the results are the step of a frame
taken against a dark frame (the dark frame's held output less the bright frame's), as the chain
bench takes it, so the offset cancels in them; no bench limits or prints the dark level against
VREF.

The charge sharing halves the signal, but it removes FD's reset noise (the same noise sits on both
capacitors) and divides the capacitors' own kT/C noise by A squared, which is why the pixel has an
amplifier at all. C1/C2 is 2, 4 or 8, so the gain from FD to V_OUT is (A/2) G_SF (C1/C2), about
2.5 at gain 4, with G_SF the follower's gain of about 0.83.

C1 is eight 200 fF units. C2 is one fixed unit and two switched groups of one and two units, so
it is four, two or one unit at gains 2, 4 and 8, and all twelve units share one centroid. Each
group joins INN through a low-threshold PMOS switch while it is in, and rests at VREF, the level
of INN, while it is out, so the first row after a gain change or after power-down moves no charge
onto it. Gain 8 halves the PGA's share of the FD-referred noise at the cost of half the full well
that fits the output swing, which suits low light.

The column readout contains the cascoded current sink (gc_sink), the PGA's capacitors and switches
(gc_pgacap), a two-stage Miller OTA (gc_ota) and the output sample-and-hold (gc_sh). gc_bias is a
beta-multiplier current reference with a start-up circuit and a power-down pin, and a servo that
sets VRST so that the pixel amplifier's reset output follows M2's threshold. gc_ctrl, the
sequencer, runs the row from a 10 MHz clock. The sink holds its bias on a MIM capacitor from the
row start, so the bias noise that reaches it is frozen before the PGA reset and cancels in the
CDS.

The reset level is global: the servo sets one VRST for the whole array, centred on its replica at
every corner. The seed paper (A high speed 1000 fps CMOS image sensor with low noise global
shutter pixels, section 4) traces its 2% pixel-to-pixel fixed-pattern noise to such a level and
proposes a self-reset level in each pixel. Shorting FD to the amplifier output does not serve at
every corner: M1 and M2 then sit as two diodes in series across BP, and at ss and -40 C the pixel
settles at 14.5 nA with a gain of 1.01 (``make self-reset``, extracted pixel). A per-pixel level that works everywhere stores an offset
instead, on a capacitor charged against the servo's reference and switched between AMP and FD.
That costs four devices, a capacitor and two array lines in every pixel, and its switch adds
capacitance to FD, which lowers the conversion gain, so it is not built.

The pixel's gain spread is cut by sizing instead. The kit's threshold mismatch of M2, the
amplifier's load, sets most of it, and M2's gate is not on FD. M2 is therefore four separate
0.42/1 um devices, two parallel pairs in series, with the lower pair in an n-well of its own on the
middle node, and the servo's eight copies of M2 are drawn the same way. The stack has the W/L of
one device at four times its area and nearly the same law, so A and the reset level stay. The
spread of the gain from FD to the column (sigma over mean of 50 mismatch samples) is 0.375% at tt,
0.422% at ss_cold and 0.346% at ff_hot (``signoff run signoff/golden_column.toml``, row
pixel_gain_spread, extracted leaves), against 0.506, 0.421 and 0.516% with M2 as one 0.42/1 um
device and the seed paper's 2%. A single longer M2 of the same W/L bends the amplifier's transfer
more and fails the linearity at ss_cold (see the design notes). The stack costs 14 mV of the 1%
range at ss_cold, 221 against 235 mV on the schematic.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - analog supply, 1.6 to 2.0 V, and ground
   * - VDDD
     - supply
     - sequencer supply; must equal VDD
   * - FD
     - inout
     - floating diffusion, to the drain of your photodiode's transfer gate
   * - RST
     - in
     - FD reset, active high, global
   * - BP
     - in
     - pixel amplifier power (M1's source), active high, global
   * - S1_N, S2_N
     - in
     - sample switches to C_S and between C_S and C_R, active low
   * - SEL
     - in
     - row select; the row's cycle count starts on the first rising CLK edge that sees it high
   * - CLK
     - in
     - 10 MHz sequencer clock
   * - PD
     - in
     - power-down, active high; also resets the sequencer
   * - GAIN0, GAIN1
     - in
     - PGA gain code (see below); latched at the row start
   * - VREF
     - in
     - PGA reference, 1.2 V
   * - COL
     - inout
     - column line, shared by the column's pixels
   * - VOUT
     - out
     - held PGA output, to the column ADC
   * - READY
     - out
     - high 20 clock cycles after PD falls
   * - SH
     - out
     - high while VOUT tracks the PGA output (cycles 13 to 35 of a row); your ADC's input must
       track VOUT while SH is high and hold when it falls

The gain code is latched on the first rising CLK edge that sees SEL high, so you can change it at
any time during a row and it takes effect at the next row. After PD, C2 is one unit until the
first row.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - GAIN1
     - GAIN0
     - gain
     - C2
   * - 0
     - 0
     - 2
     - 800 fF, both groups in
   * - 0
     - 1
     - 4
     - 400 fF, group A in
   * - 1
     - 0
     - 8
     - 200 fF, the fixed unit alone
   * - 1
     - 1
     - 8
     - reserved; reads as gain 8

Operating conditions
--------------------

The transient benches drive the macro as listed here, every input through 1 kOhm with 2 ns edges.
The DC and small-signal benches drive copies of the blocks instead. In pixel_dc (the pixel's range,
its gain spread and the linearity yield) and in the noise and stability benches, each copy whose
amplifier is on or whose follower is selected has BP and SEL tied straight to VDD, and their
figures hold for that condition. The model's DC copy of the pixel takes BP through 1 kOhm, as the
chain's frames do.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - value
     - note
   * - VDD = VDDD
     - 1.6 to 2.0 V
     - 1.8 V typical
   * - temperature
     - -40 to 105 C
     -
   * - process corners
     - tt, ss, ff
     - ss with high and ff with low resistors and capacitors; the crossings below swap them
   * - CLK
     - 10 MHz
     - inputs change on falling edges
   * - VREF
     - 1.2 V
     - through 1 kOhm
   * - column line load
     - 2 pF
     - about 256 pixels on the line
   * - VOUT load
     - 0.5 pF, tracking while SH is high
     - your ADC's sampling capacitor, behind a switch that closes and opens with SH; up to
       8 pF keeps the main function (see the ADC input below)
   * - photodiode
     - charge source behind an nfet_01v8 transfer gate of 0.42/0.15 um
     - see the photodiode window below
   * - pixel pitch
     - 24 x 24 um
     - 199 um2 (34.5%) left free for the photodiode and its transfer gate
   * - column readout width
     - 48 um, two pixel pitches
     - odd and even columns are read at opposite edges of the array

The three corners named in the tables are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C, high resistors
and capacitors) and ff_hot (2.0 V, 105 C, low resistors and capacitors). The read-noise rows run
every corner at 105 C.

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

Hold PD high until both supplies are valid, then release it, and start a frame only once READY is
high. After a supply ramp with PD low the sequencer's flip-flops hold arbitrary values, so READY
means nothing until a PD pulse. In power-down the column draws at most 22.1 nA, the reference
included. The first frame started 2 us after PD release reads within 0.41 mV of a settled one
(signoff run, extracted leaves).

.. figure:: wakeup.png

   Wake-up after PD release at ss_cold, the slowest corner: frame A starts as READY rises and is
   compared with frame B (``make figures``, the wakeup bench at ss_cold, extracted leaves).

ADC input
~~~~~~~~~

VOUT is C3 (1 pF) with no buffer, so your ADC's sampling capacitor must track VOUT while SH is
high and open its switch when SH falls, so that C3 and your capacitor hold one sample. An input
that connects only after SH has fallen divides the held sample by C3 over C3 plus its own
capacitance, and one that keeps its last sample adds a share of it to the next. The benches load
VOUT with 0.5 pF behind a transmission gate on SH. The largest input that keeps the main function
is 8 pF. At gain 8, the slowest setting, the main function reads 1.42% at ss_cold with 0.5 pF
(``signoff run``) and 1.55% with 8 pF (``make adc-load``), both on the extracted leaves, and 8 pF
also holds at ff_hot and at both cold crossings. At 16 pF the OTA no longer settles through the SH
switch in time, and the main function reads 3.58% at ss_cold. Values between 0.5 and 8 pF were run
on the schematic alone.

Frame timing
------------

A frame takes 8 us in the benches: 4 us of global phase and one 4 us row. In an array the global
phase runs once per frame for every pixel, and the rows follow it, 4 us each. 256 rows at 4 us
take 1.02 ms, so a 256-row array reads at up to about 970 frames per second, and the last row
is read about 1 ms after the global phase.

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - phase
     - time (us)
     - what happens
   * - global reset
     - 0 to 0.5
     - RST and TG high: FD and the photodiode are reset to VRST
   * - integration
     - 0.5 to 2.4
     - TG low; the photodiode collects charge (in the bench, from 0.5 to 1.0 us)
   * - amplifier on
     - 1.0
     - BP rises, S1_N and S2_N fall: the amplifier drives C_S and C_R
   * - reset sample
     - 1.3 to 2.3
     - RST falls at 1.3 us, FD floats at its reset level, S2 opens at 2.3 us and holds it on C_R
   * - transfer
     - 2.4 to 2.8
     - TG high: the charge moves to FD
   * - signal sample
     - 2.8 to 3.8
     - S1 opens at 3.8 us and holds the signal level on C_S
   * - FD held
     - 3.85
     - RST rises again, 50 ns after S1 opens, and stays high until the next frame's reset ends
   * - amplifier off
     - 3.9
     - BP falls
   * - row start
     - 4.0
     - SEL rises; the sequencer raises HOLD and closes S3 for the PGA reset
   * - PGA reset
     - 4.0 to 5.05
     - C_R read alone through the follower; S3 opens at cycle 10
   * - share
     - 5.3
     - S2_N falls at cycle 12: C_S and C_R share their charge
   * - amplify and hold
     - 5.35 to 7.55
     - SH tracks the PGA output from cycle 13 to cycle 35 and holds it on C3
   * - row end
     - 7.8
     - SEL falls and S2 opens; VOUT stays held for your ADC

RST must be asserted again after S1 opens and before BP falls. BP's falling edge reaches FD
through M1's gate capacitance, and a floating FD would be pulled below VSS, where its junction
injects electrons that the transfer gate leaks into the photodiode during the next integration.
The chain bench holds FD's lowest level over its frames at 0 mV or more at every corner (lowest
335 mV, at ss_cold).

.. figure:: timing.png

   The second frame of the chain bench at tt, gain 4 (``make figures``, extracted leaves). The
   sequencer's S3, GA, GB and HOLD are internal nodes, and SH is a pin.

Results
-------

The table gives every row of the specification and the project's own rows, with the figure at the
worst corner and its source. "Extracted leaves" means the drawn leaves' Magic extractions with
gc_bias, which is not drawn, as its schematic; "extracted core" means the extraction of gc_core,
the pixel joined to its column with the wiring between the leaves. The model takes its parameters
from block runs at the same corner. The read noise is an estimate: ngspice has no periodic noise
analysis and its devices are silent in a transient, so the figure is the integrated .noise of each
configuration that a switch freezes, plus the sampled kT/C terms, summed in power.

Unless stated otherwise the run is ``signoff run signoff/golden_column.toml``, as CI makes it.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12 22

   * - row
     - limit
     - figure
     - worst at
     - source
   * - read noise at FD, gain 4, 105 C (estimate)
     - at most 400 uV
     - 309.4 uV
     - ff_hot
     - extracted leaves
   * - read noise from the model, 105 C (estimate)
     - at most 400 uV
     - 307.1 uV
     - ff_hot
     - model
   * - main function, 100 mV step against a dark frame, at typical, gains 2 and 4
     - at most 3%
     - 0.67%
     - tt, gain 4
     - extracted leaves
   * - main function, 100 mV step against a dark frame, at every corner, gains 2 and 4
     - at most 3%
     - 1.04%
     - ss_cold, gain 4
     - extracted leaves
   * - linearity over 200 mV at 1.6 V, ss, -40 C
     - at most 1%
     - 0.82%
     - ss_cold
     - extracted leaves
   * - linearity on the joined core (``signoff run signoff/gc_core.toml``)
     - at most 1%
     - 0.81%
     - ss_cold
     - extracted core
   * - linearity yield, 50 mismatch samples with 160 mV of range
     - at least 48 of 50
     - 50 of 50
     - ss_cold
     - extracted leaves
   * - wake-up error, first CDS 2 us after PD release
     - at most 1 mV
     - 0.41 mV
     - ss_cold
     - extracted leaves
   * - power-down current, reference included
     - at most 300 nA
     - 22.1 nA
     - ff_hot
     - extracted leaves
   * - active current, column and reference
     - at most 60 uA
     - 38.9 uA
     - tt
     - extracted leaves
   * - model against transistors, FD-referred CDS gain
     - at most 2%
     - 0.61%
     - ss_cold, gain 2
     - model and extracted leaves
   * - phase margin of every feedback loop, gains 2, 4 and 8
     - at least 60 deg
     - 67.9 deg
     - ff_hot
     - extracted leaves
   * - reference start-up error
     - at most 1%
     - 0.07%
     - ss_cold
     - schematic (gc_bias)
   * - sequencer bench mismatches and unknown outputs
     - 0 and 0
     - 0 and 0
     -
     - Icarus
   * - sequencer setup and hold slack, route violations
     - at least 0 ns, 0
     - 17.2 ns, 0.18 ns, 0
     -
     - OpenROAD
   * - own row: main function, 100 mV step against a dark frame, at gain 8
     - at most 3%
     - 1.42%
     - ss_cold
     - extracted leaves
   * - own row: main function, 100 mV step against a dark frame, at ff, -40 C, 2.0 V,
       gains 2, 4 and 8
     - at most 3%
     - 0.58%
     - gain 8
     - extracted leaves
   * - own row: main function, 100 mV step against a dark frame, at ss, -40 C, 2.0 V,
       gains 2, 4 and 8
     - at most 3%
     - 1.17%
     - gain 8
     - extracted leaves
   * - own row: main function, 200 mV step against a dark frame, at gain 2, at ff and ss with
       -40 C and 2.0 V
     - at most 3%
     - 0.50%
     - ss
     - extracted leaves
   * - own row: first row after PD or after another gain, against a settled row
     - at most 1 mV
     - 0.17 mV
     - ff_hot
     - extracted leaves
   * - own row: the same at ff, -40 C, 2.0 V
     - at most 1 mV
     - 0.13 mV
     -
     - extracted leaves
   * - own row: the same at ss, -40 C, 2.0 V
     - at most 1 mV
     - 0.08 mV
     -
     - extracted leaves
   * - own row: read noise at FD, gain 8, 105 C (estimate)
     - at most 400 uV
     - 293.1 uV
     - ff_hot
     - extracted leaves
   * - own row: phase margin at gain 8, reset and amplify phases
     - at least 60 deg
     - 81.2 deg
     - ff_hot
     - extracted leaves
   * - own row: pixel gain spread, sigma over mean of 50 samples
     - at most 0.5%
     - 0.42%
     - ss_cold
     - extracted leaves
   * - own row: read noise at ff, 105 C, 1.6 V (estimate)
     - at most 400 uV
     - 312.3 uV
     - ff_hot, 1.6 V
     - extracted leaves
   * - own row: pixel range at ff, 105 C, 1.6 V
     - at least 160 mV
     - 239 mV
     - ff_hot, 1.6 V
     - extracted leaves
   * - own row: pixel range at ff, -40 C, 2.0 V
     - at least 160 mV
     - 163 mV
     - ff_hot, -40 C
     - extracted leaves
   * - own row: lowest FD level over the frames
     - at least 0 mV
     - 335 mV
     - ss_cold
     - extracted leaves
   * - own row: FD's move between a dark frame's samples
     - at most 5 mV
     - 1.1 mV
     - tt
     - extracted leaves
   * - own row: error of a 1 ms hold, referred to FD
     - at most 400 uV
     - 69.8 uV
     - ss_cold
     - extracted leaves
   * - stretch: read noise (estimate)
     - at most 300 uV
     - 309.4 uV, missed
     - ff_hot
     - extracted leaves
   * - stretch: linear range at 1.6 V, ss, -40 C
     - at least 250 mV
     - 218 mV, missed
     - ss_cold
     - extracted leaves
   * - stretch: pixel gain spread
     - at most 0.3%
     - 0.42%, missed
     - ss_cold
     - extracted leaves

The two pixel range rows, the pixel gain spread and the linearity yield come from the pixel_dc
bench's DC transfer, whose DC copy of the pixel has BP and SEL tied straight to VDD (see under the
crossings). The linearity rows and the stretch linear range come from the linearity bench, which
runs the whole chain with every input through 1 kOhm.

Each drawn cell also has its own row, judged on that cell's extraction alone by
``signoff run signoff/CELL.toml``, with zero DRC errors and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 16 44 16 24

   * - cell
     - row
     - limit
     - worst
   * - gc_pixel
     - sharing ratio error of C_S and C_R
     - at most 1%
     - 0.220% at tt
   * - gc_sink
     - current drift through a held row
     - at most 0.1%
     - 0.0079% at ff_hot
   * - gc_pgacap
     - C1/C2 error at gains 8, 4 and 2
     - at most 0.2%
     - 0.063% at ff_hot
   * - gc_ota
     - phase margin in unity gain with 1.6 pF
     - at least 60 deg
     - 61.3 deg at ss_cold
   * - gc_sh
     - hold-step spread over 280 mV of input
     - at most 1 mV
     - 0.895 mV at ff_hot
   * - gc_core
     - linearity over 200 mV at gain 4
     - at most 1%
     - 0.814% at ss_cold

The three stretch rows are missed and gate nothing. The read noise misses 300 uV by 9 uV at
ff_hot (see the noise below), the linear range is set by M1 leaving saturation at 1.6 V and
-40 C, and the gain spread by the remaining mismatch of M1 and M2.

Crossings
~~~~~~~~~

The operating conditions allow crossings that the three corners do not reach: ss and ff at -40 C
and 2.0 V, ff at 105 C and 1.6 V, and the passives swapped against the transistors. The table
gives each row's figure there, from ``make crossings`` on the extracted leaves with gc_bias as its
schematic. Own rows in signoff/golden_column.toml hold the main function and the gain change at
both cold crossings and the pixel's range at both ff crossings.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss, -40 C, 2.0 V
     - ff, -40 C, 2.0 V
     - ff, 105 C, 1.6 V
     - ss, -40 C, 1.6 V, low passives
     - ff, 105 C, 2.0 V, high passives
   * - read noise at FD, gain 4 (uV)
     - at most 400
     - 205.6
     - 222.8
     - 312.3
     - 243.3
     - 267.5
   * - main function, 100 mV step against a dark frame, gains 2, 4 and 8 (%)
     - at most 3
     - 0.78, 0.83, 1.17
     - 0.45, 0.50, 0.58
     - 0.52, 0.58, 0.75
     - 0.50, 0.55, 0.68
     - 0.69, 0.80, 1.82
   * - first row after PD or a gain change (mV)
     - at most 1
     - 0.08
     - 0.13
     - 0.20
     - 0.12
     - 0.10
   * - wake-up error (mV)
     - at most 1
     - 0.45
     - 0.21
     - 0.24
     - 0.14
     - 0.93
   * - pixel range (mV)
     - at least 160
     - 349
     - 163
     - 239
     - 197
     - 275
   * - phase margin, every loop (deg)
     - at least 60
     - 78.0
     - 68.8
     - 69.6
     - 75.0
     - 74.2
   * - power-down current (nA)
     - at most 300
     - 5.1
     - 4.7
     - 51.8
     - 5.1
     - 21.9

The pixel range in this table is the 1% linear range of the pixel_dc bench's DC transfer, taken
with BP and SEL of the pixel's DC copy tied straight to VDD. Resistance in series with BP shrinks
it: M1's current flows through that resistance, and its drop reads one to one as FD signal, so a
resistive BP grid leaves less range than these figures.

Sensor figures
--------------

The figures below are those you compare first when you choose a pixel. They come from
``make sensor``, which runs three benches at each corner at its own temperature and supply and
computes the figures with ``python3 -m golden_column.sensor``:

* the sensor bench on the extracted core (``signoff sim signoff/gc_core.toml sensor``), which puts a
  known charge of 0.87 fC straight onto FD after the transfer gate has closed, and measures BP's
  current,
* the noise bench on the extracted leaves at the corner's own temperature, so the read noise at tt
  and ss_cold is lower here than the 105 C figure of the results,
* the pixel_dc bench on the extracted leaves for the 1% linear range at FD, from the DC transfer of
  a copy of the pixel with BP and SEL tied straight to VDD. Resistance in series with BP shrinks
  the range, and with it the linear full well and the dynamic range (see under the crossings).

The FD capacitance includes M1's gate with its Miller part, the reset switch, FD's wiring and the
bench's transfer gate while it is off. The conversion gain is q over that capacitance. The linear
full well is the 1% range at FD in electrons, and the dynamic range is the full well over the read
noise. The BP current is M1's current while BP is high: at the dark frame's reset level and at the
300 mV frame's signal level, where it is largest. Its average per pixel at 1000 frames per second
is the charge that BP delivers in one frame times 1000. The array figures are 65536 pixels times
the pixel's current, settled at the 300 mV frame, and at its peak as BP rises and the amplifier
charges C_S and C_R.

At gain 8 the noise bench runs a second time. The PGA's own terms are then referred to FD through
twice the gain, so the read noise falls to 12.7 e- at ff_hot against 13.4 e- at gain 4. The output
swing of 0.7 V then holds only about 135 mV at FD, so the full well within the swing falls to about
6000 e- (5752 e- at ff_hot). Use gain 8 for dark scenes and gain 4 or 2 where the full well
matters.

.. include:: sensor.rst

Note that a 256 x 256 array draws up to about 0.4 A from BP during the global phase, and twice
that for a few nanoseconds as BP rises. Drive BP from a low-impedance rail with local decoupling,
or stagger its rising edge over the array's rows, and budget the IR drop on the BP grid: M1's
source is BP, so a drop on BP moves the sampled levels.

The model bench gives 6.97 fF for FD's capacitance at tt from a small-signal run of the extracted
pixel (``signoff sim signoff/golden_column.toml model --corner tt``), 2% under the sensor bench's
7.13 fF. The bench's own photodiode keeps
part of the charge while its transfer gate is open, so the chain bench's 0.87 fC frame moves FD by
92.4 mV at tt, as 9.4 fF would.

Noise
-----

The read noise has three terms: the pixel's sampled terms (C_R and C_S, referred to FD by A), the
PGA reset (the column's noise frozen on C1 when S3 opens) and the amplify phase (frozen on C3 when
SH opens). The CDS of the pixel cancels what lies below about 100 kHz, so each term integrates the
.noise spectrum from 100 kHz up.

.. figure:: noise_terms.png

   Read-noise terms at 105 C at each corner, and the split into row and column noise
   (``make figures``, the noise bench, extracted leaves).

Row noise
~~~~~~~~~

Noise that every column of an array shares reads as horizontal banding, which the eye sees at
about a tenth of the level of random noise. The noise bench separates it: it runs each term a
second time with the bias lines VBN and VBNC held on noiseless sources at the same levels, and
the power that this removes is the row noise. The rest is the column's own noise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - at 105 C (``make figures``, noise bench, extracted leaves)
     - tt
     - ss_cold
     - ff_hot
   * - read noise at FD (uV)
     - 299.4
     - 292.2
     - 309.4
   * - column noise at FD (uV)
     - 286.0
     - 280.9
     - 293.3
   * - row noise at FD, from the bias lines (uV)
     - 88.7
     - 80.5
     - 98.5
   * - row noise's share of the read-noise power
     - 8.8%
     - 7.6%
     - 10.1%
   * - at FD per nV/rtHz of white noise on VREF (uV)
     - 4.44
     - 4.23
     - 4.73
   * - at FD per nV/rtHz of white noise on VDD (uV)
     - 4.59
     - 4.40
     - 4.90

The row noise is the bias's noise on VBN, which also biases the OTA and is not held there, and on
VBNC, the sink's cascode gate, which is not held because a held cascode gate takes the column's
swing through its gate-drain capacitance. Of the 105 uV that the OTA's first currents gave at
ff_hot, VBN carried about 77 uV and VBNC about 71 uV (a scratch run of the noise bench with one line
held at a time). The row noise
appears only where one gc_bias feeds many columns. If each column has its own gc_bias the same
noise is random from column to column and belongs to the column noise.

In the bench VREF and the supplies are noiseless, so their share is yours to add. The last two
rows give the rms at FD for a white noise density on VREF or VDD over the .noise band (100 kHz to
10 GHz). For example 10 nV/rtHz of broadband noise on VREF adds about 47 uV rms at FD at ff_hot,
so bypass VREF at the array's edge and keep the supply's broadband noise low.

Photodiode window
-----------------

The macro does not contain the photodiode, and the window that it leaves for one is set by FD's
levels. FD starts a frame at its reset level (VRST less the reset switch's feedthrough) and falls
by the signal. A pinned photodiode transfers its charge completely only while its pinning voltage
stays below FD by a margin that your photodiode's process sets, at full scale too. The table
gives the reset level and the lowest FD at full scale (the reset level less the 1% linear range,
taken with BP and SEL on VDD as above) from ``make sensor`` at each corner and at the crossings,
and the highest pinning voltage served with a 300 mV margin.

The reset level follows M1's threshold, because the servo in gc_bias holds the amplifier's reset
output near M2's threshold. It is highest at ff_hot and lowest at ss_cold. At ss_cold and 1.6 V
the reset level is 425 mV and the lowest FD at full scale 192 mV, so with a 300 mV margin no
pinned photodiode transfers completely at full scale there. The macro therefore serves only
photodiodes with a low pinning voltage, and at the cold end of the range you trade full scale for
pinning voltage one millivolt for one: with a pinning voltage V_pin, the swing that still
transfers completely is 425 mV - 300 mV - V_pin. A supply of 2.0 V at low temperature raises the
reset level to 813 mV and the lowest FD at full scale to 404 mV.

Hold droop
----------

A global-shutter sensor reads its last row about 1 ms after the global phase, so C_S and C_R must
hold their levels that long, also at 105 C. Both leak in the same direction through the switches'
junctions, and only their difference reaches V_OUT, referred to FD as (droop of C_R - droop of
C_S) / A. The pixel balances the two nodes: C_S carries the junctions of S1 and S2, and C_R those
of S2 and MS1D, an always-off copy of S1. The hold-droop bench reads two pixels of one column with
the same frame of about 100 mV, one at once and one 1 ms later (``signoff run``, row hold_droop,
extracted leaves).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 1 ms hold, about 100 mV frame
     - tt
     - ss_cold
     - ff_hot
   * - droop of C_S (mV)
     - -0.111
     - -0.120
     - 2.968
   * - droop of C_R (mV)
     - -0.058
     - -0.015
     - 2.963
   * - C_S less C_R (mV)
     - -0.054
     - -0.105
     - 0.005
   * - error at FD (uV)
     - 35.4
     - 69.9
     - 3.3

Without MS1D, C_S has two switch junctions and C_R one. On a copy of the extracted pixel without
MS1D, C_S rose 2.95 mV and C_R 1.50 mV at ff_hot, a difference of 1.45 mV and 938 uV at FD; with
it the difference is 0.005 mV and 3.3 uV. At tt and ss_cold the leakage is negligible, and the
small figure left comes from the amplifier output AMP, which still settles after BP falls while
the first row is read and couples slightly more to C_S than to C_R through the drawn wiring.

The bench also reads the same error where the output sees it, through the share: the move of
C_R's drop at the share between the two rows, referred to FD as 2/A times it (cds_error_fd_uv,
which no row judges). It gives 18.2, 57.4 and 8.0 uV at tt, ss_cold and ff_hot in the same run,
of the same order as the droop difference and also far under 400 uV. What separates the two
readings, which also takes in the share's own switching, was not examined further.

The bench sets ngspice's gmin to 1e-15 S. ngspice adds gmin across every junction, and its default
of 1 pS passes about 1.4 pA into each hold node in proportion to its level, five times the
junction model's own 0.28 pA at 105 C. With the default, the same bench gives 971 uV.

Curves
------

.. figure:: pixel_dc.png

   DC transfer of the pixel amplifier and the follower, with the 1% linear range below the FD
   reset level marked, BP and SEL on VDD (``make figures``, the pixel_dc bench at each corner,
   extracted leaves).

.. figure:: ptc.png

   Photo-transfer curve at gain 4, from the model with its parameters from block runs at each
   corner (``make plots``).

.. figure:: fpn.png

   Column fixed-pattern noise over 256 columns from the model's mismatch spread (``make plots``).
   It shows the spread of the gain alone, at a 100 mV FD signal, without the spread of the dark
   level, which differs from column to column as well (see the design section).

Layout
------

The pixel is drawn at a 24 um square pitch. A 23.4 x 8.5 um region across its top is left free of
devices and metal for the photodiode and its transfer gate, and FD is a metal1 pad on that
region's lower edge. The array lines (VSS, SEL, VDD, BP, S2_N, S1_N, RST and VRST) run across the
pixel edge to edge on metal2 and COL up its left edge on metal1, so pixels tile. C_S and C_R are
a cross-quad of four units with dummies.

The column readout is 48 um wide, and gc_core, the pixel joined to its column, is 48 x 233.3 um.
The lines that every column shares (VBN, VBNC, HOLD, VREF, S3, GA, GB, SH, VDD and VSS) cross the
full width, so column readouts abut. gc_bias is not drawn. ``make layout`` builds the GDS under
build/gds.

.. figure:: gc_core.png

   The drawn core, pixel at the top (``make layout-plot``).

Open items
----------

The three stretch rows are missed and gate nothing: read noise 309.4 uV against 300 uV, linear
range 218 mV against 250 mV, and pixel gain spread 0.42% against 0.3%. gc_bias is not drawn, so
the reference start-up and every figure that includes the bias use its schematic. The row noise
of a shared bias is not limited by the specification and stays at about a third of the column
noise.
