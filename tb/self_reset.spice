* pixel self-biased with FD tied to the amplifier output
.param vdd=1.8

vdd vdd 0 {vdd}
vrst vrst 0 {vdd/2}

* FD shorted to AMP, BP on the supply through its own source for the current
vbp bp 0 {vdd}
xself vdd 0 fds vrst 0 bp vdd vdd 0 cols gc_pixel
vtie fds xself.amp 0

* open copy driven at the self-biased FD level, for the small-signal gain
vbpo bpo 0 {vdd}
vfd fdo 0 dc 0.6 ac 1
xopen vdd 0 fdo vrst 0 bpo vdd vdd 0 colo gc_pixel

.control
op
let fd_level = v(fds)
let self_fd_mv = 1000*fd_level
let self_current_na = -1e9*i(vbp)
echo "self_fd_mv = $&self_fd_mv"
echo "self_current_na = $&self_current_na"

* Drive the open copy at that level and read its gain at 1 kHz.
alter vfd dc = $&fd_level
ac lin 1 1k 1k
let self_gain = mag(v(xopen.amp))
echo "self_gain = $&self_gain"
.endc
.end
