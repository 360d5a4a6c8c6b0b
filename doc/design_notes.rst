Design notes
============

These notes record how golden-column was sized, and every design failure met on the way with its
cause and fix. Each figure names the run that made it. "signoff sim" runs are single benches on the
schematic netlists of the leaves, at the corner given; the corners are those of the specification's
limits (tt at 1.8 V and 27 C, ss_cold at 1.6 V and -40 C, ff_hot at 2.0 V and 105 C).

Headroom
--------

The device thresholds below come from the threshold bench (``tb/vt.spice``), which takes the gate
voltage of a diode-connected device at 100 nA times W/L (W/L = 2/1, the native device 2/0.6) with
its bulk on its source. No row judges these figures, so ``signoff run`` skips the bench, and
``make headroom`` runs it at the three corners.

.. list-table:: Threshold by flavour, mV (make headroom, signoff sim vt)
   :header-rows: 1

   * - device
     - tt
     - ss_cold
     - ff_hot
   * - nfet_01v8
     - 543
     - 616
     - 467
   * - nfet_01v8_lvt
     - 440
     - 516
     - 359
   * - nfet_03v3_nvt
     - 17
     - 74
     - 5
   * - pfet_01v8
     - 971
     - 1104
     - 816
   * - pfet_01v8_lvt
     - 434
     - 652
     - 211

The pixel amplifier's reset output V_AMP0 is not a fixed voltage. The servo in gc_bias holds a
replica of M1 and M2 at the reset current I_AMP0, so V_AMP0 is the source voltage of an M2 copy at
that current and follows M2's threshold. I_AMP0 is a mirrored share of the beta-multiplier current,
which rises from cold to hot. The resulting levels are below (signoff sim pixel_dc, schematic, no
mismatch). The FD level is the one reached after RST opens, which sits 20 to 30 mV under VRST
because of RST's feedthrough.

.. list-table:: Reset operating point, mV (signoff sim pixel_dc, schematic, vdd given explicitly)
   :header-rows: 1

   * - node
     - tt
     - ss_cold
     - ff_hot
     - ff, 105 C, 1.6 V
   * - V_AMP0
     - 630
     - 812
     - 455
     - 448
   * - VRST
     - 757
     - 454
     - 1070
     - 674
   * - FD after RST opens
     - 726
     - 429
     - 1031
     - 642
   * - 1% range of the pixel's DC transfer
     - 257
     - 237
     - 249
     - 239

With the pfet_01v8 M1 at 1.1 V of threshold at ss_cold, the FD reset level sits near 0.43 V, and
a 200 mV signal takes FD to 0.23 V, where M1 is close to leaving saturation at 1.6 V. The 1% range
of the pixel's DC transfer is 237 mV there (signoff sim pixel_dc, ss_cold), and 239 mV at ff,
105 C and 1.6 V (signoff sim pixel_dc, ff_hot with vdd = 1.6), the crossing where M2's threshold is
lowest. A scratch on-resistance run of an S1-like switch (W = 1, L = 0.35, not kept in the
project) gave 54 kOhm at 0.5 V at ff_hot and 61 kOhm at 0.8 V at ss_cold. At the drawn W = 0.42
that is about 150 to 200 kOhm, or under 80 ns with both 200 fF capacitors, so the global-phase
samples settle well inside their 1 us windows.

The native follower and the native SEL device keep the column above the sink's headroom. At the
reset level the column sits at 0.60 V at ss_cold and 0.45 V at ff_hot, 250 mV and 65 mV below the
held level (signoff sim pixel_dc, schematic). The cascoded sink holds its current down to 0.2 V on
the column (the column's development settling bench, which is not kept).

Design failures
---------------

Pixel and whole circuit
~~~~~~~~~~~~~~~~~~~~~~~

* Linearity at ss_cold was 1.13% over 200 mV with a 210 mV range (signoff sim linearity, ss_cold,
  first cut). The FD reset level of 0.41 V left M1 too little room before triode, and the native
  follower at L = 0.5 lost 3% of its gain over the swing through its drain-induced threshold
  shift. The servo's reset current was lowered, which moved the reset level to 0.43 V, and the
  follower went to L = 0.9. Linearity is now 0.76% with a 237 mV range.
* The linearity yield was 46 of 50 samples (signoff sim pixel_dc, ss_cold, 50 samples). The
  spread of the FD reset level, 12 to 19 mV, pushed some pixels into weak inversion at the top of
  the swing, where the range collapses. The replica M1 and M2 and the V_AMP0 reference became four
  separately drawn devices each, the servo's native pair was widened, and the reset level was
  centred 40 mV below the collapse. Now 50 of 50 pass, the smallest range is 202 mV.
* The first frame after power-up read 1.5 mV off its settled twin at ss_cold (signoff sim wakeup,
  ss_cold). The global-phase samples had 0.5 us, about five time constants of the slow, low-current
  amplifier, and the first frame starts from the hold capacitors' power-up state. The sample
  windows became 1 us, and a frame 8 us. The error is now 0.18 mV.
* The DC sweep of pixel_dc needed ngspice's transient fallback in 2 of 50 mismatch samples. The
  reset copy's hold nodes and photodiode floated while S1, S2 and TG were open at the start. They
  now track from the start, and the sweep runs down from the reset level.

Read noise
~~~~~~~~~~

The read noise at FD is the row that took most work. Each attempt below ran ``tb/noise.spice`` at
105 C (signoff sim noise).

1. First cut: 457 to 461 uV at the three corners. About 186 uV rms of reference noise sat on VBN,
   and the sink turned it into column noise, which the PGA reset and the amplify phase both
   sample. A scratch copy of the bench with the bias replaced by an ideal current gave 327 uV.
2. A 2.9 pF bypass on VBN and 1 pF on VBNC: 396 uV at ff_hot. VBN then slewed at the mirror's
   1 uA, and the reference start-up row failed (41% at tt, 99% at ss_cold). Reverted.
3. Reference core and mirrors at four times their area, for less flicker noise: 416 to 418 uV, with
   start-up met. At sixteen times the area and with the bypass, the noise was 347 uV but the larger
   core settled too slowly, and start-up missed by 10 to 16%.
4. Four times the area with a 1.3 pF bypass on VBN and 0.5 pF on VBNC: 387 to 392 uV, with the
   start-up error at most 0.07%. This is the design now. The margin to 400 uV is small; the
   stretch figure of 300 uV needs a quieter reference or a quieter PGA reset.

Column
~~~~~~

These figures come from the column's development runs with signoff sim: the stability bench in
its first form, with a stand-in bias and a resistive column, and a settling transient that is not
kept in the project.

* Reset-phase phase margin was 55 degrees at ff_hot with a 6 kOhm zero resistor, because the second
  pole and the right-half-plane zero came close to crossover. The resistor became 15 kOhm, giving 70
  degrees.
* The first gain reading was 4.008, because the baseline was taken 150 ns after S3 opened, while
  its injection was still settling. The reading is now taken against a dark frame.
* The PGA output drifted 0.3 mV/us at ff, 105 C and 1.6 V. Leakage left INN through an lvt S3 of
  L = 0.35 and the gain switch. S3 went to L = 0.5 and the gain switch to a longer device.
* Power-down current was 164 nA at ff_hot from the switch drivers, whose pfet_01v8 of L = 0.15
  each leaked 78 nA. The drivers went to L = 0.35 (0.7 pA each). A further 9 nA came from the lvt
  gain switch once OUT floated up in power-down; it is now a pfet_01v8.
* Amplify-phase OTA noise was 114 uV at FD with Cc = 2 pF. Cc = 3 pF, a wider input pair and a
  6 uA tail brought it to about 92 uV. The settling error at ff_hot was then 0.18 mV with a 5 uA
  tail, which the 6 uA tail also fixed.
* The S3 pole was 2.3 times the reset crossover at ss_cold with W = 2. With W = 3 it is 3.5 to 6.3
  times across corners.

Bias
~~~~

These figures come from the bias's development runs with signoff sim: the start-up bench, a servo
loop deck since merged into the stability bench, and scratch transients that are not kept.

* The start-up device, tied between both reference gate lines, latched at ss_cold and stayed half
  on at 2.0 V, because V_SG plus V_GS exceeded the supply. Its source went to VSS and its
  pull-down was widened.
* A start-up pull-up of L = 20 stopped ss runs with a model error; it is L = 8.
* The start-up pull-up drew 1.4 uA at tt. It is now gated by the reference's own gate line and by
  PD, and draws 0.12 uA.
* The servo's systematic offset was 7.6 mV at ff_hot with mirrors of L = 1; with L = 2 it is
  3.6 mV at most.
* The servo's phase margin was 56 degrees at ff_hot with 0.46 pF on VRST; 0.9 pF gives 69 degrees
  (signoff run, stability).
* Power-down leakage of the bias was 89 nA at ff_hot, from the PD inverter's pfet of 0.84/0.15;
  at 0.42/1 it is 10.6 nA.
* A PMOS header on the replica's M1 source dropped 3.3 to 3.8 mV and moved the reset point. The
  power-down switch moved to M2's drain as an NMOS footer.

Sequencer
~~~~~~~~~

* With PD high from t = 0, d_cosim sets its inputs before Icarus waits on the PD edge, so the
  reset acts only at the first clock edge. Every whole-circuit bench runs the clock from t = 0, and
  the power-down bench raises PD just after t = 0.
* Two gc_ctrl instances in one deck crash ngspice, since they share one Icarus runtime. Each deck
  holds one macro, and the block copies that the chain bench needs contain no sequencer.
* The routed sequencer had 0.09 ns of hold slack (scripts/flow.sh) at the fast corner; a hold margin of 0.2 ns in
  the flow gave 0.19 ns.
