* whole circuit: a dark frame and a 100 mV frame through the CDS chain
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=2.55u
.param tstop={t1+2*tframe}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice
.include tb/common/gain_code.spice
.include tb/common/frames.spice

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* dark first frame, then the 100 mV frame
bphoto 0 q i={qsig/(tamp-tint)*min(floor(max(time-t1, 0)/tframe), 1)*v(intd)}

* Block copies for the DC secants of A and G_SF: amplifier on, both
* switches closed, follower selected, FD ramped slowly below the copy's
* VRST. The copy's BP goes through the bench's source resistance as the
* frames' does, because the amplifier's current through it degenerates M1
* by about 1.5%.
xbiasc vdd 0 0 vbnc vbncc vrstc repc repc gc_bias
bfdc fdc 0 v={v(vrstc) + 0.05 - 0.45*time/tstop}
rbpc vdd bpc {rsrc}
xpixc vdd 0 fdc fdc 0 bpc 0 0 vdd colc gc_pixel
xsinkc colc vbnc vbncc 0 vdd 0 gc_sink

.csparam t1={t1} tframe={tframe} tstop={tstop} gain={gain}
.csparam ts2={ts2} ts1={ts1} tsel={tsel}

.control
tran 2n $&tstop

* measure both frames: FD before each sample, C_R before and after the share, the held output
let t2 = t1 + tframe
let tm = t1 + ts2 - 50n
meas tran fdr1 find v(fd) at=$&tm
let tm = t1 + ts1 - 50n
meas tran fds1 find v(fd) at=$&tm
let tm = t1 + tsel + 3.95u
meas tran out1 find v(vout) at=$&tm
let tm = t2 + ts2 - 50n
meas tran fdr2 find v(fd) at=$&tm
let tm = t2 + ts1 - 50n
meas tran fds2 find v(fd) at=$&tm
let tm = t2 + tsel + 1.2u
meas tran cr2 find v(xdut.xcore.xpix.cr) at=$&tm
let tm = t2 + tsel + 3.5u
meas tran share2 find v(xdut.xcore.xpix.cr) at=$&tm
let tm = t2 + tsel + 3.95u
meas tran out2 find v(vout) at=$&tm

* lowest FD level over both frames, against the forward-biased junction
meas tran fd_low min v(fd) from=$&t1 to=$&tstop
let fd_min_mv = 1000*fd_low

* FD's move between the dark frame's samples, which the CDS keeps
let fd_dark_shift_mv = 1000*abs(fds1 - fdr1)

* take the DC secants from the block copies
meas tran ampr find v(xpixc.amp) when v(fdc)=$&fdr2
meas tran amps find v(xpixc.amp) when v(fdc)=$&fds2
meas tran colr find v(colc) when v(xpixc.cr)=$&cr2
meas tran cols find v(colc) when v(xpixc.cr)=$&share2

* compare the step against the dark frame with (A/2) G_SF (C1/C2)
let a = (amps - ampr)/(fdr2 - fds2)
let g_sf = (cols - colr)/(share2 - cr2)
let step = (fdr2 - fds2) - (fdr1 - fds1)
let expected = a/2*g_sf*gain*step
let actual = out1 - out2
let error = 100*abs(actual/expected - 1)
let fd_step_mv = 1000*step
let out_step_mv = 1000*actual
echo "a_amp = $&a"
echo "g_sf = $&g_sf"
echo "fd_step_mv = $&fd_step_mv"
echo "out_step_mv = $&out_step_mv"
echo "gain_error_pct = $&error"
echo "fd_min_mv = $&fd_min_mv"
echo "fd_dark_shift_mv = $&fd_dark_shift_mv"

* waveforms and frame starts for the datasheet
let first_frame_us = 1e6*t1
let frame_us = 1e6*tframe
echo "first_frame_us = $&first_frame_us"
echo "frame_us = $&frame_us"
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(rst) v(tg) v(bp) v(s1n) v(s2n) v(sel) v(xdut.s3) v(sh) v(xdut.ga) v(xdut.gb) v(xdut.hold) v(fd) v(xdut.xcore.xpix.cr) v(vout)
.endc
.end
