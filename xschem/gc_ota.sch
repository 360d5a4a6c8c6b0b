v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller OTA} -400 -600 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 20 0 0 {name=p2 lab=INN}
C {opin.sym} -400 40 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 60 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M3 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=N2}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=N2}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {lvt mirror in two 4 um fingers for the common centroid, low VSG keeps the pair saturated at ss_cold} 90 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M4 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 780 -300 0 0 {name=l6 lab=N2}
C {lab_pin.sym} 820 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l8 lab=VDD}
T {lvt mirror in two 4 um fingers for the common centroid, low VSG keeps the pair saturated at ss_cold} 890 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=N2}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {input pair, 4.5 uA each, wide for gm/Id and 1/f noise} 90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M1 W=20 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 820 -70 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=VSS}
T {input pair, 4.5 uA each, wide for gm/Id and 1/f noise} 890 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5 W=18 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 420 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l20 lab=VSS}
T {tail 9 uA from VBN, in two fingers: the gain-8 amplify loop settles in the track window at every corner} 490 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M6 W=40 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -270 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 1580 -300 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 1620 -330 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1620 -300 0 1 {name=l24 lab=VDD}
T {second stage, wide for gm at 12 uA} 1690 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M7 W=24 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1580 100 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 1620 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l28 lab=VSS}
T {12 uA load from VBN, in three fingers, swings down to 0.4 V} 1690 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -300 0 0 {name=RZ W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -330 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 2600 -270 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 2580 -300 0 0 {name=l31 lab=VSS}
T {about 15 kOhm, LHP zero near the reset crossover} 2640 -310 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -50 0 0 {name=CC model=cap_mim_m3_1 W=19.25 L=19.25 MF=4 spiceprefix=X}
C {lab_pin.sym} 2600 -80 0 0 {name=l32 lab=NC}
C {lab_pin.sym} 2600 -20 0 0 {name=l33 lab=OUT}
T {3 pF sets the GBW and the kT/C noise, as four units under the 30 um MIM limit} 2630 -60 0 0 0.25 0.25 {}
