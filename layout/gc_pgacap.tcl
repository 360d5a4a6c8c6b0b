# gc_pgacap layout
load gc_pgacap

# Keep the internal snap, or the outline property is written at twice its size
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a via with landing pads centred on x y
proc via {type x y} {
    array set cut {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    array set pads {via1 {m1 0.36 m2 0.36} via2 {m2 0.5 m3 0.5} via3 {m3 0.5 m4 0.5} via4 {m4 1.2 m5 1.6}}
    foreach {layer size} $pads($type) {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$cut($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Place a MIM capacitor with its met3 corner at x y. A flipped one has its
# bottom-plate strip on the left.
proc mim {name x y w l flip} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} {
        select cell $name
        sideways
    }
}

proc mos {name type x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

# Tie a dummy's top plate to its strip, so both plates sit on VSS
proc tie {x y w l flip} {
    set ym [expr {$y + ($l + 0.4) / 2.0}]
    if {$flip} {
        rect m4 [expr {$x + 0.02}] [expr {$ym - 0.25}] [expr {$x + 2.155}] [expr {$ym + 0.25}]
    } else {
        rect m4 [expr {$x + $w - 0.3}] [expr {$ym - 0.25}] [expr {$x + $w + 1.84}] [expr {$ym + 0.25}]
    }
}

# Set the met3 origins of the columns and rows. The side dummies are only
# 2 um wide, because a full ring of 9.85 um units does not fit in 48 um.
set unit 9.85
set xcol {0.175 5.235 18.145 31.055 43.965}
set wcol [list 2 $unit $unit $unit 2]
set yrow {20.0 23.6 35.05 46.5 57.95 69.4}
set lrow [list 2 $unit $unit $unit $unit 2]

# Place the units on one centroid, rows A B A / A C A / A C A / A B A with
# A = C1, B = fixed C2, C = switched C2. The centre column's OUT strip faces
# the right column's COL strip, so no top plate sees a foreign strip.
set kinds {{C1U C2U C1U} {C1U C2S C1U} {C1U C2S C1U} {C1U C2U C1U}}
set flips {1 0 1}
array set count {C1U 0 C2U 0 C2S 0}
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        set kind [lindex $kinds $row $col]
        mim $kind[incr count($kind)] [lindex $xcol [expr {$col + 1}]] [lindex $yrow [expr {$row + 1}]] \
            $unit $unit [lindex $flips $col]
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
        set l [lindex $lrow $row]
        mim CD[incr dummy] $x $y $w $l $flip
        tie $x $y $w $l $flip
    }
}

# Join the dummy ring on met3 across its gaps
foreach {top bottom} {22.4 23.6 33.85 35.05 45.3 46.5 56.75 57.95 68.2 69.4} {
    rect m3 0.175 $top 1.175 $bottom
    rect m3 46.825 $top 47.825 $bottom
}
foreach {left right} {4.035 5.235 16.945 18.145 29.855 31.055 42.765 43.965} {
    rect m3 $left 20.7 $right 21.7
    rect m3 $left 70.1 $right 71.1
}

# Join each column's bottom plates on met3 under its strip
foreach {top bottom} {33.85 35.05 45.3 46.5 56.75 57.95} {
    rect m3 5.235 $top 6.0 $bottom
    rect m3 29.1 $top 29.855 $bottom
    rect m3 31.055 $top 31.8 $bottom
}

# Chain the top plates: INN down both outer columns, G2N in the centre
foreach {top bottom} {33.85 35.05 45.3 46.5 56.75 57.95} {
    rect m4 15.5 [expr {$top - 0.5}] 16.0 [expr {$bottom + 0.8}]
    rect m4 41.5 [expr {$top - 0.5}] 42.0 [expr {$bottom + 0.8}]
}
rect m4 19.0 44.8 19.5 47.0

# Join the fixed C2 top plates to the left column
rect m4 16.3 23.995 18.8 24.495
rect m4 16.3 67.305 18.8 67.805

# Bring INN out left of the centre column and right of the array
rect m4 17.15 16.6 17.95 24.495
rect m4 42.0 23.995 43.8 24.495
rect m4 43.2 16.6 43.8 24.495
rect m4 17.15 16.6 43.8 17.2

# Bring OUT out between the centre and right columns
rect m4 29.355 22.7 29.835 23.7
rect m4 29.355 22.7 30.9 23.2
rect m4 30.4 18.25 30.9 23.2
via via3 30.65 18.5
via via2 30.65 18.5

# Bring COL out of both outer columns through the top dummy row
rect m4 5.255 68.0 5.735 68.9
rect m4 4.2 68.4 5.735 68.9
rect m4 4.2 68.4 5.0 73.5
rect m4 31.075 68.0 31.555 68.9
rect m4 30.2 68.4 31.555 68.9
rect m4 30.2 68.4 31.0 73.5
rect m4 4.2 72.3 31.0 73.5
via via3 24.0 73.25
via via2 24.0 73.25
rect m2 23.5 73.0 24.5 74.0

# Run G2N down on met5 over a fixed C2 top plate, clear of OUT and COL
via via4 21.8 36.2
rect m5 21.0 14.8 22.6 37.0
via via4 21.8 15.6
via via3 21.8 15.6
rect m3 21.6 2.9 22.3 15.85

# Place the switches and drivers, nfets on the VSS rail and pfets under VDD
set yn 2.4
set yp 6.8
set xinv1 2.0
set xinv2 6.0
set xg2 20.5
set xs3 28.0
mos MNS3 nfet_01v8 $xinv1 $yn w 0.42 l 0.35 nf 1 botc 0 viagb 100
mos MPS3 pfet_01v8 $xinv1 $yp w 0.84 l 0.35 nf 1 topc 0 viagt 100
mos MNG2 nfet_01v8 $xinv2 $yn w 0.42 l 0.35 nf 1 botc 0 viagb 100
mos MPG2 pfet_01v8 $xinv2 $yp w 0.84 l 0.35 nf 1 topc 0 viagt 100
mos MG2N nfet_01v8 [expr {$xg2 - 0.25}] $yn w 0.42 l 1 nf 1 botc 0 viagb 100
mos MG2P pfet_01v8 $xg2 $yp w 4 l 0.5 nf 1 topc 0 viagt 100
mos MS3 pfet_01v8_lvt $xs3 $yp w 3 l 0.5 nf 1 topc 0 viagt 100 viasrc +40 viadrn -40

# Draw the supply rails
rect m1 0 0.6 24.0 2.6
rect m1 0 13.2 30.0 15.2

# Wire the inverters, drains joined on met3 so met2 can cross
foreach x [list $xinv1 $xinv2] {
    rect m1 [expr {$x + 0.455}] $yn [expr {$x + 0.685}] [expr {$yn + 0.6}]
    rect m1 [expr {$x + 0.455}] [expr {$yp + 1.5}] [expr {$x + 0.685}] [expr {$yp + 2.1}]
    rect m1 [expr {$x + 0.2}] [expr {$yp + 2.0}] [expr {$x + 1.6}] 13.2
    rect m1 [expr {$x + 0.735}] [expr {$yn + 1.055}] [expr {$x + 1.045}] [expr {$yp + 0.63}]
    via via1 [expr {$x + 1.21}] [expr {$yn + 0.685}]
    via via2 [expr {$x + 1.21}] [expr {$yn + 0.685}]
    via via1 [expr {$x + 1.21}] [expr {$yp + 1.255}]
    via via2 [expr {$x + 1.21}] [expr {$yp + 1.255}]
    rect m3 [expr {$x + 1.06}] [expr {$yn + 0.5}] [expr {$x + 1.36}] [expr {$yp + 1.45}]
}

# Bring in S3 and G2
rect m1 0 4.95 [expr {$xinv1 + 1.0}] 5.45
rect m2 0 5.25 0.6 5.75
rect m2 0 5.35 [expr {$xinv2 + 1.0}] 5.65
via via1 [expr {$xinv2 + 0.89}] 5.5

# Route S3B to the reset switch gate
via via2 [expr {$xinv1 + 1.21}] 6.1
rect m2 [expr {$xinv1 + 1.03}] 5.95 [expr {$xs3 + 1.15}] 6.25
rect m1 [expr {$xs3 + 0.735}] 5.95 [expr {$xs3 + 1.195}] [expr {$yp + 0.63}]
via via1 [expr {$xs3 + 0.965}] 6.1

# Route G2B to both gain-switch gates
via via2 [expr {$xinv2 + 1.21}] 4.9
rect m2 [expr {$xinv2 + 1.03}] 4.75 [expr {$xg2 + 1.15}] 5.05
rect m1 [expr {$xg2 + 0.735}] [expr {$yn + 1.055}] [expr {$xg2 + 1.195}] [expr {$yp + 0.63}]
via via1 [expr {$xg2 + 0.965}] 4.9

# Wire the gain switch: tie to VSS, both drains to G2N, source to INN
rect m1 [expr {$xg2 + 0.205}] $yn [expr {$xg2 + 0.435}] [expr {$yn + 0.6}]
rect m1 [expr {$xg2 + 0.2}] [expr {$yp + 5.3}] [expr {$xg2 + 1.7}] 13.2
foreach type {via1 via2} {
    via $type [expr {$xg2 + 1.61}] [expr {$yn + 0.685}]
    via $type [expr {$xg2 + 1.36}] [expr {$yp + 2.8}]
}
rect m1 [expr {$xg2 - 0.65}] [expr {$yp + 2.0}] [expr {$xg2 + 0.685}] [expr {$yp + 2.5}]
via via1 [expr {$xg2 - 0.5}] [expr {$yp + 2.25}]
rect m2 [expr {$xg2 - 0.65}] [expr {$yp + 2.25}] [expr {$xg2 - 0.35}] 16.9
via via2 [expr {$xg2 - 0.5}] 16.9
via via3 [expr {$xg2 - 0.5}] 16.9

# Contact the reset switch's INN at the top of its source and OUT at the
# bottom of its drain, from opposite sides. Each 0.1 fF from INN to OUT
# moves the gain-4 ratio by 0.025%.
rect m1 [expr {$xs3 + 0.2}] [expr {$yp + 4.3}] [expr {$xs3 + 1.8}] 13.2
rect m1 [expr {$xs3 - 1.15}] [expr {$yp + 3.0}] [expr {$xs3 + 0.685}] [expr {$yp + 3.5}]
via via1 [expr {$xs3 - 1.0}] [expr {$yp + 3.25}]
rect m2 [expr {$xs3 - 1.15}] [expr {$yp + 3.25}] [expr {$xs3 - 0.85}] 16.9
via via2 [expr {$xs3 - 1.0}] 16.9
via via3 [expr {$xs3 - 1.0}] 16.9
rect m1 [expr {$xs3 + 1.245}] [expr {$yp + 1.0}] 30.8 [expr {$yp + 1.5}]
via via1 30.65 [expr {$yp + 1.25}]
rect m2 30.5 0 30.8 18.5

# Drop INN to its port and pad both bottom ports
via via3 40.0 16.9
via via2 40.0 16.9
rect m2 39.85 0 40.15 16.9
rect m2 39.5 0 40.5 0.6
rect m2 30.15 0 31.15 0.6

# Tie the dummy ring to VSS
rect m3 0.4 1.3 1.4 20.05
via via2 0.9 1.6
via via1 0.9 1.6

# Label the ports in schematic order
set ports {
    COL m2 23.5 73.4 24.5 74.0
    INN m2 39.5 0 40.5 0.6
    OUT m2 30.15 0 31.15 0.6
    S3 m1 0 4.95 0.6 5.45
    G2 m2 0 5.25 0.6 5.75
    VDD m1 0 13.2 2.0 15.2
    VSS m1 0 0.6 2.0 2.6
}
set index 0
foreach {name layer x1 y1 x2 y2} $ports {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [incr index]
}

# Name the inner nets for probes
foreach {name layer x y} {G2N m5 21.8 20.0 S3B m2 12.0 6.1 G2B m2 12.0 4.9} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Set the outline to the 48 um column pitch
box 0um 0um 48um 74um
property FIXED_BBOX [box values]
select top cell
puts "gc_pgacap bbox [box values]"
gds write gc_pgacap.gds
quit -noprompt
