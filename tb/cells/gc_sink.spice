* gc_sink current drift through a held row
.param vdd=1.8
.param thold=3u

* The drift is a few parts in 1e5 of the current, so the held gate must be
* solved to a few uV.
.options reltol=1e-5

vsup vdd 0 {vdd}

* feed the bias lines from 1 uA diodes with their bypass, as gc_bias does
ibn vdd vbn 1u
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
cbn vbn 0 1.3p
ibnc vdd vbnc 1u
xdbnc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
cbnc vbnc 0 0.5p

* raise HOLD through 1 kOhm with a 2 ns edge
vhold holdsrc 0 pulse(0 {vdd} {thold} 2n 2n 1 2)
rhold holdsrc hold 1k

* Hold COL at 0.5 V through the row's window. A 0.3 V step while the gate
* tracks (1 us) and another after the window (thold + 4 us) show what the held
* gate costs in output resistance.
vcol col 0 pwl(0 0.5 1u 0.5 1.01u 0.8 2u 0.8 2.01u 0.5
+ {thold+4u} 0.5 {thold+4.01u} 0.8)

xdut col vbn vbnc hold vdd 0 gc_sink

.control
tran 1n 8.5u
let isink = -i(vcol)

* sample the sink current
meas tran i_track_low find isink at=0.99u
meas tran i_track_high find isink at=1.99u
meas tran i_before find isink at=2.99u
meas tran i_row find isink at=4u
meas tran i_row_end find isink at=6.5u
meas tran i_held_low find isink at=6.99u
meas tran i_held_high find isink at=8.49u

* report the current in uA and its changes in percent
let current_ua = 1e6*i_row
let step = 100*(i_row - i_before)/i_before
let drift = 100*abs(i_row_end - i_row)/i_row
let track_col = 100*(i_track_high - i_track_low)/i_track_low
let held_col = 100*(i_held_high - i_held_low)/i_held_low
echo "sink_current_ua = $&current_ua"
echo "hold_step_pct = $&step"
echo "current_drift_pct = $&drift"
echo "track_col_step_pct = $&track_col"
echo "held_col_step_pct = $&held_col"
.endc
.end
