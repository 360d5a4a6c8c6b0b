* gc_core: one pixel joined to its column readout
.subckt gc_core VDD VSS FD VRST RST BP S1_N S2_N SEL COL VREF VOUT S3 GA GB SH HOLD VBN VBNC
xpix VDD VSS FD VRST RST BP S1_N S2_N SEL COL gc_pixel
xsink COL VBN VBNC HOLD VDD VSS gc_sink
xpga COL INN OUT VREF S3 GA GB VDD VSS gc_pgacap
xota VREF INN OUT VBN VDD VSS gc_ota
xsh OUT VOUT SH VDD VSS gc_sh
.ends
