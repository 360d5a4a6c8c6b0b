* read noise at FD, gain 4: .noise estimate plus the sampled kT/C terms
.param vdd=1.8 vddd=1.8
.param kick=0.03

* Each sampled term is the integrated .noise of the configuration that the
* opening switch freezes, from 100 kHz up: the pixel CDS and the PGA CDS
* cancel what lies below. ngspice has no periodic noise analysis, so the
* sum is an estimate. Nodes that only capacitors hold get a noiseless
* 1 Gohm path for the operating point. The sink holds its VBN from the row
* start, before the PGA reset is sampled, so in both row phases that gate
* is held and the bias noise frozen there cancels in the CDS.

vdd vdd 0 {vdd}
vhi hi 0 {vddd}
vref vref 0 1.2
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
ecr crref 0 rep 0 1

* reset sample: amplifier on, S1 and S2 closed, frozen on C_R
vfdr fdr 0 dc 0.7 ac 1
xr vdd 0 fdr fdr 0 vdd 0 0 0 colr gc_pixel
xsinkr colr vbn vbnc 0 vdd 0 gc_sink

* signal sample: S2 open, frozen on C_S
vfds fds 0 dc 0.7 ac 1
xs vdd 0 fds fds 0 vdd 0 vdd 0 cols gc_pixel
xsinks cols vbn vbnc 0 vdd 0 gc_sink
rholds xs.cr 0 1e9 noisy=0

* PGA reset: V_CR read, S3 closed, frozen on C1 when S3 opens
xp vdd 0 0 0 0 0 vdd vdd vdd colp gc_pixel
rholdp xp.cr crref 1e9 noisy=0
rholdp2 xp.cs crref 1e9 noisy=0
ccolp colp 0 2p
xsinkp colp vbn vbnc hi vdd 0 gc_sink
rbiasp xsinkp.vbnh vbn 1e9 noisy=0
xpgap colp innp outp hi 0 vdd 0 gc_pgacap
xotap vref innp outp vbn vdd 0 gc_ota
xshp outp voutp 0 vdd 0 gc_sh
xselp voutp 0 busp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbusp busp 0 1p

* amplify phase: share, S3 open, SH tracking, frozen on C3 when SH opens
xa vdd 0 0 0 0 0 vdd 0 vdd cola gc_pixel
rholda xa.cr crref 1e9 noisy=0
ccola cola 0 2p
xsinka cola vbn vbnc hi vdd 0 gc_sink
rbiasa xsinka.vbnh vbn 1e9 noisy=0
xpgaa cola inna outa 0 0 vdd 0 gc_pgacap
xotaa vref inna outa vbn vdd 0 gc_ota
rdca inna outa 1e9 noisy=0
xsha outa vouta hi vdd 0 gc_sh
xsela vouta 0 busa 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbusa busa 0 1p

* small-signal A and G_SF at the reset point
vfdg fdg 0 dc 0.7 ac 1
xg vdd 0 fdg fdg 0 vdd 0 0 vdd colg gc_pixel
xsinkg colg vbn vbnc 0 vdd 0 gc_sink

.csparam kick={kick}

.control
op
let fd = v(vrst) - kick
alter vfdr dc = $&fd
alter vfds dc = $&fd
alter vfdg dc = $&fd

ac lin 1 10k 10k
let a_ss = mag(v(xg.amp))
let g_ss = mag(v(colg))/a_ss
set a_ss = $&a_ss
set g_ss = $&g_ss

noise v(xr.cr) vfdr dec 10 100k 10G
set n_r = $&onoise_total
noise v(xs.cs) vfds dec 10 100k 10G
set n_s = $&onoise_total
noise v(innp, colp) vfdr dec 10 100k 10G
set n_p = $&onoise_total
noise v(vouta) vfdr dec 10 100k 10G
set n_a = $&onoise_total

* refer each term to FD at gain 4
let a_ss = $a_ss
let g_ss = $g_ss
let n_r = $n_r
let n_s = $n_s
let n_p = $n_p
let n_a = $n_a
let pixel = sqrt(n_r^2 + n_s^2)/a_ss
let reset = n_p/(a_ss/2*g_ss)
let amplify = n_a/(a_ss/2*g_ss*4)
let total = 1e6*sqrt(pixel^2 + reset^2 + amplify^2)
let pixel_uv = 1e6*pixel
let reset_uv = 1e6*reset
let amplify_uv = 1e6*amplify
echo "a_small_signal = $&a_ss"
echo "g_sf_small_signal = $&g_ss"
echo "pixel_noise_uv = $&pixel_uv"
echo "pga_reset_noise_uv = $&reset_uv"
echo "amplify_noise_uv = $&amplify_uv"
echo "read_noise_uv = $&total"
.endc
.end
