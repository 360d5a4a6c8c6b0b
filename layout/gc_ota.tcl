# gc_ota layout

load gc_ota -silent

# shared procs: rect, via, device, tap, drop, drivers
source [file join [file dirname [info script]] procs.tcl]

# draw a 0.6 um well-tie ring with li and met1 on every side
proc ring {x1 y1 x2 y2 diff contact} {
  set w 0.6
  foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
      $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
    rect li $a $b $c $d
    rect met1 $a $b $c $d
    rect $diff $a $b $c $d
    rect $contact [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    rect mcon [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
  }
}

# run a source or drain strip on in met1, down to a bus via at y
proc strip {x y1 y2} {
  rect met1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
proc tap_down {x y top} {
  strip $x [expr {$y - 0.25}] $top
  via via1 $x $y
}

# Place CC as four 19.25 um units, the kit's MIM stopping at 30 um. The left
# column is flipped so that the bottom-plate contacts sit outside and the top
# plates join in met4.
set cx1 11.055
set cx2 32.605
set cy1 10.325
set cy2 30.415
device cc1 $cx1 $cy1 h sky130_fd_pr__cap_mim_m3_1 w 19.25 l 19.25
device cc2 $cx2 $cy1 0 sky130_fd_pr__cap_mim_m3_1 w 19.25 l 19.25
device cc3 $cx1 $cy2 h sky130_fd_pr__cap_mim_m3_1 w 19.25 l 19.25
device cc4 $cx2 $cy2 0 sky130_fd_pr__cap_mim_m3_1 w 19.25 l 19.25
rect met3 0.5 0.5 45.0 40.24
foreach cy [list $cy1 $cy2] {rect met4 21.0 [expr {$cy - 1}] 22.7 [expr {$cy + 1}]}
foreach cx [list $cx1 $cx2] {rect met4 [expr {$cx - 1}] 19.6 [expr {$cx + 1}] 21.1}

# tie the bottom plates to the OUT strap
rect met2 43.5 0 45.0 78.2
rect via2 43.6 1.0 44.9 39.7

# lay RZ along x above the capacitor, NC end down to the top plates
device rz 12.0 42.0 90 sky130_fd_pr__res_high_po_0p35 w 0.35 l 15 guard 0
rect met1 2.45 41.75 4.555 42.25
rect met1 19.445 41.75 21.55 42.25
foreach type {via1 via2 via3} {via $type 3.5 42.0}
rect met4 3.0 39.0 4.0 42.25
via via1 20.5 42.0
rect met2 16.95 41.75 20.75 42.25

# place the PMOS band: mirror ABBA with end dummies, then M6
ring 0.8 44.2 30.0 58.8 nsd nsc
rect nwell 0.6 44.0 30.2 59.0
rect met1 0 43.5 30.0 45.5
device mirror 10.0 49.18 0 sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 6 guard 0 topc 1 botc 0
device m6 23.5 52.18 0 sky130_fd_pr__pfet_01v8_lvt w 10 l 2 nf 4 guard 0 topc 1 botc 0

# Wire the mirror strips, from the left N2 N2 VDD N1 VDD N2 N2. Every gate is
# N2, so the dummies at both ends are shorted.
rect met1 2.55 51.205 16.985 51.435
foreach x {3.13 5.42 14.58 16.87} {strip $x 50.9 51.3}
foreach x {7.71 12.29} {strip $x 45.4 47.1}
tap_down 10.0 46.25 47.1
rect met2 9.75 46.0 17.45 46.5

# wire M6, strips alternating VDD and OUT, gate bar on N1
foreach x {18.92 23.5 28.08} {strip $x 45.4 47.1}
foreach x {21.21 25.79} {tap_down $x 46.25 47.1}
rect met2 20.96 46.0 45.0 46.5
rect met1 16.95 57.205 27.915 57.435
via via1 17.2 57.32

# take N1 and N2 up to the pair
rect met2 16.95 41.75 17.45 65.6
via via1 2.8 51.32
rect met2 2.55 51.07 3.05 66.5

# place the NMOS band: input pair, M5 and M7 with gate pads in one row
ring 0.8 59.6 33.0 77.0 psd psc
rect met1 0 76.2 30.0 78.2
device pair 10.0 70.495 0 sky130_fd_pr__nfet_01v8 w 5 l 1 nf 10 guard 0 topc 1 botc 0
device m5 20.145 68.495 0 sky130_fd_pr__nfet_01v8 w 9 l 2 nf 2 guard 0 topc 1 botc 0
device m7 27.235 68.995 0 sky130_fd_pr__nfet_01v8 w 8 l 2 nf 3 guard 0 topc 1 botc 0

# Wire the pair fingers, from the left dummy, M1 M1 M2 M2 M2 M2 M1 M1, dummy,
# for a common centroid in x. The dummies are shorted to TAIL.
foreach x {3.55 4.84 7.42 10.0 12.58 15.16 16.45} {tap_down $x 67.15 67.9}
foreach x {8.71 11.29} {tap_down $x 66.25 67.9}
foreach x {6.13 13.87} {tap_down $x 65.35 67.9}
strip 3.55 72.8 73.23
rect met1 3.435 73.0 3.8 73.23
strip 16.45 72.8 73.23
rect met1 16.2 73.0 16.565 73.23

# join the drains on buses of equal length, N1 leaving right and N2 left
rect met2 3.3 66.9 20.395 67.4
rect met2 2.55 66.0 14.12 66.5
rect met2 5.88 65.1 17.45 65.6
via via1 20.145 67.15

# take the pair gates up to INP and INN
foreach x {5.485 6.775 13.225 14.515} {
  rect met1 [expr {$x - 0.15}] 73.0 [expr {$x + 0.15}] 75.0
  via via1 $x 74.75
}
foreach x {8.065 9.355 10.645 11.935} {
  rect met1 [expr {$x - 0.15}] 73.0 [expr {$x + 0.15}] 75.9
  via via1 $x 75.65
}
rect met2 0 74.5 14.765 75.0
rect met2 7.815 75.4 12.185 75.9
rect met2 9.75 75.4 10.25 78.2

# put the M5 and M7 gates on VBN and their sources on the ring
rect met1 18.02 73.0 30.505 73.23
rect met1 18.85 73.0 19.15 74.1
via via1 19.0 73.85
rect met2 0 73.6 19.25 74.1
foreach x {17.855 22.435 23.8 28.38} {strip $x 60.0 65.0}

# take M7's two drain strips to the OUT strap
foreach x {26.09 30.67} {via via1 $x 69.0}
rect met2 25.84 68.75 45.0 69.25

# label the ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} {
  INP met2 0 74.5 1.0 75.0
  INN met2 9.75 77.7 10.25 78.2
  OUT met2 43.5 0 45.0 78.2
  VBN met2 0 73.6 1.0 74.1
  VDD met1 0 43.5 1.0 45.5
  VSS met1 0 76.2 1.0 78.2
} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make [incr index]
}

gds write gc_ota.gds
quit -noprompt
