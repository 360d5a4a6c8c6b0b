* model: sampled noise terms at gain 4
.include "%header"
.include "%cells"
.option num_threads=1

vdd vdd 0 {vdd}
vhi hi 0 {vddd}
vref vref 0 1.2
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias
ecr crref 0 rep 0 1

* Each sampled term is the integrated .noise of the configuration that the
* opening switch freezes, from 100 kHz up, because the pixel CDS and the PGA
* CDS cancel what lies below. Nodes that only capacitors hold get a
* noiseless 1 Gohm path for the operating point. The sink's VBN is held
* through the row, so the bias noise frozen there cancels in the CDS.

* the sampled configurations at the transfer run's FD level, gain 4
.param fd_level=%fd_reset gain=4
.include "%root/tb/common/adc_input.spice"
.include "%root/tb/common/noise_phases.spice"

.control
* small-signal gains
ac lin 1 10k 10k
let a_ss = mag(v(xg.amp))
let g_ss = mag(v(colg))/a_ss
echo "a_ss = $&a_ss"
echo "g_ss = $&g_ss"

* integrated noise of each frozen node
noise v(xr.cr) vfdr dec 10 100k 10G
echo "sampled_r = $&onoise_total"
noise v(xs.cs) vfds dec 10 100k 10G
echo "sampled_s = $&onoise_total"
noise v(innp, colp) vfdr dec 10 100k 10G
echo "pga_reset = $&onoise_total"
noise v(vouta) vfdr dec 10 100k 10G
echo "amplify = $&onoise_total"
.endc
.end
