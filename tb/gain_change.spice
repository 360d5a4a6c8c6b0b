* whole circuit: first row at each gain after PD and after each other gain
.param vdd=1.8 vddd=1.8 gain=4
.param rsrc=1k tedge=2n
.param tpd=0.25u t1=4.55u trow=4u
.param tstop={t1+17*trow}

.model gc_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gc_ctrl.vvp"]
.include tb/common/macro.spice

* Every row reads the same dark pixel, whose C_S and C_R were joined before
* the first row, so each row at one gain must give the same held output.
* The first row starts 4.3 us after the first PD release.
* Row k starts at t1 + (k - 1) trow, and the gain code moves 0.1 us before.
* Rows 14 and 16 are lost to power-down, and READY rises 2 us after each
* release, inside the lost row, so rows 15 and 17 are the first after PD.
*
*   row   1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
*   gain  2 2 2 4 4 4 8 8 8  2  8  4  2 PD  4 PD  8

* power-down at the start and over rows 14 and 16
vpd pdd 0 pwl(0 {vddd} {tpd} {vddd} {tpd+tedge} 0
+ {t1+13*trow-0.1u} 0 {t1+13*trow-0.1u+tedge} {vddd} {t1+14*trow-2.3u} {vddd} {t1+14*trow-2.3u+tedge} 0
+ {t1+15*trow-0.1u} 0 {t1+15*trow-0.1u+tedge} {vddd} {t1+16*trow-2.3u} {vddd} {t1+16*trow-2.3u+tedge} 0)
rpd pdd pd {rsrc}

* gain code: GAIN0 high for the gain-4 rows, GAIN1 for the gain-8 rows
vgain0 gain0d 0 pwl(0 0
+ {t1+3*trow-0.1u} 0 {t1+3*trow-0.1u+tedge} {vddd} {t1+6*trow-0.1u} {vddd} {t1+6*trow-0.1u+tedge} 0
+ {t1+11*trow-0.1u} 0 {t1+11*trow-0.1u+tedge} {vddd} {t1+12*trow-0.1u} {vddd} {t1+12*trow-0.1u+tedge} 0
+ {t1+14*trow-0.1u} 0 {t1+14*trow-0.1u+tedge} {vddd} {t1+15*trow-0.1u} {vddd} {t1+15*trow-0.1u+tedge} 0)
vgain1 gain1d 0 pwl(0 0
+ {t1+6*trow-0.1u} 0 {t1+6*trow-0.1u+tedge} {vddd} {t1+9*trow-0.1u} {vddd} {t1+9*trow-0.1u+tedge} 0
+ {t1+10*trow-0.1u} 0 {t1+10*trow-0.1u+tedge} {vddd} {t1+11*trow-0.1u} {vddd} {t1+11*trow-0.1u+tedge} 0
+ {t1+16*trow-0.1u} 0 {t1+16*trow-0.1u+tedge} {vddd})

* Join C_S and C_R once the bias is up: the amplifier on with both switches
* closed, then S1 open and BP low. S2 opens as SEL falls, as at the end of a
* row, so the first row starts from the hold nodes that every later row
* sees. SEL rises before READY, so the sequencer starts no row. FD stays on
* VRST.
vrst rstd 0 {vdd}
vtg tgd 0 0
rq q 0 1g
vbp bpd 0 pwl(0 0 1.55u 0 {1.55u+tedge} {vdd} 2.85u {vdd} {2.85u+tedge} 0)
vs1 s1d 0 pwl(0 {vdd} 1.55u {vdd} {1.55u+tedge} 0 2.75u 0 {2.75u+tedge} {vdd})

* each row: SEL high for 3.8 us, the share from 1.3 us to SEL's fall
vs2 s2d 0 pwl(0 {vdd} 1.55u {vdd} {1.55u+tedge} 0 3.05u 0 {3.05u+tedge} {vdd} {t1+1.3u} {vdd} {t1+1.3u+tedge} 0
+ {t1+3.8u} 0 {t1+3.8u+tedge} {vdd} {t1+trow+1.3u} {vdd}) r={t1+1.3u}
vsel seld 0 pwl(0 0 1.55u 0 {1.55u+tedge} {vdd} 3.05u {vdd} {3.05u+tedge} 0 {t1} 0 {t1+tedge} {vdd} {t1+3.8u} {vdd} {t1+3.8u+tedge} 0 {t1+trow} 0) r={t1}
rrst rstd rst {rsrc}
rtg tgd tg {rsrc}
rbp bpd bp {rsrc}
rs1 s1d s1n {rsrc}
rs2 s2d s2n {rsrc}
rsel seld sel {rsrc}

.csparam t1={t1} trow={trow} tstop={tstop}

.control
tran 2n $&tstop

* read each row's held output before the next row tracks
let row = 1
while row <= 17
  let tm = t1 + (row - 1)*trow + 3.95u
  meas tran out_{$&row} find v(vout) at=$&tm
  let row = row + 1
end

* compare each first row with the last of three rows at its gain
let after_pd_gain2 = 1000*(out_1 - out_3)
let gain4_after_gain2 = 1000*(out_4 - out_6)
let gain8_after_gain4 = 1000*(out_7 - out_9)
let gain2_after_gain8 = 1000*(out_10 - out_3)
let gain8_after_gain2 = 1000*(out_11 - out_9)
let gain4_after_gain8 = 1000*(out_12 - out_6)
let gain2_after_gain4 = 1000*(out_13 - out_3)
let after_pd_gain4 = 1000*(out_15 - out_6)
let after_pd_gain8 = 1000*(out_17 - out_9)
let error_mv = 0
foreach case after_pd_gain2 gain4_after_gain2 gain8_after_gain4 gain2_after_gain8 gain8_after_gain2 gain4_after_gain8 gain2_after_gain4 after_pd_gain4 after_pd_gain8
  let difference = $case
  echo "{$case}_mv = $&difference"
  if abs(difference) > error_mv
    let error_mv = abs(difference)
  end
end

* the second row of each run, against the third, shows that three settle
let settle_gain2 = 1000*(out_2 - out_3)
let settle_gain4 = 1000*(out_5 - out_6)
let settle_gain8 = 1000*(out_8 - out_9)
echo "settle_gain2_mv = $&settle_gain2"
echo "settle_gain4_mv = $&settle_gain4"
echo "settle_gain8_mv = $&settle_gain8"
echo "error_mv = $&error_mv"

* waveforms for a read of the rows
set wr_singlescale
set wr_vecnames
wrdata gain_change.dat v(pd) v(sel) v(xdut.ga) v(xdut.gb) v(xdut.s3) v(sh) v(xdut.xcore.inn) v(xdut.xcore.out) v(xdut.xcore.xpga.na) v(xdut.xcore.xpga.nb) v(vout)
.endc
.end
