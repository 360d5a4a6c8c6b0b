v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {column current sink} -400 -600 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=COL}
C {ipin.sym} -300 20 0 0 {name=p2 lab=VBN}
C {ipin.sym} -300 40 0 0 {name=p3 lab=VBNC}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MCAS W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=COL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VBNC}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {cascode on VBNC at 2 um per uA, flat from COL = 0.2 V} 90 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MSRC W=10 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
T {5 uA from VBN at 2 um per uA} 90 80 0 0 0.25 0.25 {}
C {capa.sym} 800 0 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=MID}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
T {wire-load estimate} 830 -10 0 0 0.25 0.25 {}
