* golden-column readout column
.subckt gc_column COL VREF VOUT S3 G2 SH VBN VBNC VDD VSS
xsink COL VBN VBNC VSS gc_sink
xpga COL INN OUT S3 G2 VDD VSS gc_pgacap
xota VREF INN OUT VBN VDD VSS gc_ota
xsh OUT VOUT SH VDD VSS gc_sh
.ends
