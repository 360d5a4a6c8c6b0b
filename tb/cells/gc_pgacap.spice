* PGA capacitor ratio at every gain
.param vdd=1.8
.param vddd=1.8
.param vinn=1.2
.param vcol=0.5
.param vout=0.8

* One leg for each gain and driven plate. INN sits on a 0 V AC source at its
* operating point, as at the OTA's virtual ground, so the current in that
* source measures the capacitance from the driven plate. COL comes from the
* column line and OUT from the OTA, each through 100 Ohm.
.subckt ratio_leg vdd ga=0 gb=0 acol=0 aout=0
vcolsrc colsrc 0 dc {vcol} ac {acol}
rcol colsrc col 100
voutsrc outsrc 0 dc {vout} ac {aout}
rout outsrc out 100
vinn inn 0 dc {vinn}
vs3 s3src 0 0
rs3 s3src s3 1k
vga gasrc 0 {ga*vddd}
rga gasrc ga 1k
vgb gbsrc 0 {gb*vddd}
rgb gbsrc gb 1k
vref ref 0 {vinn}
xdut col inn out ref s3 ga gb vdd 0 gc_pgacap
.ends

vsup vdd 0 {vdd}
xcol8 vdd ratio_leg acol=1
xout8 vdd ratio_leg aout=1
xcol4 vdd ratio_leg ga=1 acol=1
xout4 vdd ratio_leg ga=1 aout=1
xcol2 vdd ratio_leg ga=1 gb=1 acol=1
xout2 vdd ratio_leg ga=1 gb=1 aout=1

.control
ac lin 1 100k 100k
echo "ratio: AC point at 100 kHz done"

* Take capacitance from the imaginary part only, so switch and leakage
* conductance stays out of the ratio. Divide by the plate's own voltage,
* so the source resistance drops out too.
let omega = 2*pi*real(frequency)
let ratio_error = 0
foreach gain 8 4 2
  let c1_gain{$gain} = imag(i(v.xcol{$gain}.vinn)/v(xcol{$gain}.col))/omega
  let c2_gain{$gain} = imag(i(v.xout{$gain}.vinn)/v(xout{$gain}.out))/omega
  let ratio_gain{$gain} = c1_gain{$gain}/c2_gain{$gain}
  let error = 100*abs(ratio_gain{$gain}/$gain - 1)
  if error > ratio_error
    let ratio_error = error
  end
end
let c1_ff = c1_gain4*1e15
let c2_gain8_ff = c2_gain8*1e15
let c2_gain4_ff = c2_gain4*1e15
let c2_gain2_ff = c2_gain2*1e15

echo "c1_ff = $&c1_ff"
echo "c2_gain8_ff = $&c2_gain8_ff"
echo "c2_gain4_ff = $&c2_gain4_ff"
echo "c2_gain2_ff = $&c2_gain2_ff"
echo "ratio_gain8 = $&ratio_gain8"
echo "ratio_gain4 = $&ratio_gain4"
echo "ratio_gain2 = $&ratio_gain2"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
