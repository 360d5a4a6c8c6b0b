* gc_ota loop gain and open-loop gain
.param vdd=1.8
.param vref=1.2

vsup vdd 0 {vdd}

* drive REF through 1 kOhm
vref refs 0 {vref}
rref refs ref 1k

* Follower with 1.6 pF on OUT, its loop broken between OUT (py) and INN (px).
* Each copy has its own bias diode at 1 uA, as in gc_bias.
ibias_loop vdd vbn_loop 1u
xbias_loop vbn_loop vbn_loop 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloop ref px py vbn_loop vdd 0 gc_ota
cload_loop py 0 1.6p
vp px py dc 0 ac 1
ip 0 px dc 0 ac 0

* Open-loop copy with the 2.6 pF of the PGA and the hold capacitor. Its loop is
* closed at DC only, through a 1 GOhm and 1 F pole near 0.2 nHz, so OUT sits at 1.2 V.
ibias_open vdd vbn_open 1u
xbias_open vbn_open vbn_open 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vstim stim 0 dc 0 ac 0
xopen ref inn_open out_open vbn_open vdd 0 gc_ota
rfb out_open inn_open 1g
cfb inn_open stim 1
cload_open out_open 0 2.6p

.control
* settle both copies
op
let vout_v = v(out_open)
echo "vout_v = $&vout_v"

* inject voltage, then current
ac dec 50 1 1g
alter @vp[acmag]=0
alter @ip[acmag]=1
alter @vstim[acmag]=1
ac dec 50 1 1g

* Return ratio by double injection (Middlebrook, Measurement of loop gain in
* feedback systems, 1975): T = (Tv*Ti - 1)/(Tv + Ti + 2).
let tv = -ac1.v(py)/ac1.v(px)
let iy = i(vp)
let ti = iy/(1-iy)
let loop_gain = (tv*ti-1)/(tv+ti+2)
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_at_crossover_deg find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180 + phase_at_crossover_deg
echo "phase_margin_deg = $&phase_margin_deg"

* read the open-loop gain from INN at 1 Hz
let open_gain_db = db(ac2.v(out_open))
meas ac dc_gain_db find open_gain_db at=1
.endc
.end
