* column settling at gain 4 and gain 2
.param vdd=1.8
.param vddd=1.8
.param vref=1.2
.param vcol=0.4
.param col_step=0.2
.option num_threads=1
.include spice/gc_column.spice

* supplies, the bias stand-in on its own source
vsup vdd 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
ibn vdd_bias vbn 1u
xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
ibc vdd_bias vbnc 1u
xdc vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* reference
vrefs refs 0 {vref}
rref refs ref 1k

* Row phases on a 100 ns cycle. S3 opens at cycle 10, SH tracks from cycle 13
* to 35, and S3 closes again at cycle 45 so that the hold sees a full swing.
vs3 s3s 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 4.5u 0 4.501u {vddd})
rs3 s3s s3 1k
vsh shs 0 pwl(0 0 1.3u 0 1.301u {vddd} 3.5u {vddd} 3.501u 0)
rsh shs sh 1k
vg2 g2s 0 {vddd}
rg2 g2s g2 1k

* Column lines: the share at cycle 12 through the follower's resistance. Each
* source sits 60 mV above vcol to make up the sink's drop across 12 kOhm.
vcols_step cols_step 0 pwl(0 {vcol+60m} 1.2u {vcol+60m} 1.21u {vcol+60m+col_step})
vcols_dark cols_dark 0 {vcol+60m}

* columns at gain 4 and gain 2, each with a dark twin that sees no share
.subckt bench_column COLS REF VOUT S3 G2 SH VBN VBNC VDD VSS
rcol COLS COL 12k
ccol COL VSS 2p
xcol COL REF VOUT S3 G2 SH VBN VBNC VDD VSS gc_column
xsel VOUT VSS BUS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cbus BUS VSS 1p
rbus BUS VSS 100k
.ends
xstep4 cols_step ref vout_step4 s3 0 sh vbn vbnc vdd 0 bench_column
xdark4 cols_dark ref vout_dark4 s3 0 sh vbn vbnc vdd 0 bench_column
xstep2 cols_step ref vout_step2 s3 g2 sh vbn vbnc vdd 0 bench_column
xdark2 cols_dark ref vout_dark2 s3 g2 sh vbn vbnc vdd 0 bench_column

* powered-down column: bias at VSS, S3 closed, SH open
vsup_pd vdd_pd 0 {vdd}
vcols_pd cols_pd 0 {vcol+60m}
rcol_pd cols_pd col_pd 12k
ccol_pd col_pd 0 2p
xcol_pd col_pd ref vout_pd vdd_pd 0 0 0 0 vdd_pd 0 gc_column

.control
save v(xstep4.col) v(xdark4.col) v(xstep4.xcol.out) v(xdark4.xcol.out) v(vout_step4) v(vout_dark4)
save v(xstep2.col) v(xdark2.col) v(xstep2.xcol.out) v(xdark2.xcol.out) v(vout_step2) v(vout_dark2)
save i(vsup) i(vcols_dark) i(vsup_pd) i(vcols_pd)
tran 1n 5.6u

* compare each step with its dark twin
foreach gain 4 2
  meas tran out_reset{$gain} find v(xdark{$gain}.xcol.out) at=0.95u
  meas tran out_dark{$gain} find v(xdark{$gain}.xcol.out) at=3.5u
  meas tran out_step{$gain} find v(xstep{$gain}.xcol.out) at=3.5u
  meas tran col_dark{$gain} find v(xdark{$gain}.col) at=3.5u
  meas tran col_step{$gain} find v(xstep{$gain}.col) at=3.5u
  meas tran out_settled{$gain} find v(xstep{$gain}.xcol.out) at=4.4u
  meas tran vout_end{$gain} find v(vout_step{$gain}) at=3.5u
  meas tran vout_hold{$gain} find v(vout_step{$gain}) at=4.6u
  meas tran vout_late{$gain} find v(vout_step{$gain}) at=5.6u
  meas tran vout_dark_hold{$gain} find v(vout_dark{$gain}) at=4.6u
  let injection = 1000*(out_dark{$gain} - out_reset{$gain})
  let output_step = out_step{$gain} - out_dark{$gain}
  let gain_measured = -output_step/(col_step{$gain} - col_dark{$gain})
  let gain_held = -(vout_hold{$gain} - vout_dark_hold{$gain})/(col_step{$gain} - col_dark{$gain})
  let settling = 1000*(vout_end{$gain} - out_settled{$gain})
  let droop = 1000*(vout_late{$gain} - vout_hold{$gain})
  echo "s3_offset_gain{$gain}_mv = $&injection"
  echo "output_step_gain{$gain}_v = $&output_step"
  echo "pga_gain{$gain} = $&gain_measured"
  echo "held_gain{$gain} = $&gain_held"
  echo "settling_error_gain{$gain}_mv = $&settling"
  echo "hold_droop_gain{$gain}_mv = $&droop"
end

* average the currents over the row, per column
meas tran idd_all avg i(vsup) from=0.2u to=3.5u
meas tran icol_all avg i(vcols_dark) from=0.2u to=3.5u
let idd_column_ua = -1e6*idd_all/4
let sink_ua = -1e6*icol_all/2
echo "idd_column_ua = $&idd_column_ua"
echo "sink_ua = $&sink_ua"

* measure the powered-down column
meas tran idd_off avg i(vsup_pd) from=4u to=5.6u
meas tran icol_off avg i(vcols_pd) from=4u to=5.6u
let pd_na = -1e9*(idd_off + icol_off)
echo "pd_column_na = $&pd_na"
.endc
.end
