# gc_sh layout

load gc_sh -silent

# shared procs: rect, via, device, tap, drop, drivers
source [file join [file dirname [info script]] procs.tcl]

# rails and ties
rect met1 0 0 24.5 2.0
tap 0.6 0.7 23.9 1.3 psd psc
rect met1 0 9.4 8.0 11.4
tap 0.6 10.1 7.7 10.7 nsd nsc
rect nwell 0.3 6.2 8.0 11.3

# Place the two drivers and the switch as columns A to C, nfet below and
# pfet above, gate contacts facing the channel between them.
set xa 1.6
set xb 3.6
set xc 5.6
drivers [list $xa $xb] {mn1 mn2} {mp1 mp2} 4.645 7.275 4.5 7.8 9.4 3.0 8.7
device msn $xc 4.355 0 sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
device msp $xc 7.355 0 sky130_fd_pr__pfet_01v8_lvt w 1 l 0.35 nf 1 guard 0 topc 0 botc 1

# Join the switch halves on met2, IN on the left up to the top edge and OUT
# on the right down to the bottom edge, clear of the clock tracks. OUT sits
# 1 um out to keep its coupling to IN, which moves during the hold, low.
set xo [expr {$xc + 1.0}]
drop [expr {$xc - 0.22}] 4.0 [expr {$xc - 0.6}] 3.0
drop [expr {$xc + 0.22}] 4.0 $xo 3.0
drop [expr {$xc - 0.32}] 7.9 [expr {$xc - 0.6}] 8.7
drop [expr {$xc + 0.32}] 7.9 $xo 8.7
rect met2 [expr {$xc - 0.85}] 3.0 [expr {$xc - 0.35}] 24.9
rect met2 [expr {$xo - 0.25}] 0 [expr {$xo + 0.25}] 8.7

# lay SH in from the left, SHT and SHB across the channel
rect met1 0 5.4 [expr {$xa + 0.155}] 5.9
rect met1 [expr {$xa - 0.155}] 4.86 [expr {$xa + 0.155}] 6.83
rect met1 [expr {$xb - 0.155}] 4.86 [expr {$xb + 0.155}] 6.83
rect met1 [expr {$xb + 0.35}] 5.4 [expr {$xc + 0.145}] 5.7
via via1 [expr {$xb + 0.6}] 5.55
rect met1 [expr {$xa + 0.35}] 6.0 [expr {$xc + 0.145}] 6.3
via via1 [expr {$xa + 0.6}] 6.15
rect met1 [expr {$xc - 0.145}] 4.86 [expr {$xc + 0.145}] 5.7
rect met1 [expr {$xc - 0.145}] 6.0 [expr {$xc + 0.145}] 6.83

# Place C3 over the devices with its top plate on OUT. The plate's met4
# comes down past the bottom plate to the OUT strap, and a met3 tab ties the
# bottom plate to the VSS rail.
device c3 12.23 13.7 0 sky130_fd_pr__cap_mim_m3_1 w 22 l 22
rect met4 [expr {$xo - 0.5}] 0.65 [expr {$xo + 0.5}] 3.1
via via3 $xo 0.9
via via2 $xo 0.9
rect met3 20.5 0.6 22.5 2.5
foreach type {via1 via2} {via $type 21.5 1.0}

# label the ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
  IN  met2 [expr {$xc - 0.85}] 24.4 [expr {$xc - 0.35}] 24.9 \
  OUT met2 [expr {$xo - 0.25}] 0 [expr {$xo + 0.25}] 0.5 \
  SH  met1 0 5.4 1.0 5.9 \
  VDD met1 0 9.4 2.0 11.4 \
  VSS met1 0 0 2.0 2.0] {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make [incr index]
}

gds write gc_sh.gds
quit -noprompt
