* analog supply current in power-down, clock stopped
.param vdd=1.8 vddd=1.8 gain=4
.param rsrc=1k

.include spice/golden_column.spice
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* PD raised just after the start, since the sequencer only sees an edge;
* clock low, every pixel phase idle with FD on VRST
vclk clkd 0 0
rclk clkd clk {rsrc}
vpd pdd 0 pwl(0 0 5n 0 7n {vddd})
rpd pdd pd {rsrc}
vgain0 gain0d 0 {abs(gain - 4) < 1 ? vddd : 0}
rgain0 gain0d gain0 {rsrc}
vgain1 gain1d 0 {gain > 6 ? vddd : 0}
rgain1 gain1d gain1 {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}
vrst rstd 0 {vdd}
rrst rstd rst {rsrc}
vbp bpd 0 0
rbp bpd bp {rsrc}
vs1 s1d 0 {vdd}
rs1 s1d s1n {rsrc}
vs2 s2d 0 {vdd}
rs2 s2d s2n {rsrc}
vsel seld 0 0
rsel seld sel {rsrc}
vtg tgd 0 0
rtg tgd tg {rsrc}
xtg fd tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f

* macro, with the 2 pF column line and the output's next stage
xdut vdd vddd 0 fd rst bp s1n s2n sel clk pd gain0 gain1 vref col vout ready sh golden_column
ccol col 0 2p

* column ADC input of 0.5 pF per unit, on its own supply, outside the
* macro's current
.param adc_units=1
.include tb/common/adc_input.spice
vadc vadc 0 {vdd}
xadc vout sh vadc 0 adc_input units={adc_units}

.control
tran 10n 20u

* average over the last 10 us, after every node has settled
meas tran idd avg i(vdd) from=10u to=20u
let idd_na = -1e9*idd
echo "idd_na = $&idd_na"
.endc
.end
