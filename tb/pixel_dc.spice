* pixel amplifier and follower DC transfer
.param vdd=1.8
.param rsrc=1k
.param tedge=2n

* Allow more Newton steps at each sweep point, because the servo's high
* loop gain otherwise sends some points to ngspice's transient fallback.
.option itl2=200

vdd vdd 0 {vdd}

* bias with the replica servo closed
vpd pd 0 0
xbias vdd 0 pd vbn vbnc vrst rep rep gc_bias

* reset copy: both switches track, and RST opens with the amplifier on, as in a frame
vrst rstd 0 pwl(0 {vdd} 2u {vdd} {2u+tedge} 0)
rrst rstd rst {rsrc}
vbp bpd 0 pwl(0 0 1.5u 0 {1.5u+tedge} {vdd})
rbp bpd bp {rsrc}
vs1 s1d 0 0
rs1 s1d s1n {rsrc}
vs2 s2d 0 0
rs2 s2d s2n {rsrc}
xpr vdd 0 fdr vrst rst bp s1n s2n 0 colr gc_pixel
xsinkr colr vbn vbnc 0 vdd 0 gc_sink
ccolr colr 0 2p

* transfer gate and photodiode junction on the reset copy's FD, the
* photodiode reset with FD before TG opens
vtg tgd 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tedge} 0)
rtg tgd tg {rsrc}
xtg fdr tg ppd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cppd ppd 0 2f

* DC copy: amplifier on, both switches closed, follower selected
vfd fdd 0 0.7
xpd vdd 0 fdd vrst 0 vdd 0 0 vdd cold gc_pixel
xsinkd cold vbn vbnc 0 vdd 0 gc_sink

.control
set wr_singlescale
set wr_vecnames
tran 1n 2.4u
meas tran fd0 find v(fdr) at=2.4u
let fd0_mv = 1000*fd0
let start = fd0 + 0.02
let stop = fd0 - 0.42
let vrst_mv = 1000*v(vrst)[length(v(vrst)) - 1]
let vamp0_mv = 1000*v(rep)[length(v(rep)) - 1]
echo "fd_reset_mv = $&fd0_mv"
echo "vrst_mv = $&vrst_mv"
echo "vamp0_mv = $&vamp0_mv"
echo $&fd0 > fd_reset.txt
dc vfd $&start $&stop -0.002
wrdata pixel_dc.dat v(fdd) v(cold) v(xpd.amp)
.endc
.end
