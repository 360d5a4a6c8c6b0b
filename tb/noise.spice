* read noise at FD: .noise estimate plus the sampled kT/C terms
.param vdd=1.8 vddd=1.8 gain=4
.param kick=0.03

* Each sampled term is the integrated .noise of the configuration that the
* opening switch freezes, from 100 kHz up: the pixel CDS and the PGA CDS
* cancel what lies below. ngspice has no periodic noise analysis, so the
* sum is an estimate. Nodes that only capacitors hold get a noiseless
* 1 Gohm path for the operating point. The sink holds its VBN from the row
* start, before the PGA reset is sampled, so in both row phases that gate
* is held and the bias noise frozen there cancels in the CDS.

* The bias lines reach the blocks through noiseless switch resistors, so a
* second run can hold them on quiet sources at the same levels. The noise
* that this removes is shared by every column of an array (row noise).
vdd vdd 0 {vdd}
vhi hi 0 {vddd}
vref vref 0 1.2
xbias vdd 0 0 vbnb vbncb vrst rep rep gc_bias
ecr crref 0 rep 0 1
rvbn vbnb vbn 1m noisy=0
rvbnc vbncb vbnc 1m noisy=0
vvbnq vbnq 0 0
vvbncq vbncq 0 0
rvbnq vbnq vbn 1e15 noisy=0
rvbncq vbncq vbnc 1e15 noisy=0

.param fd_level=0.7
.include tb/common/adc_input.spice
.include tb/common/noise_phases.spice

.csparam kick={kick}
.csparam pga_gain={gain}

.control
op
let fd = v(vrst) - kick
let vbn_level = v(vbn)
let vbnc_level = v(vbnc)
set vbn_level = "$&vbn_level"
set vbnc_level = "$&vbnc_level"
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

* hold the bias lines on quiet sources and run the four terms again
alter vvbnq dc = $vbn_level
alter vvbncq dc = $vbnc_level
alter rvbn r = 1e15
alter rvbnc r = 1e15
alter rvbnq r = 1m
alter rvbncq r = 1m
noise v(xr.cr) vfdr dec 10 100k 10G
set q_r = $&onoise_total
noise v(xs.cs) vfds dec 10 100k 10G
set q_s = $&onoise_total
noise v(innp, colp) vfdr dec 10 100k 10G
set q_p = $&onoise_total
noise v(vouta) vfdr dec 10 100k 10G
set q_a = $&onoise_total

* rms at FD for 1 nV/rtHz of white noise on VREF, then on VDD, from its
* transfer to the four frozen nodes over the same band
alter vfdr acmag = 0
alter vfds acmag = 0
alter vfdg acmag = 0
foreach source vref vdd
  alter $source acmag = 1
  ac dec 10 100k 10G
  let f = real(frequency)
  let last = length(f) - 1
  let prior = last - 1
  let df = f[1,$&last] - f[0,$&prior]
  let h_r = mag(v(xr.cr))^2
  let h_s = mag(v(xs.cs))^2
  let h_p = mag(v(innp) - v(colp))^2
  let h_a = mag(v(vouta))^2
  let band_r = mean((h_r[1,$&last] + h_r[0,$&prior])/2*df)*last
  let band_s = mean((h_s[1,$&last] + h_s[0,$&prior])/2*df)*last
  let band_p = mean((h_p[1,$&last] + h_p[0,$&prior])/2*df)*last
  let band_a = mean((h_a[1,$&last] + h_a[0,$&prior])/2*df)*last
  let a = $a_ss
  let g = $g_ss
  let at_fd = 1e-3*sqrt((band_r + band_s)/a^2 + band_p/(a/2*g)^2 + band_a/(a/2*g*pga_gain)^2)
  echo "fd_uv_per_nv_$source = $&at_fd"
  alter $source acmag = 0
end

* refer each term to FD at the run's gain
let a_ss = $a_ss
let g_ss = $g_ss
let n_r = $n_r
let n_s = $n_s
let n_p = $n_p
let n_a = $n_a
let pixel = sqrt(n_r^2 + n_s^2)/a_ss
let reset = n_p/(a_ss/2*g_ss)
let amplify = n_a/(a_ss/2*g_ss*pga_gain)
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

* row noise: what holding the bias lines removed, at FD
let q_r = $q_r
let q_s = $q_s
let q_p = $q_p
let q_a = $q_a
let quiet = 1e6*sqrt((q_r^2 + q_s^2)/a_ss^2 + (q_p/(a_ss/2*g_ss))^2 + (q_a/(a_ss/2*g_ss*pga_gain))^2)
let row_power = total^2 - quiet^2
echo "column_noise_uv = $&quiet"
if row_power >= 0
  let row = sqrt(row_power)
  let row_share = 100*row_power/total^2
  echo "row_noise_uv = $&row"
  echo "row_noise_share_pct = $&row_share"
else
  echo "error: the quiet bias lines raised the noise"
end
.endc
.end
