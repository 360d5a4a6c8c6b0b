v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column sample-and-hold} -400 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 20 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 40 0 0 {name=p3 lab=SH}
C {iopin.sym} -400 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=MSN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 380 -100 0 0 {name=l2 lab=SHT}
C {lab_pin.sym} 420 -70 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 420 -100 0 1 {name=l4 lab=VSS}
T {hold switch, n side} 490 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=MSP W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=SHB}
C {lab_pin.sym} 420 70 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 420 100 0 1 {name=l8 lab=VDD}
T {hold switch, p side, below 26 kOhm at ss_cold} 490 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 400 330 0 0 {name=l10 lab=VSS}
T {C3 1 pF} 430 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MP1 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 1 {name=l11 lab=SHB}
C {lab_pin.sym} 1580 -100 0 0 {name=l12 lab=SH}
C {lab_pin.sym} 1620 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1620 -100 0 1 {name=l14 lab=VDD}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1690 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=SHB}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=SH}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=VSS}
T {driver, L=0.35 keeps the off pfet leakage in pA at ff_hot} 1690 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MP2 W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l19 lab=SHT}
C {lab_pin.sym} 1580 200 0 0 {name=l20 lab=SHB}
C {lab_pin.sym} 1620 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l22 lab=VDD}
T {driver for the n gate} 1690 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l23 lab=SHT}
C {lab_pin.sym} 1580 300 0 0 {name=l24 lab=SHB}
C {lab_pin.sym} 1620 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l26 lab=VSS}
T {driver for the n gate} 1690 280 0 0 0.25 0.25 {}
