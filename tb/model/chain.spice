* model: whole circuit, a dark and a 100 mV frame
.include "%header"
.include "%cells"
.option num_threads=1

.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u tframe=7u
.param t1=2.55u t2={t1+tframe} tstop={t2+tframe}

.include "%root/spice/golden_column.spice"
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["./gc_ctrl.vvp"]

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* gain code and PGA reference
vgain0 gain0d 0 %gain0_pin
rgain0 gain0d gain0 {rsrc}
vgain1 gain1d 0 %gain1_pin
rgain1 gain1d gain1 {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* pixel phases of a dark and a bright frame, each from its frame start t1 or t2
vrst rstd 0 pwl(0 {vdd}
+ {t1+1.3u} {vdd} {t1+1.3u+tedge} 0 {t1+2.85u} 0 {t1+2.85u+tedge} {vdd}
+ {t2+1.3u} {vdd} {t2+1.3u+tedge} 0 {t2+2.85u} 0 {t2+2.85u+tedge} {vdd})
vtg tgd 0 pwl(0 {vdd}
+ {t1+0.5u} {vdd} {t1+0.5u+tedge} 0 {t1+1.9u} 0 {t1+1.9u+tedge} {vdd} {t1+2.3u} {vdd} {t1+2.3u+tedge} 0
+ {t2} 0 {t2+tedge} {vdd}
+ {t2+0.5u} {vdd} {t2+0.5u+tedge} 0 {t2+1.9u} 0 {t2+1.9u+tedge} {vdd} {t2+2.3u} {vdd} {t2+2.3u+tedge} 0)
vbp bpd 0 pwl(0 0
+ {t1+1u} 0 {t1+1u+tedge} {vdd} {t1+2.9u} {vdd} {t1+2.9u+tedge} 0
+ {t2+1u} 0 {t2+1u+tedge} {vdd} {t2+2.9u} {vdd} {t2+2.9u+tedge} 0)
vs1 s1d 0 pwl(0 {vdd}
+ {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+2.8u} 0 {t1+2.8u+tedge} {vdd}
+ {t2+1u} {vdd} {t2+1u+tedge} 0 {t2+2.8u} 0 {t2+2.8u+tedge} {vdd})
vs2 s2d 0 pwl(0 {vdd}
+ {t1+1u} {vdd} {t1+1u+tedge} 0 {t1+1.8u} 0 {t1+1.8u+tedge} {vdd}
+ {t1+4.3u} {vdd} {t1+4.3u+tedge} 0 {t1+6.8u} 0 {t1+6.8u+tedge} {vdd}
+ {t2+1u} {vdd} {t2+1u+tedge} 0 {t2+1.8u} 0 {t2+1.8u+tedge} {vdd}
+ {t2+4.3u} {vdd} {t2+4.3u+tedge} 0 {t2+6.8u} 0 {t2+6.8u+tedge} {vdd})
vsel seld 0 pwl(0 0
+ {t1+3u} 0 {t1+3u+tedge} {vdd} {t1+6.8u} {vdd} {t1+6.8u+tedge} 0
+ {t2+3u} 0 {t2+3u+tedge} {vdd} {t2+6.8u} {vdd} {t2+6.8u+tedge} 0)
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* pinned photodiode: charge integrated in a reservoir and moved out of FD
* through the transfer gate while TG is high, so the transfer is complete
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f
iphoto 0 q pwl(0 0 {t2+0.5u} 0 {t2+0.5u+tedge} {qsig/0.5u} {t2+1u} {qsig/0.5u} {t2+1u+tedge} 0)
cq q 0 1p
btransfer ppd 0 i={50u*v(q)*v(tgd)/vdd}
bdrain q 0 i={50u*v(q)*v(tgd)/vdd}

* macro, with the 2 pF column line and the output's next stage
xdut vdd vddd 0 fd rst bp s1n s2n sel clk pd gain0 gain1 vref col vout ready sh golden_column
ccol col 0 2p

* column ADC input on its own supply, outside the macro's current
.include "%root/tb/common/adc_input.spice"
vadc vadc 0 {vdd}
xadc vout sh vadc 0 adc_input

.csparam t1={t1} t2={t2} tstop={tstop}

.control
tran 2n $&tstop

* FD levels and outputs of both frames
let tm = t1 + 1.75e-6
meas tran fdr1 find v(fd) at=$&tm
let tm = t1 + 2.75e-6
meas tran fds1 find v(fd) at=$&tm
let tm = t1 + 6.95e-6
meas tran out1 find v(vout) at=$&tm
let tm = t2 + 1.75e-6
meas tran fdr2 find v(fd) at=$&tm
let tm = t2 + 2.75e-6
meas tran fds2 find v(fd) at=$&tm
let tm = t2 + 6.95e-6
meas tran out2 find v(vout) at=$&tm

* CDS steps of the bright frame over the dark one
let step = (fdr2 - fds2) - (fdr1 - fds1)
let out_step = out1 - out2
echo "fd_step = $&step"
echo "out_step = $&out_step"
echo "fd_reset_frame = $&fdr2"
.endc
.end
