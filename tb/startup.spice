* gc_bias reference start-up
.param vdd=1.8
.param vddd=1.8
.option num_threads=1

* Use Gear integration, because trapezoidal ringing in the ammeter
* currents reads several percent off the true sink current.
.option method=gear

* Release PD on a steady supply
vsup_release vdd_release 0 {vdd}
vpd_release pd_release_src 0 pulse({vddd} 0 1u 5n 5n 100u 200u)
rpd_release pd_release_src pd_release 1k
xrelease vdd_release 0 pd_release vbn_release vbnc_release vrst_release rep_release rep_release gc_bias
cload_release vrst_release 0 10f

* Ramp the supply with PD low
vsup_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vpd_ramp pd_ramp_src 0 0
rpd_ramp pd_ramp_src pd_ramp 1k
xramp vdd_ramp 0 pd_ramp vbn_ramp vbnc_ramp vrst_ramp rep_ramp rep_ramp gc_bias
cload_ramp vrst_ramp 0 10f

* Read the unit current on VBN
vhold hold 0 0.9
vamm_release hold drain_release 0
xunit_release drain_release vbn_release 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vamm_ramp hold drain_ramp 0
xunit_ramp drain_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Load VBN and VBNC with the column gates
xcolumn_release hold vbn_release 0 0 sky130_fd_pr__nfet_01v8 W=48 L=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006
xcascode_release hold vbnc_release 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xcolumn_ramp hold vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 W=48 L=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.006 nrs=0.006
xcascode_ramp hold vbnc_ramp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029

.control
save i(vamm_release) i(vamm_ramp)
tran 5n 30u

* Resample on a 5 ns grid
linearize i(vamm_release) i(vamm_ramp)
let grid = 5n
let k_release = floor((1u + 2u) / grid + 0.5)
let k_ramp = floor((10u + 2u) / grid + 0.5)
let k_end = length(time) - 1
let i_release = i(vamm_release)
let i_ramp = i(vamm_ramp)

* Compare 2 us after each start with the end
let error_release = 100 * abs(i_release[k_release] / i_release[k_end] - 1)
let error_ramp = 100 * abs(i_ramp[k_ramp] / i_ramp[k_end] - 1)

* Flag a reference that never started
if i_release[k_end] < 1e-7
  let error_release = 100
end
if i_ramp[k_end] < 1e-7
  let error_ramp = 100
end

* Report the worse case
let iref_error_pct = max(error_release, error_ramp)
echo "iref_error_pct = $&iref_error_pct"
.endc
.end
