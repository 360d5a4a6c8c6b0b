* whole circuit at gain 4: first CDS after power-down release against a settled one
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tint=0.5u tamp=1u trst=1.3u ts2=2.3u ttg=2.4u ts1=3.8u trh=3.85u tbp=3.9u tsel=4u tframe=8u
.param tpd=0.25u ta=2.25u tb={ta+tframe} tc={tb+tframe} td={tc+tframe+5u} tstop={td+tframe+5u}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice
.include tb/common/gain_code.spice

* Frame A starts as READY rises, 2 us after PD release, and frame B is its
* settled twin. Frame C is captured, held through 3 us of power-down, and
* read 2 us after release; frame D is held as long with the column awake.

* power-down at the start and during frame C's hold
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0
+ {tc+tsel} 0 {tc+tsel+tedge} {vddd} {tc+tsel+3u} {vddd} {tc+tsel+3u+tedge} 0)
rpd pdd pd {rsrc}

* pixel phases of the four frames, rows of C and D 5 us late
vrst rstd 0 pwl(0 {vdd}
+ {ta+trst} {vdd} {ta+trst+tedge} 0 {ta+trh} 0 {ta+trh+tedge} {vdd}
+ {tb+trst} {vdd} {tb+trst+tedge} 0 {tb+trh} 0 {tb+trh+tedge} {vdd}
+ {tc+trst} {vdd} {tc+trst+tedge} 0 {tc+trh} 0 {tc+trh+tedge} {vdd}
+ {td+trst} {vdd} {td+trst+tedge} 0 {td+trh} 0 {td+trh+tedge} {vdd})
vtg tgd 0 pwl(0 {vdd}
+ {ta+tint} {vdd} {ta+tint+tedge} 0
+ {ta+ttg} 0 {ta+ttg+tedge} {vdd}
+ {ta+ttg+0.4u} {vdd} {ta+ttg+0.4u+tedge} 0
+ {tb-tedge} 0 {tb} {vdd}
+ {tb+tint} {vdd} {tb+tint+tedge} 0
+ {tb+ttg} 0 {tb+ttg+tedge} {vdd}
+ {tb+ttg+0.4u} {vdd} {tb+ttg+0.4u+tedge} 0
+ {tc-tedge} 0 {tc} {vdd}
+ {tc+tint} {vdd} {tc+tint+tedge} 0
+ {tc+ttg} 0 {tc+ttg+tedge} {vdd}
+ {tc+ttg+0.4u} {vdd} {tc+ttg+0.4u+tedge} 0
+ {td-tedge} 0 {td} {vdd}
+ {td+tint} {vdd} {td+tint+tedge} 0
+ {td+ttg} 0 {td+ttg+tedge} {vdd}
+ {td+ttg+0.4u} {vdd} {td+ttg+0.4u+tedge} 0)
vbp bpd 0 pwl(0 0
+ {ta+tamp} 0 {ta+tamp+tedge} {vdd}
+ {ta+tbp} {vdd} {ta+tbp+tedge} 0
+ {tb+tamp} 0 {tb+tamp+tedge} {vdd}
+ {tb+tbp} {vdd} {tb+tbp+tedge} 0
+ {tc+tamp} 0 {tc+tamp+tedge} {vdd}
+ {tc+tbp} {vdd} {tc+tbp+tedge} 0
+ {td+tamp} 0 {td+tamp+tedge} {vdd}
+ {td+tbp} {vdd} {td+tbp+tedge} 0)
vs1 s1d 0 pwl(0 {vdd}
+ {ta+tamp} {vdd} {ta+tamp+tedge} 0
+ {ta+ts1} 0 {ta+ts1+tedge} {vdd}
+ {tb+tamp} {vdd} {tb+tamp+tedge} 0
+ {tb+ts1} 0 {tb+ts1+tedge} {vdd}
+ {tc+tamp} {vdd} {tc+tamp+tedge} 0
+ {tc+ts1} 0 {tc+ts1+tedge} {vdd}
+ {td+tamp} {vdd} {td+tamp+tedge} 0
+ {td+ts1} 0 {td+ts1+tedge} {vdd})
vs2 s2d 0 pwl(0 {vdd}
+ {ta+tamp} {vdd} {ta+tamp+tedge} 0
+ {ta+ts2} 0 {ta+ts2+tedge} {vdd}
+ {ta+tsel+1.3u} {vdd} {ta+tsel+1.3u+tedge} 0
+ {ta+tsel+3.8u} 0 {ta+tsel+3.8u+tedge} {vdd}
+ {tb+tamp} {vdd} {tb+tamp+tedge} 0
+ {tb+ts2} 0 {tb+ts2+tedge} {vdd}
+ {tb+tsel+1.3u} {vdd} {tb+tsel+1.3u+tedge} 0
+ {tb+tsel+3.8u} 0 {tb+tsel+3.8u+tedge} {vdd}
+ {tc+tamp} {vdd} {tc+tamp+tedge} 0
+ {tc+ts2} 0 {tc+ts2+tedge} {vdd}
+ {tc+tsel+5u+1.3u} {vdd} {tc+tsel+5u+1.3u+tedge} 0
+ {tc+tsel+5u+3.8u} 0 {tc+tsel+5u+3.8u+tedge} {vdd}
+ {td+tamp} {vdd} {td+tamp+tedge} 0
+ {td+ts2} 0 {td+ts2+tedge} {vdd}
+ {td+tsel+5u+1.3u} {vdd} {td+tsel+5u+1.3u+tedge} 0
+ {td+tsel+5u+3.8u} 0 {td+tsel+5u+3.8u+tedge} {vdd})
vsel seld 0 pwl(0 0
+ {ta+tsel} 0 {ta+tsel+tedge} {vdd}
+ {ta+tsel+3.8u} {vdd} {ta+tsel+3.8u+tedge} 0
+ {tb+tsel} 0 {tb+tsel+tedge} {vdd}
+ {tb+tsel+3.8u} {vdd} {tb+tsel+3.8u+tedge} 0
+ {tc+tsel+5u} 0 {tc+tsel+5u+tedge} {vdd}
+ {tc+tsel+5u+3.8u} {vdd} {tc+tsel+5u+3.8u+tedge} 0
+ {td+tsel+5u} 0 {td+tsel+5u+tedge} {vdd}
+ {td+tsel+5u+3.8u} {vdd} {td+tsel+5u+3.8u+tedge} 0)
vint intd 0 pwl(0 0
+ {ta+tint} 0 {ta+tint+tedge} 1
+ {ta+tamp} 1 {ta+tamp+tedge} 0
+ {tb+tint} 0 {tb+tint+tedge} 1
+ {tb+tamp} 1 {tb+tamp+tedge} 0
+ {tc+tint} 0 {tc+tint+tedge} 1
+ {tc+tamp} 1 {tc+tamp+tedge} 0
+ {td+tint} 0 {td+tint+tedge} 1
+ {td+tamp} 1 {td+tamp+tedge} 0)
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

* the same 100 mV charge in every frame
bphoto 0 q i={qsig/(tamp-tint)*v(intd)}

.csparam ta={ta} tb={tb} tc={tc} td={td} tsel={tsel} tstop={tstop}

.control
tran 2n $&tstop

* read each frame's held output
let tm = ta + tsel + 3.95u
meas tran out_a find v(vout) at=$&tm
let tm = tb + tsel + 3.95u
meas tran out_b find v(vout) at=$&tm
let tm = tc + tsel + 8.95u
meas tran out_c find v(vout) at=$&tm
let tm = td + tsel + 8.95u
meas tran out_d find v(vout) at=$&tm

* compare each wake-up with its settled twin
let after_release = 1000*abs(out_a - out_b)
let after_hold = 1000*abs(out_c - out_d)
let error = max(after_release, after_hold)
echo "frame_start_error_mv = $&after_release"
echo "held_frame_error_mv = $&after_hold"
echo "error_mv = $&error"

* frame starts, for the datasheet's plot
let frame_a_us = 1e6*ta
let frame_b_us = 1e6*tb
let frame_us = 1e6*(tb - ta)
echo "frame_a_us = $&frame_a_us"
echo "frame_b_us = $&frame_b_us"
echo "frame_us = $&frame_us"

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pd) v(ready) v(vout) v(xdut.vbn) v(xdut.vbnc) v(xdut.vrst)
.endc
.end
