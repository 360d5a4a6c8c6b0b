* gc_bias VRST servo loop gain
.param vdd=1.8
.param vddd=1.8
.option num_threads=1

* Bias the servo block
vservo_supply servo_vdd 0 {vdd}
vservo_pd servo_pd_source 0 0
rservo_pd servo_pd_source servo_pd 1k
xservo_bias servo_vdd 0 servo_pd servo_vbn servo_vbnc servo_vrst servo_rep servo_sense gc_bias

* Load VRST with a pixel in global reset
xservo_reset servo_vrst servo_vdd servo_fd 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Estimate the FD and photodiode load
cservo_fd servo_fd 0 10f

* Probe between REP and SENSE, 0 V at DC
vservo_probe servo_sense servo_rep dc 0 ac 0
iservo_probe 0 servo_sense dc 0 ac 0

.control
* Inject a voltage, then a current
alter @vservo_probe[acmag] = 1
alter @iservo_probe[acmag] = 0
ac dec 40 100 10g
let servo_tv = -v(servo_rep) / v(servo_sense)
set servo_voltage_plot = $curplot
alter @vservo_probe[acmag] = 0
alter @iservo_probe[acmag] = 1
ac dec 40 100 10g
let servo_iv = i(vservo_probe)
let servo_ti = servo_iv / (1 - servo_iv)

* Combine both into the loop gain
let servo_tv = {$servo_voltage_plot}.servo_tv
let servo_t = (servo_tv * servo_ti - 1) / (servo_tv + servo_ti + 2)
let servo_mag = abs(servo_t)
let servo_phase = 180 / pi * cph(servo_t)

* Find the phase at unity gain
let servo_pm_deg = -1
let servo_k = 0
let servo_n = length(servo_mag) - 1
while servo_k < servo_n
  if servo_mag[servo_k] >= 1 and servo_mag[servo_k + 1] < 1
    let servo_a = servo_mag[servo_k]
    let servo_b = servo_mag[servo_k + 1]
    let servo_w = (ln(servo_a)) / (ln(servo_a) - ln(servo_b))
    let servo_p = servo_phase[servo_k] + servo_w * (servo_phase[servo_k + 1] - servo_phase[servo_k])
    let servo_pm_deg = 180 + servo_p
    break
  end
  let servo_k = servo_k + 1
end
echo "servo_pm_deg = $&servo_pm_deg"
.endc
.end
