* the sampled configurations of the read-noise estimate, FD at {fd_level}

* reset sample: amplifier on, S1 and S2 closed, frozen on C_R
vfdr fdr 0 dc {fd_level} ac 1
xr vdd 0 fdr fdr 0 vdd 0 0 0 colr gc_pixel
xsinkr colr vbn vbnc 0 vdd 0 gc_sink

* signal sample: S2 open, frozen on C_S
vfds fds 0 dc {fd_level} ac 1
xs vdd 0 fds fds 0 vdd 0 vdd 0 cols gc_pixel
xsinks cols vbn vbnc 0 vdd 0 gc_sink
rholds xs.cr 0 1e9 noisy=0

* PGA gain code: group A in at gains 4 and 2, group B at gain 2
vgasel gasel 0 {gain < 6 ? vddd : 0}
vgbsel gbsel 0 {gain < 3 ? vddd : 0}

* PGA reset: V_CR read, S3 closed, frozen on C1 when S3 opens
xp vdd 0 0 0 0 0 vdd vdd vdd colp gc_pixel
rholdp xp.cr crref 1e9 noisy=0
rholdp2 xp.cs crref 1e9 noisy=0
ccolp colp 0 2p
xsinkp colp vbn vbnc hi vdd 0 gc_sink
rbiasp xsinkp.vbnh vbn 1e9 noisy=0
xpgap colp innp outp vref hi gasel gbsel vdd 0 gc_pgacap
xotap vref innp outp vbn vdd 0 gc_ota
xshp outp voutp 0 vdd 0 gc_sh
xadcp voutp 0 vdd 0 adc_input
rholdadcp xadcp.cin crref 1e9 noisy=0

* amplify phase: share, S3 open, SH tracking, frozen on C3 when SH opens
xa vdd 0 0 0 0 0 vdd 0 vdd cola gc_pixel
rholda xa.cr crref 1e9 noisy=0
ccola cola 0 2p
xsinka cola vbn vbnc hi vdd 0 gc_sink
rbiasa xsinka.vbnh vbn 1e9 noisy=0
xpgaa cola inna outa vref 0 gasel gbsel vdd 0 gc_pgacap
xotaa vref inna outa vbn vdd 0 gc_ota
rdca inna outa 1e9 noisy=0
xsha outa vouta hi vdd 0 gc_sh
xadca vouta hi vdd 0 adc_input

* small-signal A and G_SF at the reset point
vfdg fdg 0 dc {fd_level} ac 1
xg vdd 0 fdg fdg 0 vdd 0 0 vdd colg gc_pixel
xsinkg colg vbn vbnc 0 vdd 0 gc_sink
