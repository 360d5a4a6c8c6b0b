* whole circuit at gain 4: frames from 0 to 300 mV at FD in 25 mV steps
.param vdd=1.8 vddd=1.8 gain=4
.param qstep=0.22f
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=2.55u frames=13
.param tstop={t1+frames*tframe}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice
.include tb/common/gain_code.spice
.include tb/common/frames.spice

* power-down released early, so READY rises long before the first frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* frame k integrates k charge steps
bphoto 0 q i={qstep/(tamp-tint)*floor(max(time-t1, 0)/tframe)*v(intd)}

.csparam t1={t1} tframe={tframe} tstop={tstop} frames={frames}
.csparam ts2={ts2} ts1={ts1} tsel={tsel}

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
  let tm = t + ts2 - 50n
  meas tran fdr find v(fd) at=$&tm
  let tm = t + ts1 - 50n
  meas tran fds find v(fd) at=$&tm
  let tm = t + tsel + 3.95u
  meas tran vo find v(vout) at=$&tm
  let step[k] = fdr - fds
  let out[k] = vo
  let k = k + 1
end

* lowest FD level, which the largest frame sets
meas tran fd_low min v(fd) from=$&t1 to=$&tstop
let fd_min_mv = 1000*fd_low
echo "fd_min_mv = $&fd_min_mv"

* write the steps against the dark frame for the fit
let dark = step[0]
setplot new
let fd_step = tran1.step - tran1.dark
let vout = tran1.out
setscale fd_step
wrdata linearity.dat fd_step vout
.endc
.end
