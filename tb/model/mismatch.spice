* model: mismatch samples of the pixel and the capacitors
.include "%header"
.include "%cells"
.option num_threads=1

* The header is the corner's own with the kit's mismatch switched on, and
* every sample is its own copy of a block in this one run.

vdd vdd 0 {vdd}
xbias vdd 0 0 vbn vbnc vrst rep rep gc_bias

* pixels at the frame's reset and signal levels, amplifier on, switches closed
vfd fd 0 %fd_reset
%pixels

* PGA capacitors: COL or OUT driven, the current into INN taken
vcol pcol 0 dc 0.8 ac 1
vout pout 0 dc 1.2 ac 0
vref pref 0 1.2
%pgas

* pixel hold capacitors, each pair driven from one source
vhold hold 0 dc 0.9 ac 1
%holds

.control
* pixel levels at reset and at the signal
op
%reset_lines
alter vfd dc = %fd_signal
op
%signal_lines

* C1 with COL driven, then C2 with OUT driven, and the hold pairs
ac lin 1 %frequency %frequency
%c1_lines
alter @vcol[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 %frequency %frequency
%c2_lines
.endc
.end
