Design notes
============

These notes record how golden-column was sized, and every design failure met on the way with its
cause and fix. Each figure names the run that made it. "signoff sim" runs are single benches at the
corner given; the corners are those of the specification's limits (tt at 1.8 V and 27 C, ss_cold at
1.6 V and -40 C, ff_hot at 2.0 V and 105 C). Up to the section on layout, the runs simulated the
schematic netlists of the leaves. Figures marked "extracted" come from runs with the drawn leaves'
extractions in place of their schematics, and gc_bias, which is not drawn, as a schematic.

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

Crossings
---------

The specification's ranges allow crossings that its three corners do not reach. Each block's
shortest bench ran once, outside CI, at five of them: ss at -40 C and 2.0 V, ff at -40 C and
2.0 V, ff at 105 C and 1.6 V, and the passives against the transistors (ss at -40 C and 1.6 V with
low resistors and capacitors, ff at 105 C and 2.0 V with high ones). ``make crossings`` runs them
from the configuration tb/crossings.toml. The table gives the run on the present design, with the
drawn leaves extracted and gc_bias as its schematic (make crossings, extracted); the pixel_dc
mismatch line is its 50 samples at ff, 105 C and 1.6 V.

.. list-table:: Crossings (make crossings, extracted)
   :header-rows: 1

   * - bench, figure
     - limit
     - ss, -40 C, 2.0 V
     - ff, -40 C, 2.0 V
     - ff, 105 C, 1.6 V
     - ss, -40 C, 1.6 V, low passives
     - ff, 105 C, 2.0 V, high passives
   * - noise, read_noise_uv
     - at most 400
     - 205.6
     - 222.8
     - 312.3
     - 243.3
     - 267.5
   * - pixel_dc, range_mv
     - at least 160
     - 349
     - 163
     - 239 (225 to 267 over 50 samples)
     - 197
     - 275
   * - stability, phase_margin_deg
     - at least 60
     - 78.0
     - 68.8
     - 69.6
     - 75.0
     - 74.2
   * - startup, iref_error_pct
     - at most 1
     - 0.0055
     - 0.0011
     - 0.0035
     - 0.0011
     - 0.027
   * - pd_current, idd_na
     - at most 300
     - 5.1
     - 4.7
     - 51.8
     - 5.1
     - 21.9
   * - wakeup, error_mv
     - at most 1
     - 0.45
     - 0.21
     - 0.24
     - 0.14
     - 0.93
   * - gain_change, error_mv
     - at most 1
     - 0.08
     - 0.13
     - 0.20
     - 0.12
     - 0.10
   * - chain, gain_error_pct, gains 2, 4 and 8
     - at most 3
     - 0.78, 0.83, 1.17
     - 0.45, 0.50, 0.58
     - 0.52, 0.58, 0.75
     - 0.50, 0.55, 0.68
     - 0.69, 0.80, 1.82
   * - chain, fd_min_mv
     - at least 0
     - 721
     - 737
     - 544
     - 314
     - 959
   * - chain, fd_dark_shift_mv
     - at most 5
     - 0.48
     - 1.57
     - 0.30
     - 0.83
     - 0.37

Every block works at every crossing. Two figures keep little margin. The pixel's range at ff,
-40 C and 2.0 V is 163 mV against 160 mV, because the fast cold amplifier sits closest to the
triode edge there, and the wake-up error at ff with high passives is 0.93 mV against 1 mV. The
locked corners do not reach either crossing of the transistors, so the pixel's range at both ff
crossings and the read noise at ff, 105 C and 1.6 V are own rows in signoff/golden_column.toml,
as are the main function and the gain change at both cold crossings. The passives' crossings
cannot be own rows, because a row runs at the locked corners, whose passives follow the
transistors. The main function at gain 8 with high passives read 4.43% before the OTA's currents
were raised (see the gain bank below) and reads 1.82% now.

The power-down current at ff, 105 C and 1.6 V is 51.8 nA, against 21.9 nA at 2.0 V. In that run
the largest leakers are the SH switch's PMOS (27 nA) and the four fingers of the OTA's output
load (6.9 nA each), which leak between VDD and the unbiased OTA output. That output rises to
1.48 V in power-down (a scratch copy of the bench with the devices' currents printed). The figure
keeps 83% of its limit, and the wake-up row covers the first row after it. The stability bench
itself failed at ss with low passives on its first run (see the column notes), and its mend, an
option of the deck, runs at every corner.

The linearity bench's largest frame, 300 mV, takes FD lowest: 444, 156 and 744 mV at tt, ss_cold
and ff_hot (signoff sim linearity, extracted), so FD stays above VSS through the whole range.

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
* FD fell below VSS once BP fell at the end of the global phase: -118 mV at ff, 105 C, 1.6 V with a
  100 mV frame, and -117 mV at ff_hot with a 224 mV frame (signoff sim chain and linearity). With
  RST off, FD floats, and BP's step reaches it through M1's gate-to-source capacitance. The
  forward-biased FD junction would inject electrons that the transfer gate leaks into the
  photodiode while the next frame integrates. RST is now asserted again 50 ns after S1 opens, before
  BP falls, and holds FD at VRST through the row. The chain bench prints fd_min_mv, the lowest FD
  level over its frames from the first frame's start, and the own row fd_above_vss holds it at
  0 mV or more: 335 mV at ss_cold at worst and 931 mV at ff_hot (signoff run, extracted). The
  linearity bench's largest frame (300 mV) takes FD lowest; its fd_min_mv is given with the
  crossings.
* C_S carried the junctions of S1 and S2 and C_R only that of S2, so the two hold nodes leaked
  apart while a frame was held (14.1 and 8.7 mV over 1 ms at ff_hot and 2.0 V). An always-off copy
  of S1, MS1D (gate on VDD, between C_R and the amplifier output), now gives C_R the same junction
  and the same subthreshold path, and C_S and C_R became two 96 fF units each for the layout's
  cross-quad.
* With the hold nodes drawn, the dummy follower gate on C_S (MDUM, the same 2/0.9 as the follower)
  made the share weigh C_S by 0.508 in place of 0.5 (the pixel's own sharing bench, tb/cells,
  schematic, 1.5 to 1.8%). The follower's gate on C_R rides on the column, so only part of its
  capacitance counts in the share, while MDUM's channel sits on the column that follows C_R. MDUM
  at W = 0.5 gives 0.4996 to 0.4999 on the schematic and a 0.23 to 0.24% error extracted.
* That correction moved the main function from 0.3 to 0.8% to 2.1 to 2.4% at every corner (signoff
  sim chain, schematic). The sampled step on C_S and C_R was 2.2% below the block copy's DC secant
  at tt. The pixel amplifier's current, 0.8 uA at the reset sample and 2.1 uA at the signal sample,
  flows through the bench's 1 kOhm source on BP, so BP dropped by 1.3 mV and degenerated M1, while
  the chain's block copy drove BP from the supply. The old MDUM's excess weight had hidden the
  difference. The block copy's BP, and the model's DC copy, now go through the same source
  resistance: 0.58 to 0.81% on the schematic (signoff sim chain at gain 4), and 1.1 to 1.8% on
  the extracted leaves (signoff run, extracted), against 3%. The model's agreement went from
  2.4% (a model row missed at ff_hot, extracted) to 0.36% at worst.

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
   start-up error at most 0.07%. The margin to 400 uV was small, and a later run at ff, 105 C and
   1.6 V gave 398.5 uV (pixel 196.9, PGA reset 286.9, amplify 194.2 uV). With VBN and VBNC held
   by an ideal 1 uF, the same run gave 315.5 uV, so about 40% of the noise power was the bias's.
   That noise is common to every column of an array and would read as row noise.
5. The sink samples its own bias. A transmission gate (0.42/0.15 nfet and pfet) and a 200 fF MIM
   in gc_sink track VBN while the column is idle, and from the row start (the sequencer's HOLD
   output, high from the first rising edge that sees SEL until the row ends) they hold MSRC's
   gate. The bias noise frozen there is the same in the PGA reset and in the amplify phase, so the
   CDS cancels it, and the kT/C of the hold capacitor cancels likewise. With both sink gates held
   the noise was 315.2 uV at ff_hot and 319.5 uV at ff, 105 C and 1.6 V (signoff run and signoff
   sim noise, schematic). Holding the cascode gate as well cost the sink output resistance (see
   the column notes below), so only VBN is held now: 329.7 uV at ff, 105 C and 1.6 V (signoff sim
   noise, schematic), and on the extracted leaves 314.7 uV at ff_hot and 319.2 uV at ff, 105 C and
   1.6 V (signoff run, extracted). This meets the 360 uV that leaves the extracted core room under
   the specification's 400 uV, at every corner and crossing (see the crossings below). The stretch
   figure of 300 uV is still missed; the PGA reset term, about 225 uV, is the largest left.

Pixel gain spread
~~~~~~~~~~~~~~~~~

The pixel_dc bench prints the pixel's gain from FD to the column, A times G_SF, as pixel_gain: the
DC secant from the post-reset level down by 100 mV. The own row pixel_gain_spread holds its sigma
over mean across 50 mismatch samples to 0.005 (0.5%) at every corner, and a stretch row to 0.3%.
signoff reports sigma over mean as a plain ratio, so the limits are written as 0.005 and 0.003.
Every sample draws the bias as well as the pixel, so the figure also carries the spread of the
reset level, which an array shares.

The kit models mismatch as a threshold shift alone (10.9 mV um for pfet_01v8_lvt, 5.9 mV um for
pfet_01v8). A threshold shift still moves A, because the kit's mobility degradation depends on the
threshold, so it acts as a beta mismatch. A gate-voltage offset of the same size moves A by less
than 0.01%. A scratch deck with 40 pixels on one bias (schematic, not kept) regressed each pixel's
gain on its devices' thresholds. For the first design it put 0.79% on M2 and 0.16% on M1 at tt,
0.48% and 0.25% at ss_cold, and 0.72% and 0.16% at ff_hot, with the follower under 0.03%. M2
(0.42/1) is the one to grow, since its gate is not on FD.

1. First design: 0.506, 0.421 and 0.516% at tt, ss_cold and ff_hot (signoff sim pixel_dc, 50 samples
   at each corner, extracted leaves), a miss at tt and ff_hot. The scratch deck's 40 pixels gave
   0.73%, 0.52% and 0.73% at tt, ss_cold and ff_hot.
2. M2 and the eight copies of it in gc_bias (the four V_AMP0 references and the four replica loads)
   at 0.84/2 and at 1.26/3, four and nine times the area: 0.42% and 0.28% at tt in the scratch deck,
   but the 1% range at ss_cold fell from 227 to 163 mV (scratch deck, nominal). A long M2 follows
   the square law more closely than M1 at L = 1, whose transconductance is cut by mobility
   degradation at its larger overdrive, so A fell by 13% over 200 mV against 5% before. The
   linearity row would fail. A lower reset current (MAMPP at W = 8 in place of 20) raised the reset
   level by 46 mV and brought the nominal range of the 1.26/3 device back to 211 mV, but then the
   top of the swing sat at the edge of weak inversion, and the smallest range of the 40 pixels was
   71 mV. Reverted. The range at ss_cold falls steeply with M2's length: 201, 187 and 173 mV at
   lengths of 1.2, 1.31 and 1.5 um.
3. M2 and its copies at 0.525/1.25, 1.56 times the area, inside the kit's bin of L = 1 to 1.5:
   0.552, 0.510 and 0.513% at tt, ss_cold and ff_hot (signoff sim pixel_dc, 50 samples at each
   corner, extracted leaves), still a miss by 2 to 10%. The linearity yield stayed at 50 of 50 with
   a smallest range of 169 mV, and the nominal 1% range was 195 mV at ss_cold and 207 mV at ff,
   105 C and 1.6 V (the same runs, without mismatch), against 233 mV at both with the first M2. The
   same 40 pixels in the scratch deck went from 0.73 to 0.61% at tt and from 0.73 to 0.57% at
   ff_hot, and from 0.52 to 0.54% at ss_cold, where M1's share grows with the curvature of the
   longer M2. A rose from 1.56 to 1.63 at tt, and the reset level moved by less than 1 mV (VRST 757,
   443 and 1089 mV at tt, ss_cold and ff_hot, scratch deck, nominal). The bench draws a new set of
   samples whenever a netlist changes (the first design's gains and these correlate at -0.2), and
   the spread of 50 samples is itself uncertain by about 10%, so a cut of 16% in the true spread
   does not show reliably in the row. C_FD stayed at 7.14 fF at tt (signoff sim signoff/gc_core.toml
   sensor, 0.87 fC over 121.8 mV). But the linearity row read 1.035% at ss_cold with a range of
   199.3 mV (signoff sim linearity, ss_cold, extracted leaves), a miss of a locked row, while
   main_function (1.39% at ss_cold, gain 4), fd_above_vss (335 mV), fd_dark_shift (1.12 mV at tt),
   read_noise (302.8 uV at ff_hot, 105 C), wake_up (0.49 mV at ss_cold) and hold_droop (69.8 uV at
   ss_cold) stayed met (signoff sim of each bench, extracted leaves). Reverted: M2 and its copies
   are 0.42/1 again.

4. M2 and each of its copies as four separate 0.42/1 devices, two parallel pairs in series. The
   stack has the W/L of one device and four times its area, and each segment keeps the L = 1
   bin, so the law changes far less than for one longer device. With all four in M2's well on AMP
   the lower pair had body effect, and the nominal 1% range at ss_cold fell from 235 to 213 mV
   with the linearity at 0.91% (signoff sim pixel_dc and linearity, ss_cold, schematic). With the
   lower pair in a well of its own on the middle node the range is 221 mV and the linearity 0.83%
   on the schematic, against 235 mV and 0.66% for the first design in the same runs. A stays at
   1.31 at ss_cold, and V_AMP0 moves by 7 mV. The spread is 0.38, 0.48 and 0.34% at tt, ss_cold
   and ff_hot (signoff sim pixel_dc, 50 samples at each corner, schematic), with a smallest range
   of 201 mV at ss_cold. A fit of each sample's gain to its FD reset level puts under 0.07% of it
   on the reset-level spread of the bias (7 mV at ss_cold), and a servo input pair of four times
   the area left the figure at 0.47% at ss_cold, so the bias is not what sets it.

The stack is built: M2 in the pixel and its eight copies in gc_bias are each four 0.42/1 devices,
and the pixel draws the lower pair in an n-well of its own. On the extracted leaves the spread is
0.375, 0.422 and 0.346% at tt, ss_cold and ff_hot (signoff run, row pixel_gain_spread, 50 samples
at each corner), so the row is met. The linearity at ss_cold rose from 0.62 to 0.82% and the
linear range from the linearity bench fell from 234 to 218 mV (signoff run, extracted leaves),
while C_FD stayed at 7.13 fF at tt (signoff sim signoff/gc_core.toml sensor). The 0.3% stretch
row stays missed. What is left at ss_cold is M1's share (0.16 to 0.25% in the scratch deck), which
sits on FD, and M2's halved share, and a stack of nine devices would take linear range that the
linearity row at ss_cold no longer has to give.

The per-pixel self-reset level of the seed paper's section 4 was checked with the self-reset bench
(``tb/self_reset.spice``, ``make self-reset``): the pixel with FD tied to AMP and BP on VDD, and a
second copy driven at the level found for its small-signal gain. No row judges it.

.. list-table:: Self-biased pixel, FD on AMP, with the stacked M2 (make self-reset, extracted pixel)
   :header-rows: 1

   * - corner
     - current
     - FD level
     - small-signal A
   * - tt
     - 927 nA
     - 709 mV
     - 1.56
   * - ss_cold
     - 14.5 nA
     - 617 mV
     - 1.01
   * - ff_hot
     - 4.04 uA
     - 833 mV
     - 1.50

At ss_cold the two diodes in series leave M1 and M2 in weak inversion at 14.5 nA, and A falls to
1.01, so the short is no reset level at every corner and the reset level stays global.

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
* With both of the sink's gates held from the row start, the sink's current moved 2.4 to 3.0% for
  a 0.3 V step of COL, against 0.42 to 0.54% while the gates tracked (the sink's own bench,
  tb/cells, schematic). COL reached the held cascode gate through MCAS's gate-drain capacitance
  and moved it by 6.8 mV, and MID, at about 0.11 V, leaves MSRC close to triode. That lowers the
  column's gain during the share, which the CDS does not remove. MCAS's gate now sits on the VBNC
  line, and only VBN is held: 0.68 to 0.86% held against 0.37 to 0.52% tracking, extracted.
  The rest of the difference is MID's swing reaching the held VBN through MSRC's gate-drain
  capacitance. A longer VBNC diode in gc_bias would raise MID and cut both figures (L = 8 gave
  0.13 and 0.057% in a scratch run), at the cost of the column's lowest level, and is not done.
* The OTA's open-loop gain is 76.9, 75.0 and 72.2 dB at tt, ss_cold and ff_hot (the OTA's own
  bench, tb/cells, extracted). The gain budget's 0.1% at a feedback factor of 0.19 needs 74 dB,
  so ff_hot takes 0.13%, which the 3% main function absorbs. The OTA's own row is its phase
  margin in unity gain with 1.6 pF instead.
* The stability bench's operating point failed at ss, -40 C with low passives, with five loops in
  one deck, and ngspice fell back to a transient operating point that left the amplify-phase
  loops railed, so two crossovers were not found. A 1 Tohm shunt on every node
  (``.option rshunt``) converged it on the schematic, and the extracted leaves also needed a gmin
  of 10 pS. The operating point now converges at every corner and crossing, and the phase margins
  at the main corners did not move (at ff_hot 69.4 degrees on the schematic and 69.6 degrees
  extracted, with and without them).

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

Gain bank
~~~~~~~~~

The PGA had gains 2 and 4, with two fixed C2 units and two switched ones. It now has gains 8, 4
and 2 on the same twelve 200 fF units: C1 is eight units, and C2 one fixed unit (C2F) with a
group A of one unit and a group B of two, so C2 is one, two or four units.

* The first gain-2 row after PD, or after a gain-4 row, read 27 mV high at VOUT at ff, -40 C and
  2.0 V, and the chain's main function at gain 2 read 19.5% there (signoff sim chain, ff_hot at
  -40 C, extracted leaves; 0.84% at gain 4). The switched units' plate G2N rested at VSS while
  unused, and MG2P, a pfet_01v8 passing VREF with its body at VDD, charged it too slowly to reach
  INN's level before S3 opened. A scratch on-resistance run of that device at W = 4, L = 0.5 gave
  175 kOhm at ss, -40 C, 2.0 V and 95 kOhm at ff, -40 C, 2.0 V, against 3.5 and 2.3 kOhm for a
  pfet_01v8_lvt of the same size with its body at VDD (2.7 kOhm with its body at VREF, too small
  a gain for a well of its own). Each group now joins INN through a pfet_01v8_lvt (MAI 2/0.5,
  MBI 4/0.5, so both poles sit near 1.4 ns) and rests at VREF through a 1/0.5 lvt (MAR, MBR)
  while unused, so no row starts by moving charge onto a plate. With that change and the OTA's
  present currents (the last bullet) the main function at ff, -40 C, 2.0 V is 0.45, 0.50 and
  0.58% at gains 2, 4 and 8, at ss, -40 C, 2.0 V 0.78, 0.83 and 1.17%, and a 200 mV frame at
  gain 2 reads 0.22 and 0.50% at the two crossings (signoff run, extracted leaves). The first row
  after PD or after each other gain reads within 0.17 mV of a settled row at every corner and both
  cold crossings (the same run).
* The gain-change bench's first row after the first power-up read 12.9 mV off its settled twin
  at tt (signoff sim gain_change, schematic). The bench joined C_S and C_R while PD was still
  high, with the column unbiased and VRST not yet set, so that row's hold nodes differed from
  those that every later row starts from. The bench now joins them after the bias is up, with
  SEL high and S2 opening as SEL falls, as at a row's end. Every first row then reads within
  0.04 mV of its settled twin at tt, ss_cold, ff_hot and both cold crossings.
* Gain 8 settled too slowly. With the OTA's tail at 6 uA and its second stage at 8 uA, the main
  function at gain 8 read 2.43% at ss_cold on the extracted leaves (signoff run), and 4.43% at
  ff, 105 C, 2.0 V with high resistors and capacitors, a crossing of the passives that no row
  reaches (signoff sim on tb/crossings.toml, extracted leaves). The amplify loop at gain 8 has a
  feedback factor of about 0.1 and crossed over at 0.33 MHz at ss_cold, against 0.59 MHz at
  gain 4 (signoff run, stability). In the 100 mV frame at ss_cold the output was still falling by
  1.2 mV per 0.1 us when SH opened, about 0.6% of its 454 mV step short, the signal-dependent SH
  step took about 0.4% more and the OTA's finite gain about 0.2%. At the hot crossing the input
  pair's weak-inversion gm falls with temperature and the high resistors lower the bias current,
  so the loop was slower still. The tail went to 9 uA and the second stage to 12 uA, by widening
  M5 and M7. On the schematic the gain-8 figure fell from 1.39 to 0.67% at ss_cold and to 0.97%
  at the hot crossing, the read noise at ff_hot rose from 317.8 to 320.5 uV, the active current
  from 31.3 to 38.8 uA, and the PGA's worst phase margin rose to 83 degrees, because the second
  stage's gm grew with its current (signoff sim chain, noise, active_current and stability,
  schematic). Twice the first currents gave 0.54% and 0.45% but 326.4 uV. With M5 and M7 drawn
  at their new widths, the extracted leaves give 1.42% at gain 8 and ss_cold, 309.4 uV of read
  noise at ff_hot, 38.9 uA and a worst phase margin of 67.9 degrees, the servo's (signoff run),
  and 1.82% at the hot crossing with high passives (make crossings, extracted).

ADC input
~~~~~~~~~

Every whole-circuit bench loads VOUT with the column ADC's input: a 0.5 pF MIM capacitor behind a
transmission gate that closes with SH, so that it tracks VOUT with C3 and opens with it. It sits on
its own supply, so the macro's current rows do not count it. On the schematic a larger input took
a smaller share of the SH switch's charge and the main function at gain 8 and ss_cold improved,
1.39, 1.22, 0.86 and 0.64% for 0.5, 2, 4 and 8 pF (scratch runs of the chain at gain 8, not
kept, with the OTA's first currents). On the extracted leaves with the OTA's present currents,
8 pF gives 1.55% at ss_cold, 0.61% at ff_hot, 0.58% at ff, -40 C, 2.0 V and 0.93% at ss, -40 C,
2.0 V, and 16 pF misses at ss_cold with 3.58%, where the OTA no longer settles through the SH
switch (``make adc-load``). With the OTA's first currents, 8 pF gave 2.15% at ss_cold and 16 pF
19.6% at ss, -40 C, 2.0 V in the same target. The datasheet gives 8 pF as the largest input.

Sequencer
~~~~~~~~~

* With PD high from t = 0, d_cosim sets its inputs before Icarus waits on the PD edge, so the
  reset acts only at the first clock edge. Every whole-circuit bench runs the clock from t = 0, and
  the power-down bench raises PD just after t = 0.
* Two gc_ctrl instances in one deck crash ngspice, since they share one Icarus runtime. Each deck
  holds one macro, and the block copies that the chain bench needs contain no sequencer.
* The routed sequencer had 0.09 ns of hold slack at the fast corner (scripts/flow.sh); a hold
  margin of 0.2 ns in the flow gave 0.198 ns (signoff run, flow_hold_slack).
* The sink's bias hold needs a control that rises before the PGA reset is sampled and falls when
  the row ends. The sequencer's HOLD output is its row register, high from the first rising edge
  that sees SEL until the edge that sees SEL low, 1 us before S3 opens. The logic bench checks it
  against the reference model and the nominal row's fixed cycles.
* The gain pins are a two-bit code, GAIN1 and GAIN0, which gc_ctrl decodes at the row start
  into GA and GB, the switches of C2's groups A and B. Code 11 is reserved and reads as gain 8.
  PD clears GA and GB, so both groups are out, with their plates at VREF, until the first row
  latches a code. The first bench did not compile, because Icarus 13 rejects array parameters;
  its list of code pairs and change cycles is now held in initialised variables. The logic bench
  checks every code and every ordered change between two codes at a different cycle inside a
  row, with 267398 comparisons and no mismatch, and 2556 reset checks with no unknown output
  (signoff sim logic). The routed sequencer keeps 17.18 ns of setup slack at the slow corner and
  0.182 ns of hold slack at the fast corner, with no route violations (signoff sim flow).

Layout
------

Every analog leaf but gc_bias is drawn by a short Magic script under layout/, with Magic's device
generators for the kit, and `make layout` builds the GDS under build/gds. Each drawn leaf has its
own configuration of kind analog in signoff/ with one row on that leaf alone, and gc_core, the
pixel joined to its column readout, has one more. The main configuration simulates the leaves'
extractions.

Pitch and floorplan
~~~~~~~~~~~~~~~~~~~

The pixel is drawn at a 24 um square pitch. A region of 23.4 x 8.5 um (199 um2, 34.5% of the pitch)
at its top is left free of devices and metal for the bench's photodiode and transfer gate, and FD is
a metal1 pad on that region's lower edge. The capacitors lie over the transistors in the lower
15.5 um. The amplifier's load is one row of four devices across the cell's right half, at the height
of the gap between the capacitor rows (y = 6.8 to 8.9 um). Between x = 14.6 and 18.4 um nothing of
the pixel goes below y = 6.44 um on metal1, because gc_core brings its VDD and VSS straps up to the
pixel's lines there. The array lines (RST, BP, S1_N, S2_N, SEL, VRST, VDD, VSS) cross the cell on
metal2 from edge to edge, and COL runs up its left edge on metal1, so pixels tile.

The column readout is 48 um wide, two pixel pitches, because odd and even columns are read at
opposite edges of the array. gc_core stacks, from the top, the pixel over the column's left 24 um,
gc_sink (21.3 x 17 um), gc_pgacap (48 x 74 um), gc_ota (45 x 78.2 um, mirrored so that its INN and
OUT face gc_pgacap's) and gc_sh (24.5 x 24.9 um), with routing channels between them; the core is
48 x 233.3 um. The lines that every column shares (VBN, VBNC, HOLD, VREF, S3, GA, GB, SH, VDD and
VSS) cross the full 48 um, so column readouts abut. gc_pgacap keeps its 74 um height with three
gains: its drivers and switches fit in the 20 um under the array, the drivers in five columns at
the left and the switches beside them, and S3, GA, GB and VREF reach it on the core's margins.

Matching
~~~~~~~~

* C_S and C_R are a cross-quad of four 96 fF units, C_S on one diagonal and C_R on the other, with
  1 um dummy MIM strips at both sides (plates on VSS). Dummies above and below would cost 1.8 um
  each of the photodiode's height and are left out. The hold nodes are routed mirrored about the
  quad's centre line, S1 and its always-off copy are one generated cell mirrored, and the
  follower's and MDUM's gate drops are mirrored. Extracted, C_S carried 15.3 fF of parasitics and
  C_R 14.6 fF in the first drawing. FD, M1 and RST sit together under the FD pad, away from the
  lines that switch at the samples (see the layout failures).
* The amplifier's load is four separate 0.42/1 devices in one row, M2C M2A M2B M2D, with each pair
  mirrored about the row's centre, so both pairs share one centroid. M2A and M2B share an n-well on
  AMP, and M2C and M2D each have a well of their own on M2MID, 1.31 um from it. AMP runs below the
  row and rises to M2A and M2B at its centre, and the two halves of M2MID are joined on li under
  that drop. Every wire of the stack lies under the VSS sheet. AMP couples 0.154 fF to C_S and
  0.095 fF to C_R, against 0.164 and 0.095 fF with the single M2, and M2MID 0.007 fF to C_S and none
  to C_R in Magic's extraction (signoff extract signoff/gc_pixel.toml). M2MID is labelled for
  probes.
* gc_pgacap's twelve 200 fF units form a 3 x 4 array inside a ring of dummies (2 um wide at the
  sides, where full units do not fit in 48 um). The eight units of C1 fill the outer columns, and
  the centre column holds, from the top, B, A, F and B (F the fixed unit of C2, A and B its two
  groups), so the B pair and F with A are centred on the array and F alone sits half a pitch
  below. COL and OUT run on the bottom plates in metal3. F joins the left column's top plates on
  metal4, each outer column's top plates are strapped to INN by a met5 line on its outer side, and
  NA and NB run down over the centre column on met5, so every column carries met5 over its units
  (see the layout failures).
* The OTA's input pair is one row of ten fingers, dummy, M1 M1 M2 M2 M2 M2 M1 M1, dummy, with N1
  and N2 on met2 buses of equal length, and its mirror load is dummy, M3 M4 M4 M3, dummy. CC is
  four 19.25 um units, the kit's MIM generator stopping at 30 um. M5 (two 9 um fingers) and M7
  (three 8 um fingers) sit right of the pair with their gate pads in its row, and the NMOS band's
  tie ring reaches x = 33 um to hold them, short of the OUT strap.
* gc_sink's MSRC and MCAS sit side by side in one row, and the held gate VBNH runs between the
  two switch clocks, whose opposite edges cancel on it.

Sign-off of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each configuration needs zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS
match, extraction and its row at tt, ss_cold and ff_hot. The figures below are from the
configurations' own runs (signoff run signoff/CELL.toml, extracted).

.. list-table:: Own rows of the drawn cells
   :header-rows: 1

   * - cell
     - row
     - limit
     - worst
     - over the corners
     - extracted wiring
   * - gc_pixel
     - sharing ratio error
     - at most 1%
     - 0.220% at tt
     - 0.205 to 0.220%
     - 86.7 fF
   * - gc_sink
     - current drift through a held row
     - at most 0.1%
     - 0.0079% at ff_hot
     - 0.0022 to 0.0079%
     - 42.2 fF
   * - gc_pgacap
     - C1/C2 error at gains 8, 4 and 2
     - at most 0.2%
     - 0.063% at ff_hot
     - 0.049 to 0.063%
     - 275.0 fF
   * - gc_ota
     - phase margin in unity gain, 1.6 pF
     - at least 60 deg
     - 61.3 deg at ss_cold
     - 61.3 to 90.5 deg
     - 299.8 fF
   * - gc_sh
     - hold-step spread over 280 mV of input
     - at most 1 mV
     - 0.895 mV at ff_hot
     - 0.429 to 0.895 mV
     - 67.8 fF
   * - gc_core
     - linearity over 200 mV, gain 4
     - at most 1%
     - 0.814% at ss_cold
     - ss_cold only
     - 924.5 fF

gc_ota's worst phase margin is the schematic's own: 61.3 deg at ss_cold with and without the
extraction (signoff sim signoff/gc_ota.toml loop --corner ss_cold, and again with --schematic). It
was 70.4 deg, at ff_hot, before the tail and the second stage were raised to 9 and 12 uA.

gc_pgacap is 48 x 74 um. C1/C2 falls short of the gain at every gain and corner:

.. list-table:: gc_pgacap ratio error by gain (signoff run signoff/gc_pgacap.toml, extracted)
   :header-rows: 1

   * - gain
     - tt
     - ss_cold
     - ff_hot
   * - 8
     - 0.055%
     - 0.049%
     - 0.063%
   * - 4
     - 0.050%
     - 0.044%
     - 0.057%
   * - 2
     - 0.044%
     - 0.039%
     - 0.050%

INN and OUT share 9.585 fF in the extraction, of which 9.276 fF is F's own coupling beside the
kit's device. Trial extractions of copies with one part left out put the other 0.309 fF at the
left column's top plates facing the centre column's bottom plates (0.135 fF), the reset switch
(0.058 fF), F's link across its own bottom plate (0.055 fF), the INN bus over OUT (0.043 fF) and
INN's port line (0.015 fF). Each C1 unit reads 9.470 fF beside the kit's device, and NA and NB
carry 0.32 and 0.68 fF to OUT beyond their units' own.

gc_core's LVS compares the flattened layout with build/netlist/gc_core.spice, the leaves' netlists
followed by spice/gc_core.spice. Its wiring adds about 153 fF to the leaves' own 772 fF, of which
COL takes 6.0 fF and INN 0.5 fF. The coupling from INN to OUT grows by 0.002 fF, to 9.587 fF with
F's own, and that from INN to COL not at all.
Magic extracts about 9 fF between the plates of every MIM unit beside the kit's device, so C1 and
C2 read 4.7% high and the OTA's compensation 4.6% high; the ratios are unchanged.

With the pixel's load drawn as its stack of four devices, gc_core's linearity was 0.818% at
ss_cold, against 0.641% with the single M2. The core's schematic gave 0.830% (signoff sim
signoff/gc_core.toml linearity --corner ss_cold --schematic), so the rise comes with the stack and
not with its drawing. With the OTA's tail and second stage at 9 and 12 uA it is 0.814%, and 0.829%
on the schematic. FD reads 7.13 fF at tt on the extracted core with either load, 0.87 fC over
121.96 mV against 121.97 mV (signoff sim signoff/gc_core.toml sensor --corner tt).

Layout failures
~~~~~~~~~~~~~~~

* The pixel's dummy strips came out 2 um wide, the generator's minimum; passing ``wmin 1`` draws
  them at 1 um. Magic refused a via4 over the top-plate contact, so the contact covers the middle
  half of each unit (``ccov 50``) and the via lands beside it.
* The first gc_pgacap extraction gave a ratio error of 0.110% at tt and 0.126% at ff_hot, with
  0.40 fF from INN to OUT in the reset switch alone. Contacting its source and drain from
  opposite sides brought it to 0.081% at worst. Without ``snap internal`` Magic wrote the outline
  at twice its size.
* The OTA's extraction gave 1.7 dB less gain than its schematic at ff_hot. The common-centroid
  mirror needs 4 um fingers, which fall in another model bin than the schematic's single 8 um
  finger; the schematic now has nf = 2 for M3 and M4.
* gc_sink's step at HOLD's edge grew from -1.31% on the schematic to -1.96% on the first layout,
  because VBNH ran beside TRACK alone. With VBNH between TRACK and TRACKB it is -0.99%.
* gc_sh's hold-step spread moved by up to 0.3 mV with ngspice's default reltol; the bench runs at
  1e-5. Over the whole output range (1.2 V against 0.5 V) the spread is 1.33 mV at tt and 2.04 mV
  at ff_hot, a hold step linear in the input at 1.9 to 2.9 mV per volt. That is a 0.19 to 0.29%
  gain error, inside the gain budget's 0.5%, so the row takes the worse of two 280 mV steps.
* The first drawing of gc_pgacap for three gains gave a ratio error of 0.172% at tt and 0.196% at
  ff_hot, worst at gain 8, where F alone is C2. INN and OUT shared 0.47 fF beyond F's own,
  0.141 fF of it in the reset switch, and Magic couples a met5 line to a bottom plate at every unit
  edge that it crosses, so NA and NB over the centre column added 0.28 and 0.65 fF to OUT. The
  reset switch is now contacted over 30% of each strip (``diffcov 30``), its INN and OUT ends
  apart, which leaves 0.058 fF. OUT meets the INN bus under a wider met3 plate on VSS, 1.85 um
  below OUT's via, and the outer columns' metal4 chains and INN down-leads gave way to met5 straps
  on the outer side of each outer column, away from OUT, which couple C1 to its own bottom plates
  as NA and NB couple C2. The worst error is now 0.063%.
* Magic reported "MiM cap contact width < 0.32um" beside via4s that landed on top plates, where
  the via cut a strip of under 0.32 um from the top-plate contact. Each via4 now lands 3.975 um
  below its unit's centre, as the two-gain drawing's G2N via did, and at least 0.32 um inside the
  contact's sides.
* OUT's via down to met2, moved up between the bottom dummies, came within 1.34 um of their MIM
  (capm.11) and within 0.4 um of the large met3 of the VSS plate joined to the dummy ring
  (met3.3c and met3.3d). It sits below the dummy row again, 1.85 um above the INN bus.
* gc_core's first VSS strap between gc_ota and gc_pgacap, 7 um wide, made a wide-metal region with
  gc_pgacap's rail where metal1 needs 0.28 um of spacing; at 2 um it is clean.
* On the first drawn pixel a dark frame moved FD by 27.7, 23.9 and 30.6 mV between its two samples
  at tt, ss_cold and ff_hot (signoff sim chain, extracted), against -1.4, -1.0 and -2.9 mV on the
  schematic. FD's wire ran 7 um from M1's gate, in the row gap under the S2_N line, up to its pad,
  crossing S2_N and S1_N, and S2_N rises at the end of the reset sample while FD floats (0.130 fF
  from S2_N and 0.111 fF from S1_N). M1 and RST now sit under the FD pad, FD is a 2.2 um metal1
  strip that crosses no array line, and the RST and VRST lines moved down between FD and the
  sample lines. The shift is now 1.1, 0.9 and 0.3 mV, the coupling from S2_N 0.001 fF, and FD's
  wiring 1.17 fF in place of 2.29 fF, which raised the FD step of the chain's 0.87 fC frame from
  81.8 to 92.4 mV at tt (FD at 9.4 fF in place of 10.6 fF). The own row fd_dark_shift holds the
  shift at 5 mV or less at every corner. A first move of the tap's via2 put it 0.06 um from a
  capacitor's top plate, where 0.1 um is needed.

Planted faults
~~~~~~~~~~~~~~

* core_inn_out_swapped exchanges INN and OUT where gc_core joins gc_pgacap to gc_ota; lvs:gc_core
  catches it.
* m1_low_threshold draws the pixel's M1 as a pfet_01v8_lvt in the schematic and the layout alike.
  The model's read noise rises above 400 uV at 105 C (437 and 451 uV at ff_hot and tt in a run on
  a patched copy), and read_noise_model fails. It replaces a patch that shrank the hold
  capacitors: once the model read the pixel's extraction, that patch had to change the layout too,
  and a quarter-size unit of the cross-quad cannot keep both of its diagonal connections.

Waveforms of the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A whole dark and 100 mV frame at gain 8, at ff_hot and at ss_cold, on the extracted leaves with the
stacked M2 (a scratch copy of the chain bench that writes the inner nodes, not kept) was read node
by node from the first frame's start. FD stays between 0.93 and 1.10 V at ff_hot and between 0.34
and 0.47 V at ss_cold, the column and VOUT within their rails, and the held VBNH within 1.6 and
4.5 mV through the rows. The hold nodes start from their power-up levels (up to 1.57 V at ss_cold)
and follow the amplifier once S1 and S2 close. INN leaves VREF only at the row's edges: up by
0.27 V at ss_cold when SEL rises and the column steps while S3 is closed, and down by 0.32 V at
ff_hot when S3 closes at the row's end on an output of 0.72 V, and the OTA returns it within the
PGA reset. At gain 8 the unused plates NA and NB follow OUT's steps through their units by up to
0.2 V, and their rest switches return them to VREF within the row, so the first row at another
gain starts from VREF (the gain-change rows). Two nodes dip below VSS at ff_hot when S2_N falls
for the share: AMP, which floats once BP has fallen, to -40 mV, and M2MID, the lower pair's well,
to -32 mV. AMP is no held node then (S1 and MS1D are off), and a junction forward-biased by 40 mV
passes well under 1 pA at 105 C, so nothing is done about it.

Datasheet figures
-----------------

Hold droop
~~~~~~~~~~

The hold-droop bench (``tb/hold_droop.spice``) reads two pixels of one column with the same frame
of about 100 mV, one at once and one 1 ms later, and refers the difference of the C_S and C_R
droops to FD through A, taken from the frame's own samples. Each attempt ran signoff sim
hold_droop on the extracted leaves.

1. At ff_hot with ngspice's default gmin: 971 uV, a miss. C_S rose 17.0 mV and C_R 18.5 mV. The
   current into each switch terminal rose by exactly 1 pA per volt of reverse bias, which is
   ngspice's 1 pS gmin across every junction and not the diode, whose own current is flat at
   0.28 pA per terminal at 105 C. That conductance follows the held level, so C_R, held lower,
   drew more. The bench now sets gmin to 1e-15; 1e-14 and 1e-16 gave 5.5 and 4.1 uV, and a
   tighter reltol or a 0.5 us maximum step moved nothing.
2. At ff_hot on a scratch copy of the extracted pixel without MS1D, the always-off copy of S1 on
   C_R: 938 uV, a miss (C_S +2.95 mV, C_R +1.50 mV). C_S carried two switch junctions (S1 and S2)
   and C_R one. MS1D, drawn in the pixel earlier for the same balance, gives C_R the second one.
3. On the pixel as drawn: 3.3 uV at ff_hot (C_S +2.968 mV, C_R +2.963 mV). Each hold node has two
   equal junctions of 0.12 um2, and the subthreshold paths through S1, S2 and MS1D are under
   1e-22 A. On the schematic, without MS1D the figure was 1029 uV, with it 10.1 uV.
4. At tt and ss_cold: 35.4 and 69.9 uV, against 2.1 and 1.1 uV on the schematic. This is no
   leakage. AMP still settles after BP falls when the first row is read (0.43 V then, 0.23 V 1 ms
   later), and the drawn wiring couples AMP more to C_S (0.164 fF) than to C_R (0.095 fF). The
   figure grows with the logarithm of the hold time (45 uV at 10 us, 57 uV at 100 us at ss_cold).
   It is under a fifth of the limit, so the wiring is left as it is; AMP's wiring evened out to
   C_S and C_R would remove it.

The own row hold_droop holds the FD-referred error at 400 uV or less at every corner.

Sensor bench
~~~~~~~~~~~~

The sensor bench first took its 0.87 fC frame through the bench's photodiode and read 9.42 fF of FD
capacitance at tt (signoff sim sensor on gc_core, extracted). While TG is open the photodiode's
2 fF sits at FD's level through the channel and keeps its share of the charge when TG closes. A
charge put straight onto FD while TG was open gave the same figure, which confirmed it. The charge
now goes onto FD after TG has closed, and FD reads 7.13 fF at tt, against 6.97 fF from the model's
small-signal run. The chain and linearity benches keep the photodiode, so their frames see about
9.4 fF, as the layout failures above state.

Photodiode window
~~~~~~~~~~~~~~~~~

FD's reset level follows M1's threshold: the servo holds the amplifier's reset output near M2's
threshold, and M1 is a pfet_01v8 with its source at BP. At ss_cold and 1.6 V the reset level is
425 mV and the lowest FD at full scale 208 mV (make sensor), so a pinned photodiode with a 300 mV
transfer margin cannot be served at full scale there; at tt the highest pinning voltage served is
180 mV and at ff_hot 478 mV. Nothing in the macro is changed for it. A pixel amplifier with its
reset level set higher would need M1's threshold lower in the pixel and in the servo's replica
alike (the planted fault m1_low_threshold changes the pixel alone), which moves every headroom
figure above and is not done. The datasheet states the window at every corner and crossing.

Row noise
~~~~~~~~~

The noise bench runs each term again with VBN and VBNC held on noiseless sources at their levels.
The power that this removes is the row noise of a bias shared by many columns: 95.4, 87.6 and
105.0 uV at tt, ss_cold and ff_hot at 105 C, 8.6 to 11.1% of the read-noise power (make figures,
extracted leaves). Holding one line at a time in a scratch copy of the bench put about 77 uV of it
on VBN, which still reaches the OTA's tail and second stage, and 71 uV on VBNC, the sink's cascode
gate. A hold of the OTA's bias beside the sink's would remove VBN's part (the read noise at ff_hot
would fall to about 305 uV), and a held VBNC is ruled out by the sink's output resistance (see the
column notes). Neither is done: the specification sets no row-noise limit, and the row noise
disappears when each column has its own gc_bias.
