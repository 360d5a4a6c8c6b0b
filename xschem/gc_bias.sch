v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc_bias} -400 -700 0 0 0.6 0.6 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=PD}
C {opin.sym} -400 -540 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VBNC}
C {opin.sym} -400 -500 0 0 {name=p6 lab=VRST}
C {opin.sym} -400 -480 0 0 {name=p7 lab=REP}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=SENSE}
T {Reference} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MREFP1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=nmos_gate}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pmos_gate}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {8/4: long L for output resistance, large area for low flicker noise} 190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MREFP2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=pmos_gate}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=pmos_gate}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {diode, same as MREFP1} 190 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MREFN1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=nmos_gate}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=nmos_gate}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {unit device at 4/4, 1 uA at tt} 190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MREFN2 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=pmos_gate}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=nmos_gate}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=res_top}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
T {four units, K = 4, same L as the unit} 190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=RREF W=0.69 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l17 lab=res_top}
C {lab_pin.sym} 0 590 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 560 0 0 {name=l19 lab=VSS}
T {66 kOhm sets 1 uA at tt} 190 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 670 0 1 {name=l20 lab=pmos_gate}
C {lab_pin.sym} 0 730 0 1 {name=l21 lab=VSS}
T {wire-load estimate} 190 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 840 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 0 810 0 1 {name=l22 lab=nmos_gate}
C {lab_pin.sym} 0 870 0 1 {name=l23 lab=VSS}
T {wire-load estimate} 190 820 0 0 0.2 0.2 {}
T {Start-up} 560 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MSTARTEN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=start_pullup}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=PD}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=VDD}
T {opens the pull-up in power-down} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MSTARTUP W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l28 lab=start_gate}
C {lab_pin.sym} 580 140 0 0 {name=l29 lab=nmos_gate}
C {lab_pin.sym} 620 110 0 1 {name=l30 lab=start_pullup}
C {lab_pin.sym} 620 140 0 1 {name=l31 lab=VDD}
T {L = 8, fades as nmos_gate rises} 790 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MSTARTDN W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l32 lab=start_gate}
C {lab_pin.sym} 580 280 0 0 {name=l33 lab=nmos_gate}
C {lab_pin.sym} 620 310 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 620 280 0 1 {name=l35 lab=VSS}
T {eight units, beats the pull-up once running} 790 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MSTART W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l36 lab=pmos_gate}
C {lab_pin.sym} 580 420 0 0 {name=l37 lab=start_gate}
C {lab_pin.sym} 620 450 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 420 0 1 {name=l39 lab=VSS}
T {small, only pulls pmos_gate down} 790 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MSTARTPD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l40 lab=start_gate}
C {lab_pin.sym} 580 560 0 0 {name=l41 lab=PD}
C {lab_pin.sym} 620 590 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 560 0 1 {name=l43 lab=VSS}
T {minimum, holds start_gate low in power-down} 790 540 0 0 0.2 0.2 {}
T {Power-down} 1160 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MINVP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l44 lab=pd_n}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=PD}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l47 lab=VDD}
T {L = 1 to cut leakage in power-down} 1390 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l48 lab=pd_n}
C {lab_pin.sym} 1180 140 0 0 {name=l49 lab=PD}
C {lab_pin.sym} 1220 170 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1220 140 0 1 {name=l51 lab=VSS}
T {minimum} 1390 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MPDP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l52 lab=pmos_gate}
C {lab_pin.sym} 1180 280 0 0 {name=l53 lab=pd_n}
C {lab_pin.sym} 1220 250 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 280 0 1 {name=l55 lab=VDD}
T {minimum, static switch} 1390 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l56 lab=nmos_gate}
C {lab_pin.sym} 1180 420 0 0 {name=l57 lab=PD}
C {lab_pin.sym} 1220 450 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1220 420 0 1 {name=l59 lab=VSS}
T {minimum, static switch} 1390 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MPDBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 1180 560 0 0 {name=l61 lab=PD}
C {lab_pin.sym} 1220 590 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l63 lab=VSS}
T {minimum, static switch} 1390 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MPDBNC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l64 lab=VBNC}
C {lab_pin.sym} 1180 700 0 0 {name=l65 lab=PD}
C {lab_pin.sym} 1220 730 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l67 lab=VSS}
T {minimum, static switch} 1390 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MPDRST W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l68 lab=VRST}
C {lab_pin.sym} 1180 840 0 0 {name=l69 lab=PD}
C {lab_pin.sym} 1220 870 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 840 0 1 {name=l71 lab=VSS}
T {minimum, static switch} 1390 820 0 0 0.2 0.2 {}
T {Mirrors} 1760 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MBNP W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l72 lab=VBN}
C {lab_pin.sym} 1780 0 0 0 {name=l73 lab=pmos_gate}
C {lab_pin.sym} 1820 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l75 lab=VDD}
T {copy of MREFP2, 1 uA} 1990 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MBNN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 110 0 1 {name=l76 lab=VBN}
C {lab_pin.sym} 1780 140 0 0 {name=l77 lab=VBN}
C {lab_pin.sym} 1820 170 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1820 140 0 1 {name=l79 lab=VSS}
T {VBN diode, W = 2, L = 2 at 1 uA} 1990 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 280 0 0 {name=MBNCP W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=l80 lab=VBNC}
C {lab_pin.sym} 1780 280 0 0 {name=l81 lab=pmos_gate}
C {lab_pin.sym} 1820 250 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1820 280 0 1 {name=l83 lab=VDD}
T {copy of MREFP2, 1 uA} 1990 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=MBNCN W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 1 {name=l84 lab=VBNC}
C {lab_pin.sym} 1780 420 0 0 {name=l85 lab=VBNC}
C {lab_pin.sym} 1820 450 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1820 420 0 1 {name=l87 lab=VSS}
T {VBNC diode, W = 0.5, L = 2 at 1 uA} 1990 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=MAMPP W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l88 lab=vamp0}
C {lab_pin.sym} 1780 560 0 0 {name=l89 lab=pmos_gate}
C {lab_pin.sym} 1820 530 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1820 560 0 1 {name=l91 lab=VDD}
T {W sets I_AMP0, 4 x 0.5 uA at tt: the RST kick adds the rest} 1990 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 700 0 0 {name=MAMPREF1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=ls901 lab=ampref_mid}
C {lab_pin.sym} 1780 700 0 0 {name=ls902 lab=VSS}
C {lab_pin.sym} 1820 670 0 1 {name=ls903 lab=vamp0}
C {lab_pin.sym} 1820 700 0 1 {name=ls904 lab=vamp0}
T {V_AMP0 reference, one of four copies of the pixel's M2 stack, averaged} 1860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 700 0 0 {name=MAMPREF2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 730 0 1 {name=ls905 lab=ampref_mid}
C {lab_pin.sym} 2020 700 0 0 {name=ls906 lab=VSS}
C {lab_pin.sym} 2060 670 0 1 {name=ls907 lab=vamp0}
C {lab_pin.sym} 2060 700 0 1 {name=ls908 lab=vamp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 700 0 0 {name=MAMPREF3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2300 730 0 1 {name=ls909 lab=VSS}
C {lab_pin.sym} 2260 700 0 0 {name=ls910 lab=VSS}
C {lab_pin.sym} 2300 670 0 1 {name=ls911 lab=ampref_mid}
C {lab_pin.sym} 2300 700 0 1 {name=ls912 lab=ampref_mid}
T {lower pair of the copy in its own well, as in the pixel} 2340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 700 0 0 {name=MAMPREF4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 730 0 1 {name=ls913 lab=VSS}
C {lab_pin.sym} 2500 700 0 0 {name=ls914 lab=VSS}
C {lab_pin.sym} 2540 670 0 1 {name=ls915 lab=ampref_mid}
C {lab_pin.sym} 2540 700 0 1 {name=ls916 lab=ampref_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3133 -2300 0 0 {name=MAMPREFB1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3153 -2270 0 1 {name=ls917 lab=amprefb_mid}
C {lab_pin.sym} 3113 -2300 0 0 {name=ls918 lab=VSS}
C {lab_pin.sym} 3153 -2330 0 1 {name=ls919 lab=vamp0}
C {lab_pin.sym} 3153 -2300 0 1 {name=ls920 lab=vamp0}
T {V_AMP0 reference, copy of the pixel's M2 stack} 3193 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3373 -2300 0 0 {name=MAMPREFB2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3393 -2270 0 1 {name=ls921 lab=amprefb_mid}
C {lab_pin.sym} 3353 -2300 0 0 {name=ls922 lab=VSS}
C {lab_pin.sym} 3393 -2330 0 1 {name=ls923 lab=vamp0}
C {lab_pin.sym} 3393 -2300 0 1 {name=ls924 lab=vamp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3613 -2300 0 0 {name=MAMPREFB3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3633 -2270 0 1 {name=ls925 lab=VSS}
C {lab_pin.sym} 3593 -2300 0 0 {name=ls926 lab=VSS}
C {lab_pin.sym} 3633 -2330 0 1 {name=ls927 lab=amprefb_mid}
C {lab_pin.sym} 3633 -2300 0 1 {name=ls928 lab=amprefb_mid}
T {lower pair in its own well} 3673 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3853 -2300 0 0 {name=MAMPREFB4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3873 -2270 0 1 {name=ls929 lab=VSS}
C {lab_pin.sym} 3833 -2300 0 0 {name=ls930 lab=VSS}
C {lab_pin.sym} 3873 -2330 0 1 {name=ls931 lab=amprefb_mid}
C {lab_pin.sym} 3873 -2300 0 1 {name=ls932 lab=amprefb_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4466 -2300 0 0 {name=MAMPREFC1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4486 -2270 0 1 {name=ls933 lab=amprefc_mid}
C {lab_pin.sym} 4446 -2300 0 0 {name=ls934 lab=VSS}
C {lab_pin.sym} 4486 -2330 0 1 {name=ls935 lab=vamp0}
C {lab_pin.sym} 4486 -2300 0 1 {name=ls936 lab=vamp0}
T {V_AMP0 reference, copy of the pixel's M2 stack} 4526 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4706 -2300 0 0 {name=MAMPREFC2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4726 -2270 0 1 {name=ls937 lab=amprefc_mid}
C {lab_pin.sym} 4686 -2300 0 0 {name=ls938 lab=VSS}
C {lab_pin.sym} 4726 -2330 0 1 {name=ls939 lab=vamp0}
C {lab_pin.sym} 4726 -2300 0 1 {name=ls940 lab=vamp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4946 -2300 0 0 {name=MAMPREFC3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4966 -2270 0 1 {name=ls941 lab=VSS}
C {lab_pin.sym} 4926 -2300 0 0 {name=ls942 lab=VSS}
C {lab_pin.sym} 4966 -2330 0 1 {name=ls943 lab=amprefc_mid}
C {lab_pin.sym} 4966 -2300 0 1 {name=ls944 lab=amprefc_mid}
T {lower pair in its own well} 5006 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5186 -2300 0 0 {name=MAMPREFC4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5206 -2270 0 1 {name=ls945 lab=VSS}
C {lab_pin.sym} 5166 -2300 0 0 {name=ls946 lab=VSS}
C {lab_pin.sym} 5206 -2330 0 1 {name=ls947 lab=amprefc_mid}
C {lab_pin.sym} 5206 -2300 0 1 {name=ls948 lab=amprefc_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5799 -2300 0 0 {name=MAMPREFD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5819 -2270 0 1 {name=ls949 lab=amprefd_mid}
C {lab_pin.sym} 5779 -2300 0 0 {name=ls950 lab=VSS}
C {lab_pin.sym} 5819 -2330 0 1 {name=ls951 lab=vamp0}
C {lab_pin.sym} 5819 -2300 0 1 {name=ls952 lab=vamp0}
T {V_AMP0 reference, copy of the pixel's M2 stack} 5859 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6039 -2300 0 0 {name=MAMPREFD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6059 -2270 0 1 {name=ls953 lab=amprefd_mid}
C {lab_pin.sym} 6019 -2300 0 0 {name=ls954 lab=VSS}
C {lab_pin.sym} 6059 -2330 0 1 {name=ls955 lab=vamp0}
C {lab_pin.sym} 6059 -2300 0 1 {name=ls956 lab=vamp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6279 -2300 0 0 {name=MAMPREFD3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6299 -2270 0 1 {name=ls957 lab=VSS}
C {lab_pin.sym} 6259 -2300 0 0 {name=ls958 lab=VSS}
C {lab_pin.sym} 6299 -2330 0 1 {name=ls959 lab=amprefd_mid}
C {lab_pin.sym} 6299 -2300 0 1 {name=ls960 lab=amprefd_mid}
T {lower pair in its own well} 6339 -2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6519 -2300 0 0 {name=MAMPREFD4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6539 -2270 0 1 {name=ls961 lab=VSS}
C {lab_pin.sym} 6499 -2300 0 0 {name=ls962 lab=VSS}
C {lab_pin.sym} 6539 -2330 0 1 {name=ls963 lab=amprefd_mid}
C {lab_pin.sym} 6539 -2300 0 1 {name=ls964 lab=amprefd_mid}
C {devices/capa.sym} 1800 -2160 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 1800 -2190 0 1 {name=l96 lab=vamp0}
C {lab_pin.sym} 1800 -2130 0 1 {name=l97 lab=VSS}
T {wire-load estimate} 1990 820 0 0 0.2 0.2 {}
T {Replica} 2360 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MREP1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l98 lab=REP}
C {lab_pin.sym} 2380 0 0 0 {name=l99 lab=VRST}
C {lab_pin.sym} 2420 -30 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l101 lab=VDD}
T {copy of M1, four averaged for matching} 2590 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3733 -3000 0 0 {name=MREP1B W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of M1, one of four averaged for matching} 3793 -3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 3753 -2970 0 1 {name=lr1 lab=REP}
C {lab_pin.sym} 3713 -3000 0 0 {name=lr2 lab=VRST}
C {lab_pin.sym} 3753 -3030 0 1 {name=lr3 lab=VDD}
C {lab_pin.sym} 3753 -3000 0 1 {name=lr4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5066 -3000 0 0 {name=MREP1C W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of M1, one of four averaged for matching} 5126 -3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 5086 -2970 0 1 {name=lr5 lab=REP}
C {lab_pin.sym} 5046 -3000 0 0 {name=lr6 lab=VRST}
C {lab_pin.sym} 5086 -3030 0 1 {name=lr7 lab=VDD}
C {lab_pin.sym} 5086 -3000 0 1 {name=lr8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6399 -3000 0 0 {name=MREP1D W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {copy of M1, one of four averaged for matching} 6459 -3020 0 0 0.2 0.2 {}
C {lab_pin.sym} 6419 -2970 0 1 {name=lr9 lab=REP}
C {lab_pin.sym} 6379 -3000 0 0 {name=lr10 lab=VRST}
C {lab_pin.sym} 6419 -3030 0 1 {name=lr11 lab=VDD}
C {lab_pin.sym} 6419 -3000 0 1 {name=lr12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 140 0 0 {name=MREP21 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=ls965 lab=rep2_mid}
C {lab_pin.sym} 2380 140 0 0 {name=ls966 lab=VSS}
C {lab_pin.sym} 2420 110 0 1 {name=ls967 lab=REP}
C {lab_pin.sym} 2420 140 0 1 {name=ls968 lab=REP}
T {replica load, one of four copies of the pixel's M2 stack, averaged} 2460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2640 140 0 0 {name=MREP22 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2660 170 0 1 {name=ls969 lab=rep2_mid}
C {lab_pin.sym} 2620 140 0 0 {name=ls970 lab=VSS}
C {lab_pin.sym} 2660 110 0 1 {name=ls971 lab=REP}
C {lab_pin.sym} 2660 140 0 1 {name=ls972 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 140 0 0 {name=MREP23 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 170 0 1 {name=ls973 lab=replica_drain}
C {lab_pin.sym} 2860 140 0 0 {name=ls974 lab=VSS}
C {lab_pin.sym} 2900 110 0 1 {name=ls975 lab=rep2_mid}
C {lab_pin.sym} 2900 140 0 1 {name=ls976 lab=rep2_mid}
T {lower pair of the copy in its own well, as in the pixel} 2940 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 140 0 0 {name=MREP24 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3140 170 0 1 {name=ls977 lab=replica_drain}
C {lab_pin.sym} 3100 140 0 0 {name=ls978 lab=VSS}
C {lab_pin.sym} 3140 110 0 1 {name=ls979 lab=rep2_mid}
C {lab_pin.sym} 3140 140 0 1 {name=ls980 lab=rep2_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3733 -2860 0 0 {name=MREP2B1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3753 -2830 0 1 {name=ls981 lab=rep2b_mid}
C {lab_pin.sym} 3713 -2860 0 0 {name=ls982 lab=VSS}
C {lab_pin.sym} 3753 -2890 0 1 {name=ls983 lab=REP}
C {lab_pin.sym} 3753 -2860 0 1 {name=ls984 lab=REP}
T {replica load, copy of the pixel's M2 stack} 3793 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3973 -2860 0 0 {name=MREP2B2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3993 -2830 0 1 {name=ls985 lab=rep2b_mid}
C {lab_pin.sym} 3953 -2860 0 0 {name=ls986 lab=VSS}
C {lab_pin.sym} 3993 -2890 0 1 {name=ls987 lab=REP}
C {lab_pin.sym} 3993 -2860 0 1 {name=ls988 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4213 -2860 0 0 {name=MREP2B3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4233 -2830 0 1 {name=ls989 lab=replica_drain}
C {lab_pin.sym} 4193 -2860 0 0 {name=ls990 lab=VSS}
C {lab_pin.sym} 4233 -2890 0 1 {name=ls991 lab=rep2b_mid}
C {lab_pin.sym} 4233 -2860 0 1 {name=ls992 lab=rep2b_mid}
T {lower pair in its own well} 4273 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4453 -2860 0 0 {name=MREP2B4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4473 -2830 0 1 {name=ls993 lab=replica_drain}
C {lab_pin.sym} 4433 -2860 0 0 {name=ls994 lab=VSS}
C {lab_pin.sym} 4473 -2890 0 1 {name=ls995 lab=rep2b_mid}
C {lab_pin.sym} 4473 -2860 0 1 {name=ls996 lab=rep2b_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5066 -2860 0 0 {name=MREP2C1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5086 -2830 0 1 {name=ls997 lab=rep2c_mid}
C {lab_pin.sym} 5046 -2860 0 0 {name=ls998 lab=VSS}
C {lab_pin.sym} 5086 -2890 0 1 {name=ls999 lab=REP}
C {lab_pin.sym} 5086 -2860 0 1 {name=ls1000 lab=REP}
T {replica load, copy of the pixel's M2 stack} 5126 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5306 -2860 0 0 {name=MREP2C2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5326 -2830 0 1 {name=ls1001 lab=rep2c_mid}
C {lab_pin.sym} 5286 -2860 0 0 {name=ls1002 lab=VSS}
C {lab_pin.sym} 5326 -2890 0 1 {name=ls1003 lab=REP}
C {lab_pin.sym} 5326 -2860 0 1 {name=ls1004 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5546 -2860 0 0 {name=MREP2C3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5566 -2830 0 1 {name=ls1005 lab=replica_drain}
C {lab_pin.sym} 5526 -2860 0 0 {name=ls1006 lab=VSS}
C {lab_pin.sym} 5566 -2890 0 1 {name=ls1007 lab=rep2c_mid}
C {lab_pin.sym} 5566 -2860 0 1 {name=ls1008 lab=rep2c_mid}
T {lower pair in its own well} 5606 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5786 -2860 0 0 {name=MREP2C4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5806 -2830 0 1 {name=ls1009 lab=replica_drain}
C {lab_pin.sym} 5766 -2860 0 0 {name=ls1010 lab=VSS}
C {lab_pin.sym} 5806 -2890 0 1 {name=ls1011 lab=rep2c_mid}
C {lab_pin.sym} 5806 -2860 0 1 {name=ls1012 lab=rep2c_mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6399 -2860 0 0 {name=MREP2D1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6419 -2830 0 1 {name=ls1013 lab=rep2d_mid}
C {lab_pin.sym} 6379 -2860 0 0 {name=ls1014 lab=VSS}
C {lab_pin.sym} 6419 -2890 0 1 {name=ls1015 lab=REP}
C {lab_pin.sym} 6419 -2860 0 1 {name=ls1016 lab=REP}
T {replica load, copy of the pixel's M2 stack} 6459 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6639 -2860 0 0 {name=MREP2D2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6659 -2830 0 1 {name=ls1017 lab=rep2d_mid}
C {lab_pin.sym} 6619 -2860 0 0 {name=ls1018 lab=VSS}
C {lab_pin.sym} 6659 -2890 0 1 {name=ls1019 lab=REP}
C {lab_pin.sym} 6659 -2860 0 1 {name=ls1020 lab=REP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6879 -2860 0 0 {name=MREP2D3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6899 -2830 0 1 {name=ls1021 lab=replica_drain}
C {lab_pin.sym} 6859 -2860 0 0 {name=ls1022 lab=VSS}
C {lab_pin.sym} 6899 -2890 0 1 {name=ls1023 lab=rep2d_mid}
C {lab_pin.sym} 6899 -2860 0 1 {name=ls1024 lab=rep2d_mid}
T {lower pair in its own well} 6939 -2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7119 -2860 0 0 {name=MREP2D4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7139 -2830 0 1 {name=ls1025 lab=replica_drain}
C {lab_pin.sym} 7099 -2860 0 0 {name=ls1026 lab=VSS}
C {lab_pin.sym} 7139 -2890 0 1 {name=ls1027 lab=rep2d_mid}
C {lab_pin.sym} 7139 -2860 0 1 {name=ls1028 lab=rep2d_mid}
C {sky130_fd_pr/nfet_01v8.sym} 2400 280 0 0 {name=MREPSW W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l106 lab=replica_drain}
C {lab_pin.sym} 2380 280 0 0 {name=l107 lab=pd_n}
C {lab_pin.sym} 2420 310 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 2420 280 0 1 {name=l109 lab=VSS}
T {about 2 mV drop, off in power-down} 2590 260 0 0 0.2 0.2 {}
T {Servo} 2960 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MTAIL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l110 lab=ota_tail}
C {lab_pin.sym} 2980 0 0 0 {name=l111 lab=VBN}
C {lab_pin.sym} 3020 30 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l113 lab=VSS}
T {two units, 2 uA from VBN} 3190 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3000 140 0 0 {name=MINP W=4 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3020 110 0 1 {name=l114 lab=ota_left}
C {lab_pin.sym} 2980 140 0 0 {name=l115 lab=SENSE}
C {lab_pin.sym} 3020 170 0 1 {name=l116 lab=ota_tail}
C {lab_pin.sym} 3020 140 0 1 {name=l117 lab=VSS}
T {native, input down to 0.35 V} 3190 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3000 280 0 0 {name=MINN W=4 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3020 250 0 1 {name=l118 lab=ota_right}
C {lab_pin.sym} 2980 280 0 0 {name=l119 lab=vamp0}
C {lab_pin.sym} 3020 310 0 1 {name=l120 lab=ota_tail}
C {lab_pin.sym} 3020 280 0 1 {name=l121 lab=VSS}
T {native, input down to 0.35 V} 3190 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 420 0 0 {name=MLOADL W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l122 lab=ota_left}
C {lab_pin.sym} 2980 420 0 0 {name=l123 lab=ota_left}
C {lab_pin.sym} 3020 390 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 3020 420 0 1 {name=l125 lab=VDD}
T {lvt keeps the pair saturated at ss_cold} 3190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 560 0 0 {name=MLOADR W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 590 0 1 {name=l126 lab=ota_right}
C {lab_pin.sym} 2980 560 0 0 {name=l127 lab=ota_right}
C {lab_pin.sym} 3020 530 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 3020 560 0 1 {name=l129 lab=VDD}
T {lvt keeps the pair saturated at ss_cold} 3190 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 700 0 0 {name=MOUTP W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l130 lab=VRST}
C {lab_pin.sym} 2980 700 0 0 {name=l131 lab=ota_left}
C {lab_pin.sym} 3020 670 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 3020 700 0 1 {name=l133 lab=VDD}
T {1:1, L = 2 for low offset} 3190 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 840 0 0 {name=MMIRP W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l134 lab=ota_mirror}
C {lab_pin.sym} 2980 840 0 0 {name=l135 lab=ota_right}
C {lab_pin.sym} 3020 810 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 3020 840 0 1 {name=l137 lab=VDD}
T {1:1, L = 2 for low offset} 3190 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 980 0 0 {name=MMIRN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 950 0 1 {name=l138 lab=ota_mirror}
C {lab_pin.sym} 2980 980 0 0 {name=l139 lab=ota_mirror}
C {lab_pin.sym} 3020 1010 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 3020 980 0 1 {name=l141 lab=VSS}
T {L = 2 for low offset} 3190 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MOUTN W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 1 {name=l142 lab=VRST}
C {lab_pin.sym} 2980 1120 0 0 {name=l143 lab=ota_mirror}
C {lab_pin.sym} 3020 1150 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 3020 1120 0 1 {name=l145 lab=VSS}
T {L = 2 for low offset} 3190 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 1260 0 0 {name=CRST model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 1230 0 1 {name=l146 lab=VRST}
C {lab_pin.sym} 3000 1290 0 1 {name=l147 lab=VSS}
T {0.9 pF dominant pole, 69 deg at ff_hot} 3190 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CBN model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=lf1 lab=VBN}
C {lab_pin.sym} 1600 1130 0 0 {name=lf2 lab=VSS}
T {1.3 pF: band-limits the mirror noise that the sink turns into column noise} 1640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1300 0 0 {name=CBNC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=lf3 lab=VBNC}
C {lab_pin.sym} 1600 1330 0 0 {name=lf4 lab=VSS}
T {0.5 pF: the same for the cascode gate} 1640 1290 0 0 0.2 0.2 {}
