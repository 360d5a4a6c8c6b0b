* pixel phases of a frame, repeated every tframe from t1
* frame timing, from each frame start
.param tint=0.5u tamp=1u trst=1.3u ts2=2.3u ttg=2.4u ts1=3.8u trh=3.85u tbp=3.9u tsel=4u tframe=8u
.param tshare={tsel+1.3u} tend={tsel+3.8u}

* pixel phases, repeated every frame from t1
* RST closes again before BP falls and holds FD through the row, so BP's
* edge cannot pull the floating FD below VSS
vrst rstd 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0 {trh} 0 {trh+tedge} {vdd} {tframe} {vdd}) td={t1} r=0
vtg tgd 0 pwl(0 {vdd} {tint} {vdd} {tint+tedge} 0 {ttg} 0 {ttg+tedge} {vdd} {ttg+0.4u} {vdd}
+ {ttg+0.4u+tedge} 0 {tframe-tedge} 0 {tframe} {vdd}) td={t1} r=0
vbp bpd 0 pwl(0 0 {tamp} 0 {tamp+tedge} {vdd} {tbp} {vdd} {tbp+tedge} 0 {tframe} 0) td={t1} r=0
vs1 s1d 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts1} 0 {ts1+tedge} {vdd} {tframe} {vdd}) td={t1} r=0
vs2 s2d 0 pwl(0 {vdd} {tamp} {vdd} {tamp+tedge} 0 {ts2} 0 {ts2+tedge} {vdd}
+ {tshare} {vdd} {tshare+tedge} 0 {tend} 0 {tend+tedge} {vdd} {tframe} {vdd}) td={t1} r=0
vsel seld 0 pwl(0 0 {tsel} 0 {tsel+tedge} {vdd} {tend} {vdd} {tend+tedge} 0 {tframe} 0) td={t1} r=0
vint intd 0 pwl(0 0 {tint} 0 {tint+tedge} 1 {tamp} 1 {tamp+tedge} 0 {tframe} 0) td={t1} r=0
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}
