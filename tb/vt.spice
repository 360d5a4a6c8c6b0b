* device thresholds
.param vdd=1.8
.param iref=100n

vsup vp 0 {vdd}

* nmos flavours, drain tied to gate
in1 vp d1 {iref*2}
xn1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
in2 vp d2 {iref*2}
xn2 d2 d2 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
in3 vp d3 {iref*2/0.6}
xn3 d3 d3 0 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos flavours, bulk at source
ip1 p1 0 {iref*2}
xp1 p1 p1 vp vp sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ip2 p2 0 {iref*2}
xp2 p2 p2 vp vp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vt_nfet = 1000*v(d1)
let vt_nfet_lvt = 1000*v(d2)
let vt_nfet_nvt = 1000*v(d3)
let vt_pfet = 1000*(v(vp)-v(p1))
let vt_pfet_lvt = 1000*(v(vp)-v(p2))
echo "vt_nfet_mv = $&vt_nfet"
echo "vt_nfet_lvt_mv = $&vt_nfet_lvt"
echo "vt_nfet_nvt_mv = $&vt_nfet_nvt"
echo "vt_pfet_mv = $&vt_pfet"
echo "vt_pfet_lvt_mv = $&vt_pfet_lvt"
.endc
.end
