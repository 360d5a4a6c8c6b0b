* PGA capacitor ratio at both gains
.param vdd=1.8
.param vddd=1.8
.param vinn=1.2
.param vcol=0.5
.param vout=0.8

* One leg for each gain and driven plate. INN sits on a 0 V AC source at its
* operating point, as at the OTA's virtual ground, so the current in that
* source measures the capacitance from the driven plate. COL comes from the
* column line and OUT from the OTA, each through 100 Ohm.
.subckt ratio_leg vdd g2=0 acol=0 aout=0
vcolsrc colsrc 0 dc {vcol} ac {acol}
rcol colsrc col 100
voutsrc outsrc 0 dc {vout} ac {aout}
rout outsrc out 100
vinn inn 0 dc {vinn}
vs3 s3src 0 0
rs3 s3src s3 1k
vg2 g2src 0 {g2*vddd}
rg2 g2src g2 1k
xdut col inn out s3 g2 vdd 0 gc_pgacap
.ends

vsup vdd 0 {vdd}
xcol4 vdd ratio_leg g2=0 acol=1
xout4 vdd ratio_leg g2=0 aout=1
xcol2 vdd ratio_leg g2=1 acol=1
xout2 vdd ratio_leg g2=1 aout=1

.control
ac lin 1 100k 100k
echo "ratio: AC point at 100 kHz done"

* Take capacitance from the imaginary part only, so switch and leakage
* conductance stays out of the ratio. Divide by the plate's own voltage,
* so the source resistance drops out too.
let omega = 2*pi*real(frequency)
let c1_gain4 = imag(i(v.xcol4.vinn)/v(xcol4.col))/omega
let c2_gain4 = imag(i(v.xout4.vinn)/v(xout4.out))/omega
let c1_gain2 = imag(i(v.xcol2.vinn)/v(xcol2.col))/omega
let c2_gain2 = imag(i(v.xout2.vinn)/v(xout2.out))/omega
let ratio_gain4 = c1_gain4/c2_gain4
let ratio_gain2 = c1_gain2/c2_gain2
let error_gain4 = 100*abs(ratio_gain4/4 - 1)
let error_gain2 = 100*abs(ratio_gain2/2 - 1)
let ratio_error = error_gain4
if error_gain2 > error_gain4
  let ratio_error = error_gain2
end
let c1_ff = c1_gain4*1e15
let c2_gain4_ff = c2_gain4*1e15
let c2_gain2_ff = c2_gain2*1e15

echo "c1_ff = $&c1_ff"
echo "c2_gain4_ff = $&c2_gain4_ff"
echo "c2_gain2_ff = $&c2_gain2_ff"
echo "ratio_gain4 = $&ratio_gain4"
echo "ratio_gain2 = $&ratio_gain2"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
