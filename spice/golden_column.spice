* golden_column: one pixel, its column readout, the bias and the sequencer

.include spice/gc_column.spice
.include spice/gc_ctrl.spice

.subckt golden_column VDD VDDD VSS FD RST BP S1_N S2_N SEL CLK PD GAIN VREF COL VOUT READY
xpix VDD VSS FD VRST RST BP S1_N S2_N SEL COL gc_pixel
xcol COL VREF VOUT S3 G2 SH VBN VBNC VDD VSS gc_column

* servo loop closed here, REP to SENSE
xbias VDD VSS PD VBN VBNC VRST REP REP gc_bias

xctrl CLK PD SEL GAIN S3 SH G2 READY VDDD VSS gc_ctrl
.ends
