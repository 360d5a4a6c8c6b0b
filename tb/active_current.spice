* analog supply current over one readout row
.param vdd=1.8 vddd=1.8 gain=4
.param qsig=0.87f
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=2.55u
.param tstop={t1+tframe}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice
.include tb/common/gain_code.spice
.include tb/common/frames.spice

* power-down released early, so READY rises before the frame
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0)
rpd pdd pd {rsrc}

* a 100 mV frame
bphoto 0 q i={qsig/(tamp-tint)*v(intd)}

.csparam t1={t1} tsel={tsel} tstop={tstop}

.control
tran 2n $&tstop

* average over the 4 us row that SEL opens
let from = t1 + tsel
let to = from + 4u
meas tran idd avg i(vdd) from=$&from to=$&to
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
