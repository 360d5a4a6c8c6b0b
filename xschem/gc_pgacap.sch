v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PGA capacitors and switches} -400 -600 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=COL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 40 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 80 0 0 {name=p5 lab=S3}
C {ipin.sym} -400 100 0 0 {name=p6 lab=GA}
C {ipin.sym} -400 120 0 0 {name=p7 lab=GB}
C {iopin.sym} -400 140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C1U1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 0 {name=l1 lab=INN}
C {lab_pin.sym} 400 -370 0 0 {name=l2 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -400 0 0 {name=C1U2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -430 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 640 -370 0 0 {name=l4 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -400 0 0 {name=C1U3 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -430 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 880 -370 0 0 {name=l6 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -400 0 0 {name=C1U4 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 1120 -370 0 0 {name=l8 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -400 0 0 {name=C1U5 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 -430 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 1360 -370 0 0 {name=l10 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -400 0 0 {name=C1U6 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 1600 -370 0 0 {name=l12 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -400 0 0 {name=C1U7 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -430 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 1840 -370 0 0 {name=l14 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -400 0 0 {name=C1U8 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -430 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 2080 -370 0 0 {name=l16 lab=COL}
T {C1: eight 200 fF units, one centroid with C2} 400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C2F model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l101 lab=INN}
C {lab_pin.sym} 400 -120 0 0 {name=l102 lab=OUT}
T {C2 fixed: one unit, alone at gain 8} 400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -150 0 0 {name=C2A model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -180 0 0 {name=l103 lab=NA}
C {lab_pin.sym} 880 -120 0 0 {name=l104 lab=OUT}
T {C2 group A: one unit, in at gains 4 and 2} 880 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -150 0 0 {name=C2B1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 -180 0 0 {name=l105 lab=NB}
C {lab_pin.sym} 1360 -120 0 0 {name=l106 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=C2B2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 0 {name=l107 lab=NB}
C {lab_pin.sym} 1600 -120 0 0 {name=l108 lab=OUT}
T {C2 group B: two units, in at gain 2} 1360 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MS3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l109 lab=INN}
C {lab_pin.sym} 380 100 0 0 {name=l110 lab=S3B}
C {lab_pin.sym} 420 70 0 1 {name=l111 lab=OUT}
C {lab_pin.sym} 420 100 0 1 {name=l112 lab=VDD}
T {about 4 kOhm at VREF, pole 3.5 to 6 times the reset crossover, L=0.5 for low leakage} 490 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MAI W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l113 lab=NA}
C {lab_pin.sym} 380 300 0 0 {name=l114 lab=GAB}
C {lab_pin.sym} 420 270 0 1 {name=l115 lab=INN}
C {lab_pin.sym} 420 300 0 1 {name=l116 lab=VDD}
T {lvt: 7 kOhm passing VREF at ss, -40 C, 2.0 V, pole with its unit above 100 MHz} 490 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MBI W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l117 lab=NB}
C {lab_pin.sym} 380 500 0 0 {name=l118 lab=GBB}
C {lab_pin.sym} 420 470 0 1 {name=l119 lab=INN}
C {lab_pin.sym} 420 500 0 1 {name=l120 lab=VDD}
T {twice MAI for twice the capacitance, same time constant} 490 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MAR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l121 lab=NA}
C {lab_pin.sym} 980 300 0 0 {name=l122 lab=GAD}
C {lab_pin.sym} 1020 270 0 1 {name=l123 lab=VREF}
C {lab_pin.sym} 1020 300 0 1 {name=l124 lab=VDD}
T {rests the unused plate at VREF, the level of INN, so no row starts by moving charge} 1090 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 500 0 0 {name=MBR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 530 0 1 {name=l125 lab=NB}
C {lab_pin.sym} 980 500 0 0 {name=l126 lab=GBD}
C {lab_pin.sym} 1020 470 0 1 {name=l127 lab=VREF}
C {lab_pin.sym} 1020 500 0 1 {name=l128 lab=VDD}
T {rests the unused plate at VREF} 1090 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPS3B W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l129 lab=S3B}
C {lab_pin.sym} 1780 100 0 0 {name=l130 lab=S3}
C {lab_pin.sym} 1820 70 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1820 100 0 1 {name=l132 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNS3B W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l133 lab=S3B}
C {lab_pin.sym} 1780 200 0 0 {name=l134 lab=S3}
C {lab_pin.sym} 1820 230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l136 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MPGAB W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l137 lab=GAB}
C {lab_pin.sym} 1780 300 0 0 {name=l138 lab=GA}
C {lab_pin.sym} 1820 270 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1820 300 0 1 {name=l140 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MNGAB W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l141 lab=GAB}
C {lab_pin.sym} 1780 400 0 0 {name=l142 lab=GA}
C {lab_pin.sym} 1820 430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l144 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MPGAD W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 1 {name=l145 lab=GAD}
C {lab_pin.sym} 1780 500 0 0 {name=l146 lab=GAB}
C {lab_pin.sym} 1820 470 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1820 500 0 1 {name=l148 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNGAD W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l149 lab=GAD}
C {lab_pin.sym} 1780 600 0 0 {name=l150 lab=GAB}
C {lab_pin.sym} 1820 630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1820 600 0 1 {name=l152 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=MPGBB W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l153 lab=GBB}
C {lab_pin.sym} 1780 700 0 0 {name=l154 lab=GB}
C {lab_pin.sym} 1820 670 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1820 700 0 1 {name=l156 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 680 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MNGBB W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l157 lab=GBB}
C {lab_pin.sym} 1780 800 0 0 {name=l158 lab=GB}
C {lab_pin.sym} 1820 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l160 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MPGBD W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l161 lab=GBD}
C {lab_pin.sym} 1780 900 0 0 {name=l162 lab=GBB}
C {lab_pin.sym} 1820 870 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1820 900 0 1 {name=l164 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MNGBD W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l165 lab=GBD}
C {lab_pin.sym} 1780 1000 0 0 {name=l166 lab=GBB}
C {lab_pin.sym} 1820 1030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 1000 0 1 {name=l168 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 980 0 0 0.25 0.25 {}
