* column ADC input on VOUT

* The ADC's sampling capacitor tracks VOUT while SH is high and opens with
* it, so C3 and the ADC share one sample. The switch is a transmission gate
* of small lvt devices, its complement from a kit inverter. The sampling
* capacitor is units plates of 15.6 um, 0.5 pF each.
.subckt adc_input vin sh vdd vss units=1
xinvp shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvn shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn vin sh cin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vin shb cin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin cin vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 m={units}
.ends
