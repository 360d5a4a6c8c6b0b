gc_ctrl co-simulation demo

.param vdd=1.8
.param vddd=1.8
.option num_threads=1

* signoff puts the project's root in place of $ROOT in this deck only
.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include spice/gc_ctrl.spice

* supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* 10 MHz clock, rising edges at 10 ns + k * 100 ns
vclock clk_source 0 pulse(0 {vddd} 10n 2n 2n 48n 100n)
rclock clk_source clk 1k

* Raise PD after t = 0, because d_cosim sets the inputs before Icarus arms the
* flip-flops, so a PD already high at t = 0 acts only on the first CLK edge.
* PD falls on the falling edge after clock edge 2.
vpd pd_source 0 pwl(0 0 4n 0 6n {vddd} 260n {vddd} 262n 0)
rpd pd_source pd 1k

* two rows, SEL set on falling edges 25 and 66 and cleared in cycle 37 of each row
vsel sel_source 0 pwl(0 0 2560n 0 2562n {vddd} 6360n {vddd} 6362n 0
+ 6660n 0 6662n {vddd} 10460n {vddd} 10462n 0)
rsel sel_source sel 1k

* GAIN low for the first row and raised in its middle, which must not reach G2
vgain gain_source 0 pwl(0 0 4560n 0 4562n {vddd})
rgain gain_source gain 1k

xctrl clk pd sel gain s3 sh g2 ready vddd 0 gc_ctrl

* switch driver inverters on VDD as loads
.subckt load_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends load_inverter

xload_s3 s3 s3_n vdd 0 load_inverter
xload_sh sh sh_n vdd 0 load_inverter
xload_g2 g2 g2_n vdd 0 load_inverter
xload_ready ready ready_n vdd 0 load_inverter

.control
save clk pd sel s3_n sh_n g2_n ready_n vdd vddd
tran 0.5n 11u

* thresholds at half of each supply
let period = 100n
let half_logic = 0.5*vecmax(v(vddd))
let half_analog = 0.5*vecmax(v(vdd))

* time the edges at the inverter outputs
meas tran t_pd when v(pd)=$&half_logic fall=1
meas tran t_wake when v(clk)=$&half_logic rise=1 from=$&t_pd
meas tran t_ready when v(ready_n)=$&half_analog fall=1

* first row, from the first clock edge that sees SEL high
meas tran t_sel1 when v(sel)=$&half_logic rise=1
meas tran t_row1 when v(clk)=$&half_logic rise=1 from=$&t_sel1
meas tran t_g2_rise when v(g2_n)=$&half_analog fall=1 from=$&t_sel1
meas tran t_s3_open when v(s3_n)=$&half_analog rise=1 from=$&t_sel1
meas tran t_sh_close when v(sh_n)=$&half_analog fall=1 from=$&t_sel1
meas tran t_sh_open when v(sh_n)=$&half_analog rise=1 from=$&t_sh_close
meas tran t_s3_close when v(s3_n)=$&half_analog fall=1 from=$&t_s3_open

* second row, where the first G2 fall shows that the GAIN change of the first row was held off
meas tran t_sel2 when v(sel)=$&half_logic rise=2
meas tran t_row2 when v(clk)=$&half_logic rise=1 from=$&t_sel2
meas tran t_g2_fall when v(g2_n)=$&half_analog rise=1 from=$&t_g2_rise
meas tran t_s3_open2 when v(s3_n)=$&half_analog rise=1 from=$&t_sel2

* count cycles from the clock edge that starts each row
let ready_edge = 1 + floor((t_ready - t_wake)/period + 0.5)
let g2_rise_cycle = floor((t_g2_rise - t_row1)/period + 0.5)
let s3_open_cycle = floor((t_s3_open - t_row1)/period + 0.5)
let sh_close_cycle = floor((t_sh_close - t_row1)/period + 0.5)
let sh_open_cycle = floor((t_sh_open - t_row1)/period + 0.5)
let s3_close_cycle = floor((t_s3_close - t_row1)/period + 0.5)
let g2_fall_cycle = floor((t_g2_fall - t_row2)/period + 0.5)
let s3_open2_cycle = floor((t_s3_open2 - t_row2)/period + 0.5)
let s3_delay_ns = 1e9*(t_s3_open - t_row1 - 10*period)

echo "ready_edge = $&ready_edge"
echo "g2_rise_cycle = $&g2_rise_cycle"
echo "s3_open_cycle = $&s3_open_cycle"
echo "sh_close_cycle = $&sh_close_cycle"
echo "sh_open_cycle = $&sh_open_cycle"
echo "s3_close_cycle = $&s3_close_cycle"
echo "g2_fall_cycle = $&g2_fall_cycle"
echo "s3_open2_cycle = $&s3_open2_cycle"
echo "s3_delay_ns = $&s3_delay_ns"
.endc
.end
