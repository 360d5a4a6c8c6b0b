* whole circuit: FD conversion gain, reset level and the pixel amplifier's BP current
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f qfull=2.64f
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=2.55u
.param tstop={t1+3*tframe}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice
.include tb/common/gain_code.spice
.include tb/common/frames.spice

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* A dark frame, then a frame whose charge qsig goes straight onto FD after
* TG has closed, for FD's own capacitance. While TG is open the bench's
* photodiode shares FD's level and keeps part of the charge on its 2 fF,
* which an emptied pinned photodiode does not. The third frame takes qfull
* through the photodiode, the linearity bench's largest frame (300 mV), past
* full scale at every corner, for the amplifier's largest current.
.param tinj={ttg+0.6u}
vinj injd 0 pwl(0 0 {tinj} 0 {tinj+tedge} 1 {tinj+0.4u} 1 {tinj+0.4u+tedge} 0) td={t1+tframe}
binject fd 0 i={qsig/0.4u*v(injd)}
bphoto 0 q i={(time > t1 + 2*tframe ? qfull : 0)/(tamp-tint)*v(intd)}

.csparam t1={t1} tframe={tframe} tstop={tstop} qsig={qsig}
.csparam ts2={ts2} ts1={ts1} tamp={tamp} tbp={tbp} rsrc={rsrc}

.control
tran 2n $&tstop

* FD before each sample of both frames
let t2 = t1 + tframe
let tm = t1 + ts2 - 50n
meas tran fdr1 find v(fd) at=$&tm
let tm = t1 + ts1 - 50n
meas tran fds1 find v(fd) at=$&tm
let tm = t2 + ts2 - 50n
meas tran fdr2 find v(fd) at=$&tm
let tm = t2 + ts1 - 50n
meas tran fds2 find v(fd) at=$&tm

* BP current: settled at the dark frame's reset sample and at the
* largest frame's signal sample, its peak, and each frame's charge
let t3 = t2 + tframe
let ibp = (v(bpd) - v(bp))/rsrc
let ta = t1 + ts2 - 0.5u
let tb = t1 + ts2 - 50n
meas tran ibp_reset avg ibp from=$&ta to=$&tb
let ta = t3 + ts1 - 0.5u
let tb = t3 + ts1 - 50n
meas tran ibp_full avg ibp from=$&ta to=$&tb
meas tran fd_full find v(fd) at=$&tb
let ta = t1 + tamp
let tb = t3 + tbp + 50n
meas tran ibp_peak max ibp from=$&ta to=$&tb
let ta = t1 + tamp
let tb = t1 + tbp + 50n
meas tran ibp_dark integ ibp from=$&ta to=$&tb
let ta = t3 + tamp
let tb = t3 + tbp + 50n
meas tran ibp_bright integ ibp from=$&ta to=$&tb

* the frame's FD step against the dark frame
let step = (fdr2 - fds2) - (fdr1 - fds1)
let fd_reset_mv = 1000*fdr2
let fd_step_mv = 1000*step
let charge_fc = 1e15*qsig
let fd_full_mv = 1000*fd_full
let bp_reset_ua = 1e6*ibp_reset
let bp_full_ua = 1e6*ibp_full
let bp_peak_ua = 1e6*ibp_peak
let bp_dark_pc = 1e12*ibp_dark
let bp_bright_pc = 1e12*ibp_bright
let bp_high_us = 1e6*(tbp - tamp)
echo "fd_reset_mv = $&fd_reset_mv"
echo "fd_step_mv = $&fd_step_mv"
echo "charge_fc = $&charge_fc"
echo "fd_full_frame_mv = $&fd_full_mv"
echo "bp_reset_ua = $&bp_reset_ua"
echo "bp_full_ua = $&bp_full_ua"
echo "bp_peak_ua = $&bp_peak_ua"
echo "bp_dark_charge_pc = $&bp_dark_pc"
echo "bp_bright_charge_pc = $&bp_bright_pc"
echo "bp_high_us = $&bp_high_us"
.endc
.end
