* analog supply current over one readout row
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=2.55u tstop={t1+7u}

.include spice/golden_column.spice
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* power-down released early, so READY rises before the frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* gain pin and PGA reference
vgain gaind 0 {gain > 3 ? vddd : 0}
rgain gaind gainp {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* pixel phases of one frame from t1, its row from t1 + 3 us
vrst rstd 0 pwl(0 {vdd} {t1+1.3u} {vdd} {t1+1.3u+tedge} 0)
vtg tgd 0 pwl(0 {vdd} {t1+0.5u} {vdd} {t1+0.5u+tedge} 0 {t1+1.9u} 0 {t1+1.9u+tedge} {vdd}
+ {t1+2.3u} {vdd} {t1+2.3u+tedge} 0)
vbp bpd 0 pwl(0 0 {t1+1u} 0 {t1+1u+tedge} {vdd} {t1+2.9u} {vdd} {t1+2.9u+tedge} 0)
vs1 s1d 0 pwl(0 {vdd} {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+2.8u} 0 {t1+2.8u+tedge} {vdd})
vs2 s2d 0 pwl(0 {vdd} {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+1.8u} 0 {t1+1.8u+tedge} {vdd}
+ {t1+4.3u} {vdd} {t1+4.3u+tedge} 0 {t1+6.8u} 0 {t1+6.8u+tedge} {vdd})
vsel seld 0 pwl(0 0 {t1+3u} 0 {t1+3u+tedge} {vdd} {t1+6.8u} {vdd} {t1+6.8u+tedge} 0)
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* pinned photodiode with a 100 mV frame
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f
iphoto 0 q pwl(0 0 {t1+0.5u} 0 {t1+0.5u+tedge} {qsig/0.5u} {t1+1u} {qsig/0.5u} {t1+1u+tedge} 0)
cq q 0 1p
btransfer ppd 0 i={50u*v(q)*v(tgd)/vdd}
bdrain q 0 i={50u*v(q)*v(tgd)/vdd}

* macro, with the 2 pF column line and the output's next stage
xdut vdd vddd 0 fd rst bp s1n s2n sel clk pd gainp vref col vout ready golden_column
ccol col 0 2p
xcolsel vout 0 bus 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbus bus 0 1p
rbus bus busd 100k
vbus busd 0 0.9

.csparam t1={t1} tstop={tstop}

.control
tran 2n $&tstop

* average over the 4 us row that SEL opens
let from = t1 + 3e-6
let to = t1 + 7e-6
meas tran idd avg i(vdd) from=$&from to=$&to
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
