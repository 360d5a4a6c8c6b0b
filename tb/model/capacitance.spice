* model: node capacitances from an AC run
.include "%header"
.include "%cells"
.option num_threads=1

vdd vdd 0 {vdd}
vref vref 0 1.2
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
ecr crref 0 rep 0 1

* Each node gets a 1 A AC current and a noiseless 1 Gohm path for its
* operating point, so its capacitance is the imaginary part of 1/v.

* lone MIM capacitors of each drawn size
%mims

* C_S in the read phase, S2 open
xh vdd 0 0 0 0 0 vdd vdd vdd colh gc_pixel
rholdh xh.cs crref 1e9 noisy=0
rholdh2 xh.cr crref 1e9 noisy=0
iinh 0 xh.cs dc 0 ac 1
ccolh colh 0 2p
xsinkh colh vbn vbnc 0 vdd 0 gc_sink

* C_S and C_R shared, S2 closed, with the follower's gate riding on the column
xs vdd 0 0 0 0 0 vdd 0 vdd cols gc_pixel
rholds xs.cr crref 1e9 noisy=0
iins 0 xs.cr dc 0 ac 1
ccols cols 0 2p
xsinks cols vbn vbnc 0 vdd 0 gc_sink

* FD at the transfer run's reset level, with the bench's transfer gate and
* photodiode
vfdref fdref 0 %fd_reset
xf vdd 0 fdf vrst 0 vdd 0 0 0 colf gc_pixel
rholdf fdf fdref 1e9 noisy=0
iinf 0 fdf dc 0 ac 1
xsinkf colf vbn vbnc 0 vdd 0 gc_sink
xtgf fdf 0 ppdf 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppdf ppdf 0 2f

* PGA input in the amplify phase, OUT held, column at its read level and
* group A in at gains 4 and 2, group B at gain 2
ecol colc 0 colh 0 1
voutc outc 0 1.2
xpgac colc innc outc vref 0 %ga %gb vdd 0 gc_pgacap
xotac vref innc outc vbn vdd 0 gc_ota
rholdc innc vref 1e9 noisy=0
iinc 0 innc dc 0 ac 1

.control
ac lin 1 %frequency %frequency
let omega = 2*pi*%frequency

* one MIM of each size, then the nodes
%mim_lines
let c_s_node = imag(1/v(xh.cs))/omega
let c_share = imag(1/v(xs.cr))/omega
let c_fd = imag(1/v(fdf))/omega
let c_inn = imag(1/v(innc))/omega
echo "c_s_node = $&c_s_node"
echo "c_share = $&c_share"
echo "c_fd = $&c_fd"
echo "c_inn = $&c_inn"
.endc
.end
