* hold droop of a frame read 1 ms after the global sample
.param vdd=1.8
.param rsrc=1k tedge=2n
.param qsig=0.87f
.param t1=2u thold=1m

* frame timing from the frame start, as in the macro
.param tint=0.5u tamp=1u trst=1.3u ts2=2.3u ttg=2.4u ts1=3.8u trh=3.85u tbp=3.9u tsel=4u
.param tshare={tsel+1.3u} tend={tsel+3.8u}
.param tstop={t1+thold+tend+0.2u}

* Hold gmin far under the junctions' own leakage. ngspice adds gmin across
* every junction, and its default 1 pS passes about 1.4 pA into each hold
* node in proportion to the held level, five times the diodes' current at
* 105 C, which would make the droop follow the signal.
.option gmin=1e-15

vdd vdd 0 {vdd}

* bias with the replica servo closed, the sink tracking
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
xsink col vbn vbnc 0 vdd 0 gc_sink
ccol col 0 2p

* Drive one global phase for both rows, which then stays idle through the
* hold: RST closes again before BP falls and holds FD at VRST, and S1 and
* S2 stay open.
vrst rstd 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0 {trh} 0 {trh+tedge} {vdd}) td={t1}
vtg tgd 0 pwl(0 {vdd} {tint} {vdd} {tint+tedge} 0 {ttg} 0 {ttg+tedge} {vdd} {ttg+0.4u} {vdd}
+ {ttg+0.4u+tedge} 0) td={t1}
vbp bpd 0 pwl(0 0 {tamp} 0 {tamp+tedge} {vdd} {tbp} {vdd} {tbp+tedge} 0) td={t1}
vs1 s1d 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts1} 0 {ts1+tedge} {vdd}) td={t1}
vint intd 0 pwl(0 0 {tint} 0 {tint+tedge} 1 {tamp} 1 {tamp+tedge} 0) td={t1}
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}

* read the first row at once and the second row thold later
vs2n s2nd 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts2} 0 {ts2+tedge} {vdd}
+ {tshare} {vdd} {tshare+tedge} 0 {tend} 0 {tend+tedge} {vdd}) td={t1}
vseln selnd 0 pwl(0 0 {tsel} 0 {tsel+tedge} {vdd} {tend} {vdd} {tend+tedge} 0) td={t1}
vs2h s2hd 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts2} 0 {ts2+tedge} {vdd}
+ {thold+tshare} {vdd} {thold+tshare+tedge} 0 {thold+tend} 0 {thold+tend+tedge} {vdd}) td={t1}
vselh selhd 0 pwl(0 0 {thold+tsel} 0 {thold+tsel+tedge} {vdd} {thold+tend} {vdd} {thold+tend+tedge} 0) td={t1}
rs2n s2nd s2n {rsrc}
rseln selnd seln {rsrc}
rs2h s2hd s2h {rsrc}
rselh selhd selh {rsrc}

* two pixels of one column with the same 100 mV frame
xnow vdd 0 fdn vrst rst bp s1n s2n seln col gc_pixel
xheld vdd 0 fdh vrst rst bp s1n s2h selh col gc_pixel

* a pinned photodiode on each pixel, each filled with the same charge
.include tb/common/photodiode.spice
xphoton fdn tg tgd qn photodiode
xphotoh fdh tg tgd qh photodiode
bphoton 0 qn i={qsig/(tamp-tint)*v(intd)}
bphotoh 0 qh i={qsig/(tamp-tint)*v(intd)}

.csparam t1={t1} thold={thold} tstop={tstop}
.csparam ts2={ts2} ts1={ts1} tshare={tshare} tend={tend}

.control
* Let the step grow to 2 us through the hold. The sources' corners are
* breakpoints, so every edge is still resolved.
tran 1n $&tstop 0 2u

* take A, AMP's fall over FD's rise, from the frame's own samples
let tm = t1 + ts2 - 50n
meas tran fd_reset find v(fdn) at=$&tm
meas tran amp_reset find v(xnow.amp) at=$&tm
let tm = t1 + ts1 - 50n
meas tran fd_signal find v(fdn) at=$&tm
meas tran amp_signal find v(xnow.amp) at=$&tm
let a_amp = (amp_signal - amp_reset)/(fd_reset - fd_signal)

* read both rows 0.1 us before the share and before the share ends
let tm = t1 + tshare - 100n
meas tran cs_now find v(xnow.cs) at=$&tm
meas tran cr_now find v(xnow.cr) at=$&tm
let tm = t1 + thold + tshare - 100n
meas tran cs_held find v(xheld.cs) at=$&tm
meas tran cr_held find v(xheld.cr) at=$&tm
let tm = t1 + tend - 100n
meas tran share_now find v(xnow.cr) at=$&tm
let tm = t1 + thold + tend - 100n
meas tran share_held find v(xheld.cr) at=$&tm

* refer the droop difference to FD
let droop_cs = cs_held - cs_now
let droop_cr = cr_held - cr_now
let cds_shift = (cr_held - share_held) - (cr_now - share_now)
let fd_signal_mv = 1000*(fd_reset - fd_signal)
let cs_now_mv = 1000*cs_now
let cr_now_mv = 1000*cr_now
let droop_cs_mv = 1000*droop_cs
let droop_cr_mv = 1000*droop_cr
let droop_diff_mv = 1000*(droop_cs - droop_cr)
echo "fd_signal_mv = $&fd_signal_mv"
echo "cs_now_mv = $&cs_now_mv"
echo "cr_now_mv = $&cr_now_mv"
echo "droop_cs_mv = $&droop_cs_mv"
echo "droop_cr_mv = $&droop_cr_mv"
echo "droop_diff_mv = $&droop_diff_mv"
echo "a_amp = $&a_amp"

* Print no error figure from a frame too small for the gain secant or
* without gain, so that the row fails rather than passing a zero or a
* sign-flipped value.
let usable = fd_signal_mv gt 50 and a_amp gt 0.5
if usable
  let hold_error_fd_uv = 1e6*abs(droop_cr - droop_cs)/a_amp
  * a second reading, where the output sees it: the move of C_R's drop at
  * the share between the rows, times 2/A; no row judges it
  let cds_error_fd_uv = 2e6*abs(cds_shift)/a_amp
  echo "cds_error_fd_uv = $&cds_error_fd_uv"
  echo "hold_error_fd_uv = $&hold_error_fd_uv"
else
  echo "error: a $&fd_signal_mv mV frame with gain $&a_amp gives no FD-referred error"
end
.endc
.end
