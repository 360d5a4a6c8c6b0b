# Layout procs shared by the column leaves' scripts

# paint one box
proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# Place a contact at (x, y) with 0.5 um pads on both metals. A via4 gets
# 1.6 um pads, the width of the thinnest met5.
array set pads {mcon {li met1} via1 {met1 met2} via2 {met2 met3} via3 {met3 met4} via4 {met4 met5}}
array set cut_half {mcon 0.15 via1 0.15 via2 0.2 via3 0.2 via4 0.59}
proc via {type x y} {
  global pads cut_half
  set pad [expr {$type eq "via4" ? 0.8 : 0.25}]
  foreach layer $pads($type) {
    rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
  }
  set half $cut_half($type)
  rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# place a kit device with its origin at (x, y)
proc device {name x y orient type args} {
  box values 0 0 0 0
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  set def [instance list celldef $name]
  delete
  getcell $def $orient child 0 0 parent ${x}um ${y}um
  identify $name
}

# draw a tap strip under a rail
proc tap {x1 y1 x2 y2 diff contact} {
  rect $diff $x1 $y1 $x2 $y2
  rect li $x1 $y1 $x2 $y2
  rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
  rect mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Take a source or drain strip from its end at y1 to a via1 at (x, y), the
# jog keeping the via clear of the device's other strip.
proc drop {strip y1 x y} {
  rect met1 [expr {$strip - 0.115}] [expr {min($y1, $y - 0.25)}] \
      [expr {$strip + 0.115}] [expr {max($y1, $y + 0.25)}]
  rect met1 [expr {min($strip - 0.115, $x - 0.25)}] [expr {$y - 0.25}] \
      [expr {max($strip + 0.115, $x + 0.25)}] [expr {$y + 0.25}]
  via via1 $x $y
}

# Place two driver inverters, one column each at xs, nfet at ny below and
# pfet at py above. Their supply strips run to the VSS rail (top at 2.0)
# and the VDD rail (bottom at vdd), and each output strip drops to a met2
# line from low to high.
proc drivers {xs nfets pfets ny py ntop pbot vdd low high} {
  foreach x $xs n $nfets p $pfets {
    device $n $x $ny 0 sky130_fd_pr__nfet_01v8 w 0.42 l 0.35 nf 1 guard 0 topc 1 botc 0
    device $p $x $py 0 sky130_fd_pr__pfet_01v8 w 0.84 l 0.35 nf 1 guard 0 topc 0 botc 1
    set strip [expr {$x - 0.32}]
    rect met1 [expr {$strip - 0.115}] 2.0 [expr {$strip + 0.115}] $ntop
    rect met1 [expr {$strip - 0.115}] $pbot [expr {$strip + 0.115}] $vdd
    set strip [expr {$x + 0.32}]
    drop $strip $ntop [expr {$x + 0.6}] $low
    drop $strip $pbot [expr {$x + 0.6}] $high
    rect met2 [expr {$x + 0.45}] $low [expr {$x + 0.75}] $high
  }
}
