# gc_core layout

# read the drawn leaves, then start the core
foreach leaf {gc_pixel gc_sink gc_pgacap gc_ota gc_sh} {
  gds read $leaf.gds
}
load gc_core -silent

# paint one box
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# place a via1 at (x, y) with 0.5 um pads on met1 and met2
proc via {x y} {
  rect met1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect met2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# place a leaf with its origin at (x, y)
proc place {leaf name orient x y} {
  box values 0 0 0 0
  getcell $leaf $orient child 0 0 parent ${x}um ${y}um
  identify $name
}

# Drop from gc_pgacap's bottom edge at x1 to a met2 track at y, then on to
# the OTA's top edge at x2.
proc jog {x1 x2 y width} {
  global ypga yota
  set half [expr {$width / 2.0}]
  rect met2 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$ypga + 0.3}]
  rect met2 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
  rect met2 [expr {$x2 - $half}] [expr {$yota + 77.9}] [expr {$x2 + $half}] [expr {$y + $half}]
}

# Stack the leaves from the bottom, with channels C4 to C1 between them. The
# OTA is mirrored, so that its INN comes up 5 um from gc_pgacap's INN and its
# OUT strap lands on the left beside gc_sh's IN. The sink sits 3 um in, which
# lines its COL strap up with gc_pgacap's COL and leaves room for its jogs.
set ysh 0
set yota 26.9
set ypga 107.6
set ysink 188.7
set ypix 209.3
place gc_sh xsh 0 0 $ysh
place gc_ota xota h 45 $yota
place gc_pgacap xpga 0 0 $ypga
place gc_sink xsink 0 3 $ysink
place gc_pixel xpix 0 0 $ypix

# C1: COL from the pixel to the sink's strap
rect met1 0.1 208.3 0.5 $ypix
via 0.3 208.55
rect met2 0.05 208.3 24.3 208.8
rect met2 23.5 205.2 24.3 208.8

# C1: pixel supplies down to a VDD line on the sink's rail and a VSS line.
# The VSS line starts right of the VDD strap, so the two never cross.
rect met1 15.0 206.0 16.0 [expr {$ypix + 6.3}]
foreach y {4.8 5.8} {via 15.5 [expr {$ypix + $y}]}
rect met1 17.0 207.3 18.0 [expr {$ypix + 3.0}]
foreach y {1.5 2.5} {via 17.5 [expr {$ypix + $y}]}
rect met1 0 206.0 48 206.8
rect met1 3.0 205.2 5.0 206.8
rect met1 17.0 207.3 48 207.9

# C2: COL on from the sink to gc_pgacap
rect met2 23.5 181.3 24.3 189.0

# C2: the shared lines, each 0.5 um wide across the column
foreach {name y} {GA 181.9 GB 182.8 S3 183.7 VREF 184.6 VBNC 185.5 VBN 186.4 HOLD 187.3} {
  rect met1 0 $y 48 [expr {$y + 0.5}]
  set line($name) [expr {$y + 0.25}]
}

# Jog HOLD, VBN and VBNC up the left margin to the sink's ports. VBNC is
# nearest the sink because its port is lowest.
rect met2 0.25 $line(HOLD) 0.75 [expr {$ysink + 11.1}]
via 0.5 $line(HOLD)
via 0.5 [expr {$ysink + 10.85}]
rect met1 0.25 [expr {$ysink + 10.6}] 4.0 [expr {$ysink + 11.1}]
rect met2 1.05 $line(VBN) 1.55 [expr {$ysink + 7.75}]
via 1.3 $line(VBN)
rect met2 1.05 [expr {$ysink + 7.25}] 4.0 [expr {$ysink + 7.75}]
rect met2 1.85 $line(VBNC) 2.35 [expr {$ysink + 6.95}]
via 2.1 $line(VBNC)
rect met2 1.85 [expr {$ysink + 6.45}] 4.0 [expr {$ysink + 6.95}]

# take S3, GA and GB from gc_pgacap's lower left up its edge on met2, under
# the dummy column
foreach {name x y} {S3 0.3 5.2 GA 1.0 5.15 GB 1.7 5.95} {
  rect met2 [expr {$x - 0.15}] [expr {$ypga + $y}] [expr {$x + 0.15}] $line($name)
  via $x $line($name)
}

# Drop VREF and VBN down the right margin to the OTA's INP and VBN, which
# the mirror puts on its right edge. VREF passes over gc_pgacap's own VREF
# port on the way.
rect met2 45.15 [expr {$yota + 74.5}] 45.55 $line(VREF)
via 45.35 $line(VREF)
rect met2 44.5 [expr {$yota + 74.5}] 45.55 [expr {$yota + 75.0}]
rect met2 45.85 [expr {$yota + 73.6}] 46.25 $line(VBN)
via 46.05 $line(VBN)
rect met2 44.5 [expr {$yota + 73.6}] 46.25 [expr {$yota + 74.1}]

# C3: OUT along the top of the channel to the OTA's strap, and INN 0.3 um
# wide and 4 um clear of it
jog 30.65 0.75 106.45 0.5
jog 40.0 35.0 106.15 0.3

# C3: tie gc_pgacap's VSS rail to the OTA's
rect met1 9.0 [expr {$yota + 77.7}] 11.0 [expr {$ypga + 1.1}]

# C4: OUT on from the OTA's strap to gc_sh's IN
rect met2 0.25 25.4 1.25 [expr {$yota + 0.3}]
rect met2 0.25 25.4 5.25 25.9
rect met2 4.75 24.6 5.25 25.9

# Carry the OTA's rails to both edges, through its free left side
foreach {y1 y2} {43.5 45.5 76.2 78.2} {
  rect met1 0 [expr {$yota + $y1}] 15.0 [expr {$yota + $y2}]
  rect met1 45.0 [expr {$yota + $y1}] 48 [expr {$yota + $y2}]
}

# carry the sink's VSS rail to both edges
rect met1 0 $ysink 3.0 [expr {$ysink + 2.0}]
rect met1 24.3 $ysink 48 [expr {$ysink + 2.0}]

# gc_sh: VSS rail to the right edge, VDD and SH lines over its free met1
rect met1 24.5 0 48 2.0
rect met1 0 10.9 2.0 12.5
rect met1 0 11.7 48 12.5
rect met1 0 13.1 48 13.6
rect met2 0.2 5.4 0.7 13.6
via 0.45 5.65
via 0.45 13.35

# Join the VDD and VSS lines on two met2 spines down the right margin
rect met2 46.55 11.7 47.05 206.8
foreach y [list 12.1 [expr {$yota + 44.5}] [expr {$ypga + 13.0}] 206.4] {via 46.8 $y}
rect met2 47.35 0 47.75 207.9
foreach y [list 1.0 [expr {$yota + 77.2}] [expr {$ysink + 1.0}] 207.6] {via 47.55 $y}

# label the ports in the schematic's order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
  VDD  met2 0 [expr {$ypix + 4.3}] 0.5 [expr {$ypix + 6.3}] \
  VSS  met2 0 [expr {$ypix + 1.0}] 0.5 [expr {$ypix + 3.0}] \
  FD   met1 9.55 [expr {$ypix + 15.0}] 10.05 [expr {$ypix + 15.5}] \
  VRST met2 0 [expr {$ypix + 11.45}] 0.5 [expr {$ypix + 11.95}] \
  RST  met2 0 [expr {$ypix + 10.75}] 0.5 [expr {$ypix + 11.25}] \
  BP   met2 0 [expr {$ypix + 7.48}] 0.5 [expr {$ypix + 7.98}] \
  S1_N met2 0 [expr {$ypix + 9.95}] 0.5 [expr {$ypix + 10.45}] \
  S2_N met2 0 [expr {$ypix + 8.7}] 0.5 [expr {$ypix + 9.2}] \
  SEL  met2 0 [expr {$ypix + 3.14}] 0.5 [expr {$ypix + 3.64}] \
  COL  met1 0.1 [expr {$ypix + 23.5}] 0.5 [expr {$ypix + 24.0}] \
  VREF met1 0 [expr {$line(VREF) - 0.25}] 0.5 [expr {$line(VREF) + 0.25}] \
  VOUT met2 6.35 0 6.85 0.5 \
  S3   met1 0 [expr {$line(S3) - 0.25}] 0.5 [expr {$line(S3) + 0.25}] \
  GA   met1 0 [expr {$line(GA) - 0.25}] 0.5 [expr {$line(GA) + 0.25}] \
  GB   met1 0 [expr {$line(GB) - 0.25}] 0.5 [expr {$line(GB) + 0.25}] \
  SH   met1 0 13.1 0.5 13.6 \
  HOLD met1 0 [expr {$line(HOLD) - 0.25}] 0.5 [expr {$line(HOLD) + 0.25}] \
  VBN  met1 0 [expr {$line(VBN) - 0.25}] 0.5 [expr {$line(VBN) + 0.25}] \
  VBNC met1 0 [expr {$line(VBNC) - 0.25}] 0.5 [expr {$line(VBNC) + 0.25}]] {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make [incr index]
}

gds write gc_core.gds
quit -noprompt
