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
C {ipin.sym} -400 60 0 0 {name=p4 lab=S3}
C {ipin.sym} -400 80 0 0 {name=p5 lab=G2}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p7 lab=VSS}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C2U1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 400 -120 0 0 {name=l18 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -150 0 0 {name=C2U2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -180 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 640 -120 0 0 {name=l20 lab=OUT}
T {C2 fixed: two units} 400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=C2S1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l21 lab=G2N}
C {lab_pin.sym} 1200 -120 0 0 {name=l22 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -150 0 0 {name=C2S2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -180 0 0 {name=l23 lab=G2N}
C {lab_pin.sym} 1440 -120 0 0 {name=l24 lab=OUT}
T {C2 switched: two units, in at gain 2} 1200 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MS3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l25 lab=INN}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=S3B}
C {lab_pin.sym} 420 70 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VDD}
T {about 4 kOhm at VREF, pole 3.5 to 6 times the reset crossover, L=0.5 for low leakage} 490 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MG2P W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=G2N}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=G2B}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=INN}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VDD}
T {regular Vt, stays off with INN near VDD in power-down} 490 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MG2N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l33 lab=G2N}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=G2B}
C {lab_pin.sym} 420 530 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l36 lab=VSS}
T {ties the switched plate to VSS at gain 4, long L for low leakage} 490 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPS3 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l37 lab=S3B}
C {lab_pin.sym} 1780 100 0 0 {name=l38 lab=S3}
C {lab_pin.sym} 1820 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1820 100 0 1 {name=l40 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNS3 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l41 lab=S3B}
C {lab_pin.sym} 1780 200 0 0 {name=l42 lab=S3}
C {lab_pin.sym} 1820 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l44 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MPG2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 1 {name=l45 lab=G2B}
C {lab_pin.sym} 1780 400 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 1820 370 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1820 400 0 1 {name=l48 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=MNG2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l49 lab=G2B}
C {lab_pin.sym} 1780 500 0 0 {name=l50 lab=G2}
C {lab_pin.sym} 1820 530 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1820 500 0 1 {name=l52 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1890 480 0 0 0.25 0.25 {}
