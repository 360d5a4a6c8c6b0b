* column loop stability
.param vdd=1.8
.param vddd=1.8
.param vref=1.2
.param vcol=0.45
.option num_threads=1

* bias stand-in, one per loop so that no injection reaches another loop
.subckt bench_bias VBN VBNC VDD VSS
ibn VDD VBN 1u
xdn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibc VDD VBNC 1u
xdc VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
.ends

* PGA column with its loop broken at the OTA's inverting input
.subckt bench_column PX PY VDD VSS s3=0 g2=0 sh=0
xbias VBN VBNC VDD VSS bench_bias

* reference and switch levels
vrefs REFS VSS {vref}
rref REFS REF 1k
vs3 S3S VSS {s3*vddd}
rs3 S3S S3 1k
vg2 G2S VSS {g2*vddd}
rg2 G2S G2 1k
vsh SHS VSS {sh*vddd}
rsh SHS SH 1k

* Column line: the follower's output resistance and the 2 pF load. The source
* sits 60 mV above vcol to make up the sink's drop across 12 kOhm.
vcols COLS VSS {vcol+60m}
rcol COLS COL 12k
ccol COL VSS 2p

* leaves under test
xsink COL VBN VBNC VSS gc_sink
xpga COL PY OUT S3 G2 VDD VSS gc_pgacap
xota REF PX OUT VBN VDD VSS gc_ota
xsh OUT VOUT SH VDD VSS gc_sh

* next stage: an off column-select switch and the bus beyond it
xsel VOUT VSS BUS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cbus BUS VSS 1p

* Bench-only DC paths for the nodes that only capacitors hold. At 1 GOhm the
* junction leakage moves OUT by about 1 mV and the pole-zero pair sits below 1 kHz.
rdc OUT PY 1g
vmid MID VSS 0.8
rvout VOUT MID 1g
rbus BUS MID 1g
.ends

vsup vdd 0 {vdd}

* reset phase, S3 closed and SH open, with the switched C2 on OUT (gain 4) or across S3 (gain 2)
xreset_gain4 px_reset_gain4 py_reset_gain4 vdd 0 bench_column s3=1 g2=0 sh=0
vp_reset_gain4 px_reset_gain4 py_reset_gain4 dc 0 ac 1
ip_reset_gain4 0 px_reset_gain4 dc 0 ac 0
xreset_gain2 px_reset_gain2 py_reset_gain2 vdd 0 bench_column s3=1 g2=1 sh=0
vp_reset_gain2 px_reset_gain2 py_reset_gain2 dc 0 ac 1
ip_reset_gain2 0 px_reset_gain2 dc 0 ac 0

* amplify phase, S3 open and SH tracking
xamplify_gain4 px_amplify_gain4 py_amplify_gain4 vdd 0 bench_column s3=0 g2=0 sh=1
vp_amplify_gain4 px_amplify_gain4 py_amplify_gain4 dc 0 ac 1
ip_amplify_gain4 0 px_amplify_gain4 dc 0 ac 0
xamplify_gain2 px_amplify_gain2 py_amplify_gain2 vdd 0 bench_column s3=0 g2=1 sh=1
vp_amplify_gain2 px_amplify_gain2 py_amplify_gain2 dc 0 ac 1
ip_amplify_gain2 0 px_amplify_gain2 dc 0 ac 0

.control
* A further loop joins the worst with its probe nodes px_NAME and py_NAME, its
* sources vp_NAME and ip_NAME, and NAME added to this list.
set loops = ( reset_gain4 reset_gain2 amplify_gain4 amplify_gain2 )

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
  echo "pm_{$loop}_deg = $&margin"
  if margin < phase_margin_deg
    let phase_margin_deg = margin
  end
end

echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
