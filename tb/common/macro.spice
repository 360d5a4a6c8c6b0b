* the macro in its bench: supplies, clock, gain, reference, photodiode and loads

.include spice/golden_column.spice

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* clock: rising edges at multiples of 100 ns, phases move on falling edges
vclk clkd 0 pulse(0 {vddd} 0 {tedge} {tedge} {50n-tedge} 100n)
rclk clkd clk {rsrc}

* gain code, from the deck's sources on gain0d and gain1d, and PGA reference
rgain0 gain0d gain0 {rsrc}
rgain1 gain1d gain1 {rsrc}
vref vrefd 0 1.2
rref vrefd vref {rsrc}

* pinned photodiode, filled by the deck's charge source on q
.include tb/common/photodiode.spice
xphoto fd tg tgd q photodiode

* macro, with the 2 pF column line and the output's next stage
xdut vdd vddd 0 fd rst bp s1n s2n sel clk pd gain0 gain1 vref col vout ready sh golden_column
ccol col 0 2p

* column ADC input of 0.5 pF per unit, on its own supply, outside the
* macro's current
.param adc_units=1
.include tb/common/adc_input.spice
vadc vadc 0 {vdd}
xadc vout sh vadc 0 adc_input units={adc_units}
