Design review
=============

The plan was reviewed before design work by reading and hand calculation, against the
specification and its locked rows, by reviewers who had no part in it. A second review of the
plan added five cases (S1 to S5 below). The table keeps each finding that held, its failing case,
its severity, the fix, and the test or run that now covers it, named as it appears in CI
(``signoff run signoff/golden_column.toml``). Row names are those of the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With BP on M2's gate, the amplifier output rises to VDD while off, and S1 leaks onto C_S
       before the share (about 10 mV/us at ff_hot).
     - serious
     - BP drives M1's source and M2's gate sits at VSS, so the output rests near M2's threshold
       and S1 and S2 hold with their gates above both terminals.
     - main_function and model_agreement at ff_hot; wake_up (frame held 8 us through power-down)
   * - R2
     - The ss_cold window is about 0.8 V, so A = 2 leaves under 200 mV of linear swing.
     - serious
     - A = 1.6 with M1 a pfet_01v8 and M2 a pfet_01v8_lvt; reset current set by the servo; the
       headroom table in the design notes.
     - linearity and linearity_yield at ss_cold
   * - R3
     - A replica of M1 alone puts the reset output below the switches' threshold at ff_hot.
     - serious
     - gc_bias servoes a replica amplifier (M1 and M2 copies) to an M2 copy at the reset current,
       so V_AMP0 follows M2's threshold; the loop closes above the leaf (REP to SENSE).
     - main_function and wake_up at every corner; pga_stability (servo loop); the own row
       pixel_range_fast_hot_low_supply
   * - R4
     - SH closing on the edge that opens S3 dumps C3's old charge onto INN, which S3 freezes.
     - serious
     - S3 opens at cycle 10, the share starts at cycle 12 and SH closes at cycle 13.
     - logic_bench (edge order against the reference model); wake_up
   * - R5
     - SEL changing on a rising clock edge is seen one cycle late; a synchronizer would open S3
       after the share.
     - serious
     - the bench changes phases on falling edges, gc_ctrl samples SEL on rising edges with no
       synchronizer, and every gap is at least two cycles.
     - logic_bench (SEL one cycle early and late); main_function
   * - R6
     - Fixed charge (the follower at SEL, S3's injection, RST feedthrough) read as gain error.
     - serious
     - the chain bench and the model take the step against a dark frame with the same timing.
     - main_function_typical, main_function, model_agreement
   * - R7
     - The noise budget assumed A = 2; at A = 1.6 every FD-referred term grows by 2/A.
     - serious
     - budget at A = 1.6 with C_S = C_R = 200 fF and C1 = 1.6 pF; quieter bias for the sink.
     - read_noise and read_noise_model at 105 C at every corner
   * - R8
     - S3's resistance was in neither the phase-margin nor the injection budget.
     - serious
     - S3 is an lvt pfet of 3/0.5, its pole 3.5 to 6.3 times the reset crossover; its injection
       lands before the share.
     - pga_stability (reset phase, both gains) at every corner; main_function at ff_hot
   * - R9
     - RST and BP kicks pull FD 25 to 85 mV down before the reset sample, which a plain DC sweep
       misses.
     - serious
     - BP rises while RST is on; the reset current is chosen with the kick included; pixel_dc
       sweeps down from the FD level that a reset transient reaches.
     - linearity; linearity_yield
   * - m1
     - An nfet_01v8 SEL pushes the follower into triode at the top of the swing at ss_cold.
     - minor
     - SEL and the follower are native nfet_03v3_nvt devices.
     - linearity at ss_cold
   * - m2
     - pfet_01v8 mirror loads leave the OTA's NMOS pair at the edge of triode at ss_cold.
     - minor
     - pfet_01v8_lvt mirror loads.
     - main_function and pga_stability at ss_cold
   * - m3
     - A logic supply below the analog supply leaves the switch drivers half on in power-down.
     - minor
     - VDDD must equal VDD, and the drivers sit on VDD; stated in the README.
     - power_down_current (the corners tie VDDD to VDD)
   * - m4
     - The linearity bench did not state its gain.
     - minor
     - the linearity bench runs at gain 4.
     - linearity, linear_range_stretch
   * - S1
     - At ff, 105 C and 1.6 V, M2's threshold is lowest and M1 can leave saturation within the
       swing, where no locked row runs.
     - serious
     - the servo target follows M2's threshold down; the pixel's range there is 239 mV (signoff
       sim pixel_dc, ff_hot at 1.6 V).
     - own row pixel_range_fast_hot_low_supply
   * - S2
     - Leaves pass DRC and LVS on their own while the wiring between them is never checked or
       extracted.
     - serious
     - gc_core, the pixel joined to its column readout, is drawn as a top cell with its own
       analog configuration: DRC, LVS against the leaves' netlists joined by spice/gc_core.spice,
       extraction, and the linearity on the joined extraction.
     - ``signoff run signoff/gc_core.toml`` (DRC, LVS, the linearity row at ss_cold); the planted
       fault core_inn_out_swapped, caught by lvs:gc_core
   * - S3
     - After a supply ramp with PD low, the sequencer's flip-flops hold arbitrary values and
       READY may be high.
     - minor
     - PD must be held high until both supplies are valid, and released before READY or SEL is
       used; stated in the README.
     - logic_reset (no unknown output after PD)
   * - S4
     - Six capacitor units cannot be common-centroid at both gains.
     - minor
     - C1, the fixed unit of C2 and its two switched groups are twelve separate 200 fF units in
       gc_pgacap.
     - the units are drawn as a 3 x 4 array on one centroid inside a dummy ring;
       ``signoff run signoff/gc_pgacap.toml`` (pga_cap_ratio at gains 8, 4 and 2)
   * - S5
     - A frame started 2 us after PD release gives the column far more than 2 us to wake.
     - serious
     - the wake-up bench also holds a captured frame through 3 us of power-down and reads its row
       2 us after release, against a frame held as long with the column awake; it reports the
       worse case.
     - wake_up

Review of the whole circuit
---------------------------

The circuit as it first met every row was examined again in runs on its schematic (``signoff
sim`` on the leaves' netlists) and a read of its waveforms, before the core was drawn (W1 to W3),
and once more on the drawn leaves' extractions (W4). Each of them changed the design, W2 also the
macro's timing, and W4 the pixel's layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The read noise kept 0.4% of margin at ff, 105 C and 1.6 V (398.5 uV: pixel 196.9, PGA
       reset 286.9, amplify 194.2 uV), and the row is judged on the extracted core. With VBN and
       VBNC held by an ideal 1 uF the same run gave 315.5 uV, so about 40% of the noise power
       was the bias's, which every column of an array shares and which reads as row noise.
     - serious
     - the sink holds its own bias: a transmission gate and a MIM capacitor in gc_sink sample
       VBN while the row is idle and hold it from the row start (the sequencer's HOLD output), so
       the bias noise on the sink's source gate is frozen before the PGA reset and cancels in the
       CDS. A held VBNC as well gave 319.5 uV at ff, 105 C and 1.6 V but cost the sink's output
       resistance, so the cascode gate stays on the VBNC line: 329.7 uV there on the schematic
       (signoff sim noise) and 319.2 uV on the extracted leaves (signoff run).
     - own row read_noise_fast_hot_low_supply; read_noise and read_noise_model at every corner
   * - W2
     - With RST off, BP's falling edge reached the floating FD through M1's gate-to-source
       capacitance: FD sat at -118 mV through the row readout at ff, 105 C, 1.6 V with a
       100 mV frame, and at -117 mV at ff_hot with a 224 mV frame. The forward-biased FD
       junction injects electrons that the transfer gate leaks into the photodiode during the
       next integration.
     - serious
     - RST is asserted again 50 ns after S1 opens and before BP falls, and holds FD at VRST
       through the row; the README's timing and every bench follow this order.
     - own row fd_above_vss on the chain bench's fd_min_mv at every corner and both gains
   * - W3
     - C_S carried the junctions of S1 and S2 and C_R only that of S2, so in a 1 ms hold at
       ff_hot the two nodes leaked 14.1 and 8.7 mV, and only the difference reaches the output.
     - minor
     - an always-off copy of S1 (MS1D) sits on C_R, so both hold nodes carry two equal switch
       junctions and the same subthreshold path to the amplifier output; the layout draws both
       nodes alike.
     - own row hold_droop (a frame held 1 ms against one read at once, at most 400 uV at FD)
       at every corner: 69.9 uV at ss_cold at worst and 3.3 uV at ff_hot (signoff run)
   * - W4
     - On the first drawn pixel, FD's wire ran from M1's gate under the S2_N and S1_N lines to its
       pad. S2_N's rising edge at the end of the reset sample lifted the floating FD by 24 to 31 mV
       (0.13 fF onto about 10.6 fF), and FD stayed there through the signal sample, so a dark
       frame read a step that the CDS cannot cancel.
     - serious
     - M1 and RST sit under the FD pad, FD is one short metal1 strip that crosses no array line,
       and the RST and VRST lines lie between FD and the sample lines. The coupling from S2_N fell
       to 0.001 fF and the dark-frame step to 0.3 to 1.1 mV; FD's capacitance fell by 1.2 fF.
     - own row fd_dark_shift (at most 5 mV) on the chain bench at every corner

Review of the drawn core and of the gain bank
---------------------------------------------

The drawn macro was run again at the crossings that the locked corners miss (``signoff sim`` on
the drawn leaves' extractions), which found D1. The plan's next part (three gains, a smaller pixel
gain spread and the ADC input on VOUT) was then reviewed by hand against the landed design's
figures, which found P1 to P5, before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The first gain-2 row after PD or after a gain-4 row read high at ff, -40 C, 2.0 V. The
       switched C2's plate G2N rested at VSS, and MG2P, a pfet_01v8 passing 1.2 V with its body at
       VDD, charged it at about 1 V/us, so G2N was 52 mV short of INN when S3 opened. The row read
       27 mV high at VOUT, and the chain's main function at gain 2 read 19.5% on the extracted
       leaves.
     - serious
     - see P2: every C2 switch is a pfet_01v8_lvt sized at ss, -40 C, 2.0 V, and every unused
       plate rests at VREF, the level of INN.
     - own rows gain_change, gain_change_fast_cold and gain_change_slow_high_supply (the first
       row after PD and after each other gain, at gains 2, 4 and 8); main_function_fast_cold
   * - D2
     - A dark pixel reads above VREF (SEL's edge lifts C_R more than C_S), and pixel_dc ties BP
       and SEL to VDD; the datasheet said neither.
     - minor
     - the datasheet and README state both
     - documents alone; no row
   * - P1
     - A per-pixel self-reset level by a short from AMP to FD puts M1 and M2 in series as two
       diodes across BP. At ss_cold they need about 2.0 V against a 1.6 V supply, so the loop sits
       in weak inversion (15 nA at FD = 615 mV in a run of the pixel's schematic) and cannot settle
       in the 1 us window or keep A near 1.6.
     - serious
     - none built. The reset level stays global, set by the servo at every corner, and the gain
       spread is cut by sizing M2, whose gate is not on FD. A stored-offset form would work at
       every corner but costs four devices, a capacitor and two array lines per pixel and adds
       to FD.
     - the self-biased point at tt, ss_cold and ff_hot in the design notes (``make self-reset``);
       own row pixel_gain_spread
   * - P2
     - The gain switch passes VREF, so its overdrive moves only with its threshold and body
       effect, and it is weakest at ss, -40 C and 2.0 V, not at ff. A switch sized at ff fails
       there, and in every gain-2 row its resistance sits in series with the switched C2 behind
       the OTA.
     - serious
     - C2 is one fixed unit and two switched groups (one and two units). Each group joins INN
       through a pfet_01v8_lvt of W = 2 or 4 um (about 3.5 kOhm for the larger at ss, -40 C,
       2.0 V), so its pole sits above 100 MHz at every gain, and rests at VREF through a W = 1 um
       lvt while unused.
     - own rows main_function_fast_cold, main_function_slow_high_supply (every gain) and
       main_function_full_swing_cold (a 200 mV frame at gain 2); the gain-change rows
   * - P3
     - VOUT is C3 with no buffer. An ADC input of C_ADC that connects after SH opens divides the
       held sample by C3/(C3 + C_ADC) (100 fF loses 9%), and an input that keeps its last sample
       adds that share of it to the next.
     - serious
     - the ADC input must track VOUT while SH is high and open with it. Every whole-circuit
       bench loads VOUT with such an input of 0.5 pF (a transmission gate on SH and a MIM
       capacitor), the stability bench includes it at every gain, and the datasheet gives the
       largest input that the main function allows.
     - main_function at every gain; pga_stability and pga_stability_gain8 with the ADC input on
       VOUT; ``make adc-load``
   * - P4
     - A device added on FD changes the conversion gain of every mode. A switch between AMP and FD
       adds its junction and overlap, and capacitance between AMP and FD counts about (1 + A)
       times, about 0.5 fF or 7% of FD.
     - minor
     - no device is added on FD (see P1), and only devices whose gate is off FD are resized; the
       sensor figures are run again after any change to FD's devices.
     - ``make sensor`` (C_FD and the conversion gain on the extracted core)
   * - P5
     - A self-reset range counted from the self-biased point ignores the step of the FD switch as
       it opens (35 to 40 mV for a 0.42/0.15 um switch), so the range left at ff_hot is about
       0.17 V, not 0.21 V.
     - minor
     - no self-reset switch (see P1); every range is counted from the level that FD reaches after
       its last switch, RST, opens, as pixel_dc does.
     - pixel_dc's sweep from the post-reset level: pixel_range_fast_hot_low_supply,
       linearity_yield
