v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column current sink with its sampled bias} -400 -600 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=COL}
C {ipin.sym} -300 20 0 0 {name=p2 lab=VBN}
C {ipin.sym} -300 40 0 0 {name=p3 lab=VBNC}
C {ipin.sym} -300 60 0 0 {name=p4 lab=HOLD}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
T {Sink} -40 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MCAS W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {cascode on the VBNC line: a held gate would take the column's swing through Cgd} 90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSRC W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VBNH}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {5 uA from VBN at 2 um per uA} 90 80 0 0 0.25 0.25 {}
T {Bias hold} 760 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MTNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} 780 -100 0 0 {name=l10 lab=TRACK}
C {lab_pin.sym} 820 -70 0 1 {name=l11 lab=VBNH}
C {lab_pin.sym} 820 -100 0 1 {name=l12 lab=VSS}
T {smallest switch: least charge on the held gate} 890 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MTPB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} 780 100 0 0 {name=l14 lab=TRACKB}
C {lab_pin.sym} 820 130 0 1 {name=l15 lab=VBNH}
C {lab_pin.sym} 820 100 0 1 {name=l16 lab=VDD}
T {equal pfet cancels part of the nfet's charge} 890 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=CHBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l25 lab=VBNH}
C {lab_pin.sym} 800 730 0 0 {name=l26 lab=VSS}
T {200 fF: holds VBN through the row, dilutes the switch charge} 840 690 0 0 0.25 0.25 {}
T {Drivers} 1560 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MPD1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 -100 0 0 {name=l30 lab=HOLD}
C {lab_pin.sym} 1620 -70 0 1 {name=l31 lab=TRACK}
C {lab_pin.sym} 1620 -100 0 1 {name=l32 lab=VDD}
T {L = 0.35 keeps the off leakage in pA at ff_hot} 1690 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MND1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l33 lab=TRACK}
C {lab_pin.sym} 1580 100 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 1620 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l36 lab=VSS}
T {L = 0.35 keeps the off leakage in pA at ff_hot} 1690 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPD2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=TRACK}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=TRACKB}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=VDD}
T {second inverter gives the pfet's gate} 1690 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MND2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l41 lab=TRACKB}
C {lab_pin.sym} 1580 500 0 0 {name=l42 lab=TRACK}
C {lab_pin.sym} 1620 530 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 500 0 1 {name=l44 lab=VSS}
T {second inverter gives the pfet's gate} 1690 480 0 0 0.25 0.25 {}
