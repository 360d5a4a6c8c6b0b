* whole circuit at gain 4: first CDS after power-down release against a settled one
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u
.param ta=2.25u tb={ta+7u} tc={tb+7u} td={tc+12u} tstop={td+12u}

.include spice/golden_column.spice
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]

* Frame A starts as READY rises, 2 us after PD release, and frame B is its
* settled twin. Frame C is captured, held through 3 us of power-down, and
* read 2 us after release; frame D is held as long with the column awake.

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* power-down at start and during frame C's hold
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0
+ {tc+3u} 0 {tc+3u+tedge} {vddd} {tc+6u} {vddd} {tc+6u+tedge} 0)
rpd pdd pd {rsrc}

* gain pin and PGA reference
vgain gaind 0 {gain > 3 ? vddd : 0}
rgain gaind gainp {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* global phases of the four frames
vrst rstd 0 pwl(0 {vdd}
+ {ta+1.3u} {vdd} {ta+1.3u+tedge} 0 {tb} 0 {tb+tedge} {vdd}
+ {tb+1.3u} {vdd} {tb+1.3u+tedge} 0 {tc} 0 {tc+tedge} {vdd}
+ {tc+1.3u} {vdd} {tc+1.3u+tedge} 0 {td} 0 {td+tedge} {vdd}
+ {td+1.3u} {vdd} {td+1.3u+tedge} 0)
vtg tgd 0 pwl(0 {vdd}
+ {ta+0.5u} {vdd} {ta+0.5u+tedge} 0 {ta+1.9u} 0 {ta+1.9u+tedge} {vdd} {ta+2.3u} {vdd} {ta+2.3u+tedge} 0
+ {tb} 0 {tb+tedge} {vdd}
+ {tb+0.5u} {vdd} {tb+0.5u+tedge} 0 {tb+1.9u} 0 {tb+1.9u+tedge} {vdd} {tb+2.3u} {vdd} {tb+2.3u+tedge} 0
+ {tc} 0 {tc+tedge} {vdd}
+ {tc+0.5u} {vdd} {tc+0.5u+tedge} 0 {tc+1.9u} 0 {tc+1.9u+tedge} {vdd} {tc+2.3u} {vdd} {tc+2.3u+tedge} 0
+ {td} 0 {td+tedge} {vdd}
+ {td+0.5u} {vdd} {td+0.5u+tedge} 0 {td+1.9u} 0 {td+1.9u+tedge} {vdd} {td+2.3u} {vdd} {td+2.3u+tedge} 0)
vbp bpd 0 pwl(0 0
+ {ta+1u} 0 {ta+1u+tedge} {vdd} {ta+2.9u} {vdd} {ta+2.9u+tedge} 0
+ {tb+1u} 0 {tb+1u+tedge} {vdd} {tb+2.9u} {vdd} {tb+2.9u+tedge} 0
+ {tc+1u} 0 {tc+1u+tedge} {vdd} {tc+2.9u} {vdd} {tc+2.9u+tedge} 0
+ {td+1u} 0 {td+1u+tedge} {vdd} {td+2.9u} {vdd} {td+2.9u+tedge} 0)
vs1 s1d 0 pwl(0 {vdd}
+ {ta+1u} {vdd} {ta+1u+tedge} 0 {ta+2.8u} 0 {ta+2.8u+tedge} {vdd}
+ {tb+1u} {vdd} {tb+1u+tedge} 0 {tb+2.8u} 0 {tb+2.8u+tedge} {vdd}
+ {tc+1u} {vdd} {tc+1u+tedge} 0 {tc+2.8u} 0 {tc+2.8u+tedge} {vdd}
+ {td+1u} {vdd} {td+1u+tedge} 0 {td+2.8u} 0 {td+2.8u+tedge} {vdd})

* row phases: 3 us after frame start for A and B, 8 us for C and D
vs2 s2d 0 pwl(0 {vdd}
+ {ta+1u} {vdd} {ta+1u+tedge} 0 {ta+1.8u} 0 {ta+1.8u+tedge} {vdd}
+ {ta+4.3u} {vdd} {ta+4.3u+tedge} 0 {ta+6.8u} 0 {ta+6.8u+tedge} {vdd}
+ {tb+1u} {vdd} {tb+1u+tedge} 0 {tb+1.8u} 0 {tb+1.8u+tedge} {vdd}
+ {tb+4.3u} {vdd} {tb+4.3u+tedge} 0 {tb+6.8u} 0 {tb+6.8u+tedge} {vdd}
+ {tc+1u} {vdd} {tc+1u+tedge} 0 {tc+1.8u} 0 {tc+1.8u+tedge} {vdd}
+ {tc+9.3u} {vdd} {tc+9.3u+tedge} 0 {tc+11.8u} 0 {tc+11.8u+tedge} {vdd}
+ {td+1u} {vdd} {td+1u+tedge} 0 {td+1.8u} 0 {td+1.8u+tedge} {vdd}
+ {td+9.3u} {vdd} {td+9.3u+tedge} 0 {td+11.8u} 0 {td+11.8u+tedge} {vdd})
vsel seld 0 pwl(0 0
+ {ta+3u} 0 {ta+3u+tedge} {vdd} {ta+6.8u} {vdd} {ta+6.8u+tedge} 0
+ {tb+3u} 0 {tb+3u+tedge} {vdd} {tb+6.8u} {vdd} {tb+6.8u+tedge} 0
+ {tc+8u} 0 {tc+8u+tedge} {vdd} {tc+11.8u} {vdd} {tc+11.8u+tedge} 0
+ {td+8u} 0 {td+8u+tedge} {vdd} {td+11.8u} {vdd} {td+11.8u+tedge} 0)
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* pinned photodiode: the same charge in every frame, moved out of FD
* through the transfer gate while TG is high
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f
iphoto 0 q pwl(0 0
+ {ta+0.5u} 0 {ta+0.5u+tedge} {qsig/0.5u} {ta+1u} {qsig/0.5u} {ta+1u+tedge} 0
+ {tb+0.5u} 0 {tb+0.5u+tedge} {qsig/0.5u} {tb+1u} {qsig/0.5u} {tb+1u+tedge} 0
+ {tc+0.5u} 0 {tc+0.5u+tedge} {qsig/0.5u} {tc+1u} {qsig/0.5u} {tc+1u+tedge} 0
+ {td+0.5u} 0 {td+0.5u+tedge} {qsig/0.5u} {td+1u} {qsig/0.5u} {td+1u+tedge} 0)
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

.csparam ta={ta} tb={tb} tc={tc} td={td} tstop={tstop}

.control
tran 2n $&tstop

* read each frame's held output
let tm = ta + 6.95e-6
meas tran out_a find v(vout) at=$&tm
let tm = tb + 6.95e-6
meas tran out_b find v(vout) at=$&tm
let tm = tc + 11.95e-6
meas tran out_c find v(vout) at=$&tm
let tm = td + 11.95e-6
meas tran out_d find v(vout) at=$&tm

* compare each wake-up with its settled twin
let after_release = 1000*abs(out_a - out_b)
let after_hold = 1000*abs(out_c - out_d)
let error = max(after_release, after_hold)
echo "frame_start_error_mv = $&after_release"
echo "held_frame_error_mv = $&after_hold"
echo "error_mv = $&error"
.endc
.end
