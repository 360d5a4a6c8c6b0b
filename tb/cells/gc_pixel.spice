* gc_pixel hold-capacitor sharing ratio
.param vdd=1.8
.param rsrc=1k tedge=2n

* Set VRST from the supply so that FD resets to 0.43, 0.73 and 1.03 V at
* 1.6, 1.8 and 2.0 V, which keeps M1 saturated at every corner.
.param vreset={0.73 + 1.5*(vdd - 1.8)}

* frame timing from each frame start
.param tamp=1u trst=1.3u ts2=2.3u ttg=2.4u ts1=3.8u trh=3.85u tbp=3.9u tsel=4u tframe=8u
.param tshare={tsel+1.3u} tend={tsel+3.8u}
.param fdstep=0.1

vsup vdd 0 {vdd}

* Drive the pixel phases, repeated every frame. RST closes again before BP
* falls, as the macro's timing asks, so FD never floats below VSS.
vrst rstd 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0 {trh} 0 {trh+tedge} {vdd} {tframe} {vdd}) r=0
vbp bpd 0 pwl(0 0 {tamp} 0 {tamp+tedge} {vdd} {tbp} {vdd} {tbp+tedge} 0 {tframe} 0) r=0
vs1 s1d 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts1} 0 {ts1+tedge} {vdd} {tframe} {vdd}) r=0
vs2 s2d 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts2} 0 {ts2+tedge} {vdd}
+ {tshare} {vdd} {tshare+tedge} 0 {tend} 0 {tend+tedge} {vdd} {tframe} {vdd}) r=0
vsel seld 0 pwl(0 0 {tsel} 0 {tsel+tedge} {vdd} {tend} {vdd} {tend+tedge} 0 {tframe} 0) r=0
vvrst vrstd 0 {vreset}
rrst rstd rst {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}
rvrst vrstd vrst {rsrc}

* Step FD down in the second frame only, after the reset sample. The 200 fF
* stands in for the transfer gate and photodiode and is large against FD, so
* the step on FD is close to fdstep.
vtg tgd 0 pwl(0 0 {tframe+ttg} 0 {tframe+ttg+tedge} {-fdstep})
ctg tgd fd 200f

xdut vdd 0 fd vrst rst bp s1n s2n sel col gc_pixel

* load the column with gc_sink's devices, biased from 1 uA diodes as in gc_bias
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibnc vdd vbnc 1u
xbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xmcas col vbnc mid 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
xmsrc mid vbn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
ccol col 0 2p

.control
tran 2n 16u

* Read the levels of each frame. The times follow the frame timing above
* (FD after ts2 and ts1, hold levels 0.1 us before the share, the shared
* level 0.1 us before its end).
meas tran fd_dark find v(fd) at=2.3u
meas tran fd_lit find v(fd) at=10.3u
meas tran fds_dark find v(fd) at=3.8u
meas tran fds_lit find v(fd) at=11.8u
meas tran amp_reset find v(xdut.amp) at=2.3u
meas tran vr_dark find v(xdut.cr) at=5.2u
meas tran vs_dark find v(xdut.cs) at=5.2u
meas tran vr_lit find v(xdut.cr) at=13.2u
meas tran vs_lit find v(xdut.cs) at=13.2u
meas tran vsh_dark find v(xdut.cr) at=7.7u
meas tran vsh_lit find v(xdut.cr) at=15.7u
meas tran vcol_dark find v(col) at=5.2u

* take the sharing ratio from the frame-to-frame changes
let dr = vr_lit - vr_dark
let ds = vs_lit - vs_dark
let dsh = vsh_lit - vsh_dark
let ratio = (dsh - dr)/(ds - dr)
let share_error_pct = 100*abs(2*ratio - 1)
let fd_reset_mv = 1000*fd_dark
let fd_step_mv = 1000*((fd_lit - fds_lit) - (fd_dark - fds_dark))
let amp_reset_mv = 1000*amp_reset
let held_step_mv = 1000*(ds - dr)
let col_dark_mv = 1000*vcol_dark
echo "fd_reset_mv = $&fd_reset_mv"
echo "fd_step_mv = $&fd_step_mv"
echo "amp_reset_mv = $&amp_reset_mv"
echo "held_step_mv = $&held_step_mv"
echo "col_dark_mv = $&col_dark_mv"
echo "share_ratio = $&ratio"
echo "share_error_pct = $&share_error_pct"
.endc
.end
