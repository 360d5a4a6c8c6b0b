* gain code held at the gain parameter: GAIN0 high at gain 4, GAIN1 at gain 8
vgain0 gain0d 0 {abs(gain - 4) < 1 ? vddd : 0}
vgain1 gain1d 0 {gain > 6 ? vddd : 0}
