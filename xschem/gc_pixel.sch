v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc_pixel} -600 -520 0 0 0.5 0.5 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=FD}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VRST}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=RST}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=BP}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=S1_N}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=S2_N}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=SEL}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=COL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRST W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VRST}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=FD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {smallest lvt device: least kick on FD} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l5 lab=AMP}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=FD}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=BP}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {input device; 1 um length for matching and flat gain} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M2A W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=ls901 lab=M2MID}
C {lab_pin.sym} -20 800 0 0 {name=ls902 lab=VSS}
C {lab_pin.sym} 20 770 0 1 {name=ls903 lab=AMP}
C {lab_pin.sym} 20 800 0 1 {name=ls904 lab=AMP}
T {load: two parallel pairs of 0.42/1 in series, the W/L of one (2.4 below M1 sets A near 1.6) at four times its area for matching} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 800 0 0 {name=M2B W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 830 0 1 {name=ls905 lab=M2MID}
C {lab_pin.sym} 220 800 0 0 {name=ls906 lab=VSS}
C {lab_pin.sym} 260 770 0 1 {name=ls907 lab=AMP}
C {lab_pin.sym} 260 800 0 1 {name=ls908 lab=AMP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 800 0 0 {name=M2C W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 830 0 1 {name=ls909 lab=VSS}
C {lab_pin.sym} 460 800 0 0 {name=ls910 lab=VSS}
C {lab_pin.sym} 500 770 0 1 {name=ls911 lab=M2MID}
C {lab_pin.sym} 500 800 0 1 {name=ls912 lab=M2MID}
T {lower pair in its own well on M2MID: no body effect, so the stack keeps the reset level and the range near those of one device} 540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=M2D W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 830 0 1 {name=ls913 lab=VSS}
C {lab_pin.sym} 700 800 0 0 {name=ls914 lab=VSS}
C {lab_pin.sym} 740 770 0 1 {name=ls915 lab=M2MID}
C {lab_pin.sym} 740 800 0 1 {name=ls916 lab=M2MID}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MS1 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=CS}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=S1_N}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=AMP}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VDD}
T {minimum lvt switch: low injection, 20 ns at ss_cold} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MS2 W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MS1D W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l53 lab=AMP}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=CR}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=VDD}
T {always-off copy of S1 on C_R: equal junction and leakage on both hold nodes} 60 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=CR}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=S2_N}
C {lab_pin.sym} 420 170 0 1 {name=l19 lab=CS}
C {lab_pin.sym} 420 200 0 1 {name=l20 lab=VDD}
T {same as S1 so both hold nodes see equal junctions} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CS1 model=cap_mim_m3_1 W=6.93 L=6.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l21 lab=CS}
C {lab_pin.sym} 400 430 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=CS2 model=cap_mim_m3_1 W=6.93 L=6.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 0 {name=l49 lab=CS}
C {lab_pin.sym} 560 430 0 0 {name=l50 lab=VSS}
T {C_S, two 96 fF units on the diagonal of a cross-quad with C_R} 600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CR1 model=cap_mim_m3_1 W=6.93 L=6.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l23 lab=CR}
C {lab_pin.sym} 400 630 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=CR2 model=cap_mim_m3_1 W=6.93 L=6.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 570 0 0 {name=l51 lab=CR}
C {lab_pin.sym} 560 630 0 0 {name=l52 lab=VSS}
T {C_R, two units on the other diagonal, equal to C_S} 600 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=MSEL W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=SEL}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=SFD}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=VSS}
T {native: keeps the follower drain high at ss_cold} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 200 0 0 {name=MSF W=2 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=SFD}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=CR}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=COL}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=VSS}
T {native follower: low VGS; 0.9 um length keeps its gain flat over the swing} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 400 0 0 {name=MDUM W=0.5 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l33 lab=COL}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=CS}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=COL}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=VSS}
T {dummy gate on C_S balances the share; a quarter of MSF, whose gate rides on the column} 860 390 0 0 0.2 0.2 {}
