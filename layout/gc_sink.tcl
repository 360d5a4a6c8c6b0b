# gc_sink layout

load gc_sink -silent

# shared procs: rect, via, device, tap, drop, drivers
source [file join [file dirname [info script]] procs.tcl]

# rails and ties
rect met1 0 0 21.3 2.0
tap 0.6 0.7 20.0 1.3 psd psc
rect met1 0 15.0 9.3 17.0
tap 0.6 15.7 9.0 16.3 nsd nsc
rect nwell 0.3 12.0 9.3 16.9

# Place the drivers and the bias switch as columns A to C, nfet below and
# pfet above, gate contacts facing the channel between them.
set xa 1.6
set xb 3.6
set xc 5.6
drivers [list $xa $xb] {mnd1 mnd2} {mpd1 mpd2} 9.345 13.175 9.0 13.7 15.0 8.3 14.3
device mtnb $xc 9.345 0 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
device mtpb $xc 12.965 0 sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1

# place the sink, its two devices side by side with their tops aligned
set xs 11.2
set xm 15.6
device msrc $xs 7.055 0 sky130_fd_pr__nfet_01v8 w 5 l 2 nf 2 guard 0 topc 1 botc 0
device mcas $xm 7.055 0 sky130_fd_pr__nfet_01v8 w 5 l 0.5 nf 2 guard 0 topc 1 botc 0

# take the switch terminals to vertical met2 lines
drop [expr {$xc - 0.22}] 9.0 [expr {$xc - 0.6}] 7.5
drop [expr {$xc + 0.22}] 9.0 [expr {$xc + 0.6}] 8.3
drop [expr {$xc - 0.22}] 13.3 [expr {$xc - 0.6}] 14.3
drop [expr {$xc + 0.22}] 13.3 [expr {$xc + 0.6}] 14.3
rect met2 [expr {$xc - 0.75}] 7.5 [expr {$xc - 0.45}] 14.3
rect met2 [expr {$xc + 0.45}] 8.3 [expr {$xc + 0.75}] 14.3

# bring VBN in from the left edge, and VBNC up to its track past the switch
set xv 7.0
rect met2 0 7.25 [expr {$xc - 0.35}] 7.75
rect met2 0 6.45 [expr {$xv + 0.15}] 6.95
rect met2 [expr {$xv - 0.15}] 6.45 [expr {$xv + 0.15}] 12.3

# Lay the channel tracks, from the bottom TRACK, VBNH, TRACKB and VBNC.
# VBNH runs between the two switch clocks so that their opposite edges
# cancel on it, and VBNC starts where the clocks end.
rect met1 0 10.6 [expr {$xa + 0.155}] 11.1
rect met1 [expr {$xa - 0.155}] 9.56 [expr {$xa + 0.155}] 12.73
rect met1 [expr {$xb - 0.155}] 9.56 [expr {$xb + 0.155}] 12.73
rect met1 [expr {$xa + 0.35}] 10.1 [expr {$xc + 0.145}] 10.4
via via1 [expr {$xa + 0.6}] 10.25
rect met1 [expr {$xc + 0.35}] 10.7 [expr {$xs + 0.15}] 11.0
via via1 [expr {$xc + 0.6}] 10.85
rect met1 [expr {$xb + 0.35}] 11.3 [expr {$xc + 0.145}] 11.6
via via1 [expr {$xb + 0.6}] 11.45
rect met1 [expr {$xv - 0.25}] 11.9 [expr {$xm + 0.145}] 12.2
via via1 $xv 12.05

# join the switch gates to their clocks
rect met1 [expr {$xc - 0.145}] 9.56 [expr {$xc + 0.145}] 10.4
rect met1 [expr {$xc - 0.145}] 11.3 [expr {$xc + 0.145}] 12.73

# join the sink gate contacts and take them up to VBNH and VBNC
rect met1 [expr {$xs - 2.125}] 9.56 [expr {$xs + 2.125}] 9.79
rect met1 [expr {$xs - 0.15}] 9.56 [expr {$xs + 0.15}] 11.0
rect met1 [expr {$xm - 0.625}] 9.56 [expr {$xm + 0.625}] 9.79
rect met1 [expr {$xm - 0.145}] 9.56 [expr {$xm + 0.145}] 12.2

# wire MSRC sources to VSS, MID on a met2 bus, COL to the strap
foreach x [list [expr {$xs - 2.29}] [expr {$xs + 2.29}]] {
  rect met1 [expr {$x - 0.115}] 2.0 [expr {$x + 0.115}] 4.5
}
foreach x [list $xs [expr {$xm - 0.79}] [expr {$xm + 0.79}]] {drop $x 4.5 $x 3.25}
rect met2 [expr {$xs - 0.25}] 3.0 [expr {$xm + 1.04}] 3.5
drop $xm 4.5 $xm 2.45
rect met2 $xm 2.2 21.3 2.7
rect met2 20.3 0 21.3 17.0

# Place the hold capacitor over the nfets, its bottom plate tied to the
# VSS rail clear of the top plate.
device chbn 6.23 5.5 0 sky130_fd_pr__cap_mim_m3_1 w 10 l 10
rect met3 0.3 0.3 12.0 10.7
foreach type {via1 via2} {via $type 11.3 1.0}

# take the top plate up past the bottom plate to the VBNH track
rect met4 9.3 10.0 10.3 12.75
via via3 9.8 12.5
via via2 9.8 12.5
rect met2 9.55 10.6 10.05 12.75
via via1 9.8 10.85

# label the ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} {
  COL  met2 20.3 0 21.3 17.0
  VBN  met2 0 7.25 1.0 7.75
  VBNC met2 0 6.45 1.0 6.95
  HOLD met1 0 10.6 1.0 11.1
  VDD  met1 0 15.0 2.0 17.0
  VSS  met1 0 0 2.0 2.0
} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make [incr index]
}

gds write gc_sink.gds
quit -noprompt
