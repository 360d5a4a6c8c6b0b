# gc_pgacap layout

load gc_pgacap -silent

# shared procs: rect, via, device, tap, drop, drivers
source [file join [file dirname [info script]] procs.tcl]

# Keep the internal snap, or the outline property is written at twice its size
snap internal

# Tie a dummy's top plate to its strip, so both plates sit on VSS
proc tie {x y w flip} {
  set inner [expr {$w / 2.0 - 1.23}]
  set outer [expr {$w / 2.0 + 0.91}]
  if {$flip} {
    rect met4 [expr {$x - $outer}] [expr {$y - 0.25}] [expr {$x - $inner}] [expr {$y + 0.25}]
  } else {
    rect met4 [expr {$x + $inner}] [expr {$y - 0.25}] [expr {$x + $outer}] [expr {$y + 0.25}]
  }
}

# Set the centres of the columns and rows. The side dummies are only 2 um
# wide, because a full ring of 9.85 um units does not fit in 48 um.
set unit 9.85
set xcol {2.105 11.09 24.0 36.91 45.895}
set wcol [list 2 $unit $unit $unit 2]
set yrow {21.2 28.725 40.175 51.625 63.075 70.6}
set lrow [list 2 $unit $unit $unit $unit 2]

# Place C1 in the outer columns and C2 in the centre, from the bottom B F A
# B, so the B pair and F with A are centred on the array. A flipped unit has
# its bottom-plate strip on the left, and the centre column's OUT strip
# faces the right column's COL strip, so no top plate sees a foreign strip.
set names {{C1U1 C2B1 C1U2} {C1U3 C2F C1U4} {C1U5 C2A C1U6} {C1U7 C2B2 C1U8}}
set flips {1 0 1}
for {set row 0} {$row < 4} {incr row} {
  for {set col 0} {$col < 3} {incr col} {
    set orient [expr {[lindex $flips $col] ? "h" : "0"}]
    device [lindex $names $row $col] [lindex $xcol [expr {$col + 1}]] \
        [lindex $yrow [expr {$row + 1}]] $orient sky130_fd_pr__cap_mim_m3_1 w $unit l $unit
  }
}

# Place the dummy ring. The flips keep dummy strips out of the COL, INN and
# OUT exit channels where they can.
set dummy 0
set ringflips {
  {1 1 0 0 0} {1 - - - 0} {1 - - - 0} {1 - - - 0} {1 - - - 0} {1 0 1 0 0}
}
for {set row 0} {$row < 6} {incr row} {
  for {set col 0} {$col < 5} {incr col} {
    set flip [lindex $ringflips $row $col]
    if {$flip eq "-"} continue
    set x [lindex $xcol $col]
    set y [lindex $yrow $row]
    set w [lindex $wcol $col]
    device CD[incr dummy] $x $y [expr {$flip ? "h" : "0"}] sky130_fd_pr__cap_mim_m3_1 \
        w $w l [lindex $lrow $row]
    tie $x $y $w $flip
  }
}

# Join the dummy ring on met3 across its gaps
foreach {top bottom} {22.4 23.6 33.85 35.05 45.3 46.5 56.75 57.95 68.2 69.4} {
  rect met3 0.175 $top 1.175 $bottom
  rect met3 46.825 $top 47.825 $bottom
}
foreach {left right} {4.035 5.235 16.945 18.145 29.855 31.055 42.765 43.965} {
  rect met3 $left 20.7 $right 21.7
  rect met3 $left 70.1 $right 71.1
}

# Join each column's bottom plates on met3 under its strip
foreach {top bottom} {33.85 35.05 45.3 46.5 56.75 57.95} {
  rect met3 5.235 $top 6.0 $bottom
  rect met3 29.1 $top 29.855 $bottom
  rect met3 31.055 $top 31.8 $bottom
}

# Strap each outer column's top plates with a met5 line on its outer side,
# away from OUT, down to the INN bus. Every column then carries met5 over
# its units as the centre column does with NA and NB, since Magic couples
# met5 to a bottom plate wherever it crosses a unit's edge. Each via4 lands
# 3.975 um below its unit's centre and 0.32 um or more inside the top-plate
# contact, or Magic finds a sliver of contact under 0.32 um beside it.
foreach x {8.3 41.2} {
  foreach y {28.725 40.175 51.625 63.075} {
    via via4 $x [expr {$y - 3.975}]
  }
  rect met5 [expr {$x - 0.8}] 15.1 [expr {$x + 0.8}] 60.0
  via via4 $x 15.9
}
rect met4 7.5 15.6 42.0 16.2

# Join F's top plate to the left column
rect met4 16.3 35.445 18.8 35.745

# run NA from A and NB from both B units down to the switches on met5 over
# the centre column, clear of COL
via via4 20.2 47.65
rect met5 19.4 13.4 21.0 48.7
via via4 24.9 24.75
via via4 24.9 59.1
rect met5 24.1 13.4 25.7 60.0
foreach x {20.2 24.9} {
  via via4 $x 14.2
  rect met4 [expr {$x - 0.25}] 12.6 [expr {$x + 0.25}] 13.4
  via via3 $x 12.6
  via via2 $x 12.6
  rect met2 [expr {$x - 0.15}] 11.5 [expr {$x + 0.15}] 12.6
}

# Bring OUT out between the centre and right columns
rect met4 29.355 22.7 29.835 23.7
rect met4 29.355 22.7 30.9 23.2
rect met4 30.4 18.05 30.9 23.2
via via3 30.65 18.3
via via2 30.65 18.3
rect met2 30.5 0 30.8 18.3

# Bring COL out of both outer columns through the top dummy row
rect met4 5.255 68.0 5.735 68.9
rect met4 4.2 68.4 5.735 68.9
rect met4 4.2 68.4 5.0 73.5
rect met4 31.075 68.0 31.555 68.9
rect met4 30.2 68.4 31.555 68.9
rect met4 30.2 68.4 31.0 73.5
rect met4 4.2 72.3 31.0 73.5
via via3 24.0 73.25
via via2 24.0 73.25
rect met2 23.5 73.0 24.5 74.0

# Shield OUT from the INN bus where they cross with a met3 plate, which
# the bottom dummy row holds at VSS. Each 0.1 fF from INN to OUT moves the
# gain-8 ratio by about 0.05%.
rect met3 28.5 14.4 32.5 17.6
rect met3 31.4 17.6 31.9 20.05

# Drop INN to its port, and pad both bottom ports
via via3 40.0 15.9
via via2 40.0 15.9
rect met2 39.85 0 40.15 15.9
rect met2 39.5 0 40.5 0.6
rect met2 30.15 0 31.15 0.6

# Draw the rails and their ties, one n-well over every pfet
rect met1 0 0 13.4 2.0
tap 0.6 0.7 12.8 1.3 psd psc
rect met1 0 12.0 48 14.0
tap 2.6 12.7 39.6 13.3 nsd nsc
rect nwell 2.2 6.2 40.0 14.0

# Place the drivers S3, GA, GAB, GB and GBB as columns 1 to 5, nfet below
# and pfet above, gate contacts facing the channel between them
set xdrive {3.0 5.0 7.0 9.0 11.0}
drivers $xdrive {MNS3B MNGAB MNGAD MNGBB MNGBD} {MPS3B MPGAB MPGAD MPGBB MPGBD} \
    4.645 7.275 4.5 7.8 12.0 3.0 8.7
foreach x $xdrive {
  rect met1 [expr {$x - 0.155}] 4.86 [expr {$x + 0.155}] 6.83
}

# Place a switch pfet with its gate contact on the drivers' pfet gate line
proc switch_pfet {name x w args} {
  device $name $x [expr {6.855 + $w / 2.0}] 0 sky130_fd_pr__pfet_01v8_lvt \
      w $w l 0.5 nf 1 guard 0 topc 0 botc 1 {*}$args
}

# Place the gain switches, then the reset switch between OUT and INN. The
# reset switch's strips are contacted over 30%, OUT at the bottom and INN at
# the top, which more than halves its own INN-to-OUT coupling.
switch_pfet MAR 19.0 1
switch_pfet MAI 21.4 2
switch_pfet MBI 23.6 4
switch_pfet MBR 26.2 1
switch_pfet MS3 38.5 3 diffcov 30 viasrc -30 viadrn +30

# bring S3 in on met1, GA and GB on met3 tracks
rect met2 0.15 5.2 0.45 5.7
via via1 0.3 5.45
rect met1 0.05 5.3 3.155 5.6
rect met2 0.85 5.15 1.15 5.65
via via2 1.0 5.4
rect met3 0.75 5.25 5.25 5.55
rect met2 1.55 5.95 1.85 6.45
via via2 1.7 6.2
rect met3 1.45 6.05 9.25 6.35
foreach {x y} {5.0 5.4 9.0 6.2} {
  via via1 $x $y
  via via2 $x $y
}

# join GAB and GBB to the next driver across the channel
rect met1 5.35 6.05 7.155 6.35
via via1 5.6 6.2
rect met1 9.35 5.25 11.155 5.55
via via1 9.6 5.4

# Lay each driver output on its own met3 track to its switch gate. The
# lower three outputs run their met2 down to the track.
foreach {x y gate} {3.6 4.2 38.5 5.6 3.4 21.4 7.6 2.6 19.0 9.6 1.8 23.6 11.6 1.0 26.2} {
  if {$y < 3.0} {
    rect met2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 3.0
  }
  via via2 $x $y
  rect met3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$gate + 0.25}] [expr {$y + 0.15}]
  via via2 $gate $y
  via via1 $gate $y
  rect met1 [expr {$gate - 0.15}] $y [expr {$gate + 0.15}] 6.83
}

# Take the switch strips up to one via each for VREF, NA, INN, NB and VREF
drop 18.605 8.035 18.605 11.5
drop 19.395 8.035 20.2 11.5
drop 21.005 9.035 20.2 11.5
drop 21.795 9.035 22.4 11.5
drop 23.205 11.035 22.4 11.5
drop 23.995 11.035 24.9 11.5
drop 25.805 8.035 24.9 11.5
drop 26.595 8.035 26.595 11.5

# Run VREF on met3 from the right edge to both rest switches
rect met3 18.355 11.35 45.6 11.65
foreach x {18.605 26.595 45.35} {via via2 $x 11.5}
rect met2 45.15 11.0 45.55 12.0

# take INN from the bus down to the switches
rect met2 22.25 11.5 22.55 15.9
via via3 22.4 15.9
via via2 22.4 15.9

# take the reset switch's OUT out to the left and INN to the right
drop 38.105 7.6 37.3 7.6
rect met2 30.5 7.45 37.3 7.75
drop 38.895 9.95 40.0 9.7

# Tie the dummy ring to the VSS rail
via via2 4.25 21.2
rect met2 4.1 1.0 4.4 21.2
via via1 4.25 1.0

# label the ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} {
  COL  met2 23.5 73.4 24.5 74.0
  INN  met2 39.5 0 40.5 0.6
  OUT  met2 30.15 0 31.15 0.6
  VREF met2 45.15 11.0 45.55 12.0
  S3   met2 0.15 5.2 0.45 5.7
  GA   met2 0.85 5.15 1.15 5.65
  GB   met2 1.55 5.95 1.85 6.45
  VDD  met1 0 12.0 2.0 14.0
  VSS  met1 0 0 2.0 2.0
} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  label $name c $layer
  port make [incr index]
}

# name the inner nets for probes
foreach {name layer x y} {
  NA met5 20.2 30.0 NB met5 24.9 30.0 S3B met3 15.0 4.2 GAB met3 15.0 3.4
  GAD met3 15.0 2.6 GBB met3 15.0 1.8 GBD met3 15.0 1.0
} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}

# Set the outline to the 48 um column pitch
box 0um 0um 48um 74um
property FIXED_BBOX [box values]
puts "gc_pgacap bbox [box values]"
gds write gc_pgacap.gds
quit -noprompt
