* whole circuit at gain 4: frames from 0 to 300 mV at FD in 25 mV steps
.param vdd=1.8 vddd=1.8 gain=4
.param qstep=0.22f
.param rsrc=1k tedge=2n
.param tpd=0.25u tframe=7u t1=2.55u frames=13
.param tstop={t1+frames*tframe}

.include spice/golden_column.spice
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* gain pin and PGA reference
vgain gaind 0 {gain > 3 ? vddd : 0}
rgain gaind gainp {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* pixel phases, one period per frame from t1
vrst rstd 0 pwl(0 {vdd} 1.3u {vdd} {1.3u+tedge} 0 {tframe-tedge} 0 {tframe} {vdd}) td={t1} r=0
vtg tgd 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tedge} 0 1.9u 0 {1.9u+tedge} {vdd} 2.3u {vdd} {2.3u+tedge} 0
+ {tframe-tedge} 0 {tframe} {vdd}) td={t1} r=0
vbp bpd 0 pwl(0 0 1u 0 {1u+tedge} {vdd} 2.9u {vdd} {2.9u+tedge} 0 {tframe} 0) td={t1} r=0
vs1 s1d 0 pwl(0 {vdd} 1u {vdd} {1u+tedge} 0 2.8u 0 {2.8u+tedge} {vdd} {tframe} {vdd}) td={t1} r=0
vs2 s2d 0 pwl(0 {vdd} 1u {vdd} {1u+tedge} 0 1.8u 0 {1.8u+tedge} {vdd}
+ 4.3u {vdd} {4.3u+tedge} 0 6.8u 0 {6.8u+tedge} {vdd} {tframe} {vdd}) td={t1} r=0
vsel seld 0 pwl(0 0 3u 0 {3u+tedge} {vdd} 6.8u {vdd} {6.8u+tedge} 0 {tframe} 0) td={t1} r=0
vint intd 0 pwl(0 0 0.5u 0 {0.5u+tedge} 1 1u 1 {1u+tedge} 0 {tframe} 0) td={t1} r=0
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* pinned photodiode: frame k integrates k charge steps in a reservoir, and
* the charge leaves FD through the transfer gate while TG is high
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f
bphoto 0 q i={qstep/0.5u*floor(max(time-t1, 0)/tframe)*v(intd)}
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

.csparam t1={t1} tframe={tframe} tstop={tstop} frames={frames}

.control
set wr_singlescale
set wr_vecnames
tran 2n $&tstop

* collect each frame's FD step and held output
let step = vector(frames)
let out = vector(frames)
let k = 0
while k < frames
  let t = t1 + k*tframe
  let tm = t + 1.75e-6
  meas tran fdr find v(fd) at=$&tm
  let tm = t + 2.75e-6
  meas tran fds find v(fd) at=$&tm
  let tm = t + 6.95e-6
  meas tran vo find v(vout) at=$&tm
  let step[k] = fdr - fds
  let out[k] = vo
  let k = k + 1
end
let dark = step[0]
setplot new
let fd_step = tran1.step - tran1.dark
let vout = tran1.out
setscale fd_step
wrdata linearity.dat fd_step vout
.endc
.end
