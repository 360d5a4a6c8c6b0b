* golden_column: the core, the bias and the sequencer

.include spice/gc_core.spice
.include spice/gc_ctrl.spice

.subckt golden_column VDD VDDD VSS FD RST BP S1_N S2_N SEL CLK PD GAIN0 GAIN1 VREF COL VOUT READY SH
xcore VDD VSS FD VRST RST BP S1_N S2_N SEL COL VREF VOUT S3 GA GB SH HOLD VBN VBNC gc_core

* servo loop closed here, REP to SENSE
xbias VDD VSS PD VBN VBNC VRST REP REP gc_bias

xctrl CLK PD SEL GAIN0 GAIN1 S3 SH GA GB HOLD READY VDDD VSS gc_ctrl
.ends
