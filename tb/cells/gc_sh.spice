* gc_sh hold step against the input level
.param vdd=1.8

* A 0.1 fC error is 0.1 mV on the 1 pF hold, and the default reltol of 1e-3
* moved the spread by 0.3 mV.
.options reltol=1e-5

vsup vdd 0 {vdd}

* Drive IN through 1 kOhm down the PGA's output range, 1.2 V (its reset
* level) then 0.92 V and 0.64 V, a 280 mV output step apart, then 0.5 V.
vin insrc 0 pwl(0 1.2 4u 1.2 4.01u 0.92 8u 0.92 8.01u 0.64 12u 0.64 12.01u 0.5)
rin insrc in 1k

* close SH for 2 us in every 4 us, through 1 kOhm with 2 ns edges
vsh shsrc 0 pulse(0 {vdd} 1u 2n 2n 2u 4u)
rsh shsrc sh 1k

* load OUT with an off column-select switch to a 1 pF bus held at 0.9 V
xsel out 0 bus 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cbus bus 0 1p
rbus bus busref 100k
vbus busref 0 0.9

xdut in out sh vdd 0 gc_sh

.control
tran 1n 15.6u

* read each hold step (OUT minus IN) 0.5 us after SH opens
let step = 1e3*(v(out) - v(in))
meas tran hold_step_1200_mv find step at=3.5u
meas tran hold_step_920_mv find step at=7.5u
meas tran hold_step_640_mv find step at=11.5u
meas tran hold_step_500_mv find step at=15.5u

* take the worse 280 mV step, and the whole range for reference
let upper = abs(hold_step_1200_mv - hold_step_920_mv)
let lower = abs(hold_step_920_mv - hold_step_640_mv)
let spread = max(upper, lower)
let range = abs(hold_step_1200_mv - hold_step_500_mv)
echo "pedestal_spread_mv = $&spread"
echo "range_spread_mv = $&range"
.endc
.end
