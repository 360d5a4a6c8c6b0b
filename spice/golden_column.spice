* golden_column: the core, the bias and the sequencer

.include spice/gc_core.spice
.include spice/gc_ctrl.spice

.subckt golden_column VDD VDDD VSS FD RST BP S1_N S2_N SEL CLK PD GAIN VREF COL VOUT READY
xcore VDD VSS FD VRST RST BP S1_N S2_N SEL COL VREF VOUT S3 G2 SH HOLD VBN VBNC gc_core

* servo loop closed here, REP to SENSE
xbias VDD VSS PD VBN VBNC VRST REP REP gc_bias

xctrl CLK PD SEL GAIN S3 SH G2 HOLD READY VDDD VSS gc_ctrl
.ends
