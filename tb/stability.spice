* stability of every feedback loop
.param vdd=1.8
.param vddd=1.8
.param vref=1.2
.option num_threads=1

.include tb/common/adc_input.spice

* With five loops in one deck, ngspice's operating point for the AC runs fails
* at ss, -40 C with low passives and falls back to a transient one that leaves
* the amplify-phase loops railed. A 1 Tohm shunt on every node and a gmin of
* 10 pS converge it; both are a hundred times or more above the deck's own
* 1 Gohm DC paths.
.option rshunt=1e12 gmin=1e-11

* PGA column with its loop broken at the OTA's inverting input
.subckt bench_column PX PY VDD VSS s3=0 ga=0 gb=0 sh=0
xbias VDD VSS VSS VBN VBNC VRST REP REP gc_bias

* reference and switch levels
vrefs REFS VSS {vref}
rref REFS REF 1k
vs3 S3S VSS {s3*vddd}
rs3 S3S S3 1k
vga GAS VSS {ga*vddd}
rga GAS GA 1k
vgb GBS VSS {gb*vddd}
rgb GBS GB 1k
vsh SHS VSS {sh*vddd}
rsh SHS SH 1k

* Column line: a pixel whose follower reads its amplifier at the reset
* level, so C_R's node has a DC path, and the 2 pF load
xpix VDD VSS FD VRST VDD VDD VSS VSS VDD COL gc_pixel
ccol COL VSS 2p

* leaves under test
xsink COL VBN VBNC VSS VDD VSS gc_sink
xpga COL PY OUT REF S3 GA GB VDD VSS gc_pgacap
xota REF PX OUT VBN VDD VSS gc_ota
xsh OUT VOUT SH VDD VSS gc_sh

* next stage: the column ADC's input, tracking with C3
xadc VOUT SH VDD VSS adc_input

* Bench-only DC paths for the nodes that only capacitors hold. At 1 GOhm the
* junction leakage moves OUT by about 1 mV and the pole-zero pair sits below 1 kHz.
rdc OUT PY 1g
vmid MID VSS 0.8
rvout VOUT MID 1g
rcin xadc.cin MID 1g
.ends

vsup vdd 0 {vdd}

* VRST servo, its loop broken between REP and SENSE, VRST loaded by a pixel
* in global reset
xbias_servo vdd 0 0 vbn_servo vbnc_servo vrst_servo py_servo px_servo gc_bias
xpix_servo vdd 0 fd_servo vrst_servo vdd vdd 0 0 0 col_servo gc_pixel
xsink_servo col_servo vbn_servo vbnc_servo 0 vdd 0 gc_sink
cppd_servo fd_servo 0 2f
vp_servo px_servo py_servo dc 0 ac 1
ip_servo 0 px_servo dc 0 ac 0

* reset phase, S3 closed and SH open, and amplify phase, S3 open and SH
* tracking, at gains 8, 4 and 2
xreset_gain8 px_reset_gain8 py_reset_gain8 vdd 0 bench_column s3=1 sh=0
vp_reset_gain8 px_reset_gain8 py_reset_gain8 dc 0 ac 1
ip_reset_gain8 0 px_reset_gain8 dc 0 ac 0
xreset_gain4 px_reset_gain4 py_reset_gain4 vdd 0 bench_column s3=1 ga=1 sh=0
vp_reset_gain4 px_reset_gain4 py_reset_gain4 dc 0 ac 1
ip_reset_gain4 0 px_reset_gain4 dc 0 ac 0
xreset_gain2 px_reset_gain2 py_reset_gain2 vdd 0 bench_column s3=1 ga=1 gb=1 sh=0
vp_reset_gain2 px_reset_gain2 py_reset_gain2 dc 0 ac 1
ip_reset_gain2 0 px_reset_gain2 dc 0 ac 0
xamplify_gain8 px_amplify_gain8 py_amplify_gain8 vdd 0 bench_column s3=0 sh=1
vp_amplify_gain8 px_amplify_gain8 py_amplify_gain8 dc 0 ac 1
ip_amplify_gain8 0 px_amplify_gain8 dc 0 ac 0
xamplify_gain4 px_amplify_gain4 py_amplify_gain4 vdd 0 bench_column s3=0 ga=1 sh=1
vp_amplify_gain4 px_amplify_gain4 py_amplify_gain4 dc 0 ac 1
ip_amplify_gain4 0 px_amplify_gain4 dc 0 ac 0
xamplify_gain2 px_amplify_gain2 py_amplify_gain2 vdd 0 bench_column s3=0 ga=1 gb=1 sh=1
vp_amplify_gain2 px_amplify_gain2 py_amplify_gain2 dc 0 ac 1
ip_amplify_gain2 0 px_amplify_gain2 dc 0 ac 0

.control
* A further loop joins the worst with its probe nodes px_NAME and py_NAME, its
* sources vp_NAME and ip_NAME, and NAME added to this list.
set loops = ( reset_gain8 reset_gain4 reset_gain2 amplify_gain8 amplify_gain4 amplify_gain2 servo )

* inject voltage, then current
op
ac dec 50 100 1g
foreach loop $loops
  alter @vp_{$loop}[acmag]=0
  alter @ip_{$loop}[acmag]=1
end
ac dec 50 100 1g

* Return ratio by double injection (Middlebrook, Measurement of loop gain in
* feedback systems, 1975): T = (Tv*Ti - 1)/(Tv + Ti + 2).
let phase_margin_deg = 360
foreach loop $loops
  let vy = ac1.v(py_$loop)
  let vx = ac1.v(px_$loop)
  let tv = -vy/vx
  let iy = i(vp_$loop)
  let ti = iy/(1-iy)
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  meas ac crossover_{$loop}_hz when loop_mag=1 fall=1
  meas ac phase_at_crossover_{$loop}_deg find loop_phase when loop_mag=1 fall=1
  let margin = 180 + phase_at_crossover_{$loop}_deg
  let pm_{$loop} = margin
  echo "pm_{$loop}_deg = $&margin"
  if margin < phase_margin_deg
    let phase_margin_deg = margin
  end
end

echo "phase_margin_deg = $&phase_margin_deg"

* worst of the two gain-8 loops, for their own row
let pm_gain8_deg = pm_reset_gain8
if pm_amplify_gain8 < pm_gain8_deg
  let pm_gain8_deg = pm_amplify_gain8
end
echo "pm_gain8_deg = $&pm_gain8_deg"
.endc
.end
