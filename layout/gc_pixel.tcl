# gc_pixel layout

proc um {v} { return ${v}um }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Draw a kit device, then place its origin at (x, y) in the given orientation
proc dev {name type x y orient args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# Draw a cut with square landing pads on both layers
proc cut {type lower upper x y half pad} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc mcon {x y} { cut mcon li m1 $x $y 0.085 0.17 }
proc via1 {x y} { cut via1 m1 m2 $x $y 0.13 0.19 }
proc via2 {x y} { cut via2 m2 m3 $x $y 0.14 0.2 }
proc via3 {x y} { cut via3 m3 m4 $x $y 0.16 0.22 }

# Draw a tap with its contact up to metal1
proc tap {diff cont x y} {
    rect $diff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# Place a MIM unit by the lower-left corner of its capm. The generator adds a
# bottom-plate contact strip on the right of every unit, so the row of units
# repeats at the same pitch and each unit sees the same neighbours.
proc mim {name x y w l args} {
    dev $name cap_mim_m3_1 [expr {$x + $w / 2.0 + 0.73}] [expr {$y + $l / 2.0}] 0 \
        w $w l $l {*}$args
}

load gc_pixel

# Everything sits below y = 15.5 and right of COL, which leaves x 0.6 to 24,
# y 15.5 to 24 clear for the photodiode

# Place the cross-quad: C_S on TL and BR, C_R on TR and BL. The top-plate
# contact covers the middle half of each unit, so that the metal5 bridge
# can land beside it.
mim CS1 3.41 8.33 6.93 6.93 ccov 50
mim CS2 12.2 0.2 6.93 6.93 ccov 50
mim CR1 12.2 8.33 6.93 6.93 ccov 50
mim CR2 3.41 0.2 6.93 6.93 ccov 50

# Place the dummies and tie their top plates to their strips. The left one
# is shortened to keep 1.34 um from the hold-node vias above and below it.
mim CDL 0.55 2.06 1 11.34 wmin 1
mim CDR 20.99 0.2 1 15.06 wmin 1
rect m4 0.745 7.43 3.19 8.03
rect m4 21.185 7.43 23.63 8.03

# Join the bottom plates into one VSS sheet across the cell
rect m3 0 1.06 24 14.4

# Cross the diagonals: C_R through the row gap on metal4, C_S over it on metal5
rect m4 7.9 6.9 8.5 7.88
rect m4 7.9 7.58 14.6 7.88
rect m4 14.03 7.58 14.6 8.6
rect m4 8.5 8.75 10.13 9.93
rect m4 12.41 5.55 14.05 6.73
rect via4 8.95 8.75 10.13 9.93
rect via4 12.41 5.55 13.59 6.73
rect m5 8.83 5.43 13.71 10.05

# Bring C_S down at the top-left corner and C_R at the bottom-left, mirrored
foreach {net y} {CS 15.03 CR 0.43} {
    rect m3 0.25 [expr {$y - 0.23}] 1.15 [expr {$y + 0.23}]
    via3 0.91 $y
    via2 0.46 $y
    rect m2 0.25 [expr {$y - 0.2}] 6.2 [expr {$y + 0.2}]
    via1 2.0 $y
    via1 6.0 $y
    box [um 3.0] [um [expr {$y - 0.2}]] [um 3.5] [um [expr {$y + 0.2}]]
    label $net c m2
}
rect m4 0.25 14.3 5.6 15.2
rect m4 0.25 0.26 5.6 1.16

# Place the follower, its select device and the dummy follower on C_S
dev MDUM nfet_03v3_nvt 2.0 11.505 0 w 0.5 l 0.9 guard 0 topc 1 botc 0
dev MSF nfet_03v3_nvt 2.0 4.705 v w 2 l 0.9 guard 0 topc 1 botc 0
dev MSEL nfet_03v3_nvt 3.6 4.705 0 w 2 l 0.5 guard 0 topc 0 botc 1

# Place the sample switches
dev MS1 pfet_01v8_lvt 7.2 9.78 0 w 0.42 l 0.35 guard 0 topc 1 botc 0
dev MS1D pfet_01v8_lvt 7.2 5.68 v w 0.42 l 0.35 guard 0 topc 1 botc 0
dev MS2 pfet_01v8_lvt 5.82 7.73 270 w 0.42 l 0.35 guard 0 topc 1 botc 0

# Place the amplifier load as one row, M2C M2A M2B M2D, mirrored about
# x = 17.5 with its gates contacted on top. gc_core runs metal1 straps up
# to the VDD and VSS lines at x = 14.6 to 18.4, so nothing of the stack
# goes below y = 6.44 there.
dev M2C pfet_01v8_lvt 13.14 8.4 v w 0.42 l 1 guard 0 topc 0 botc 1
dev M2A pfet_01v8_lvt 16.39 8.4 v w 0.42 l 1 guard 0 topc 0 botc 1
dev M2B pfet_01v8_lvt 18.61 8.4 180 w 0.42 l 1 guard 0 topc 0 botc 1
dev M2D pfet_01v8_lvt 21.86 8.4 180 w 0.42 l 1 guard 0 topc 0 botc 1

# Place the amplifier device and the reset switch under the FD pad, above
# RST and VRST. FD floats between the two samples, so S1_N and S2_N stay
# below those quiet lines and the VSS sheet covers FD from above.
dev M1 pfet_01v8 9.3 13.1 0 w 1 l 1 guard 0 topc 1 botc 0
dev MRST nfet_01v8_lvt 11.0 13.52 270 w 0.42 l 0.15 guard 0 topc 0 botc 1

# Draw the wells and their taps
rect nwell 5.2 4.9 10.45 10.4
rect nwell 8.33 10.4 10.27 12.11
rect nwell 12.17 6.82 14.11 8.93
rect nwell 15.42 6.82 19.58 8.93
rect nwell 20.89 6.82 22.83 8.93
tap nsubdiff nsc 9.3 5.33
foreach x {13.14 17.5 21.86} { tap nsubdiff nsc $x 7.27 }
tap mvpsubdiff mvpsc 2.0 7.73
tap psubdiff psc 11.9 13.0

# Draw the array lines on metal2, edge to edge
foreach {net y0 y1} {VSS 1.0 3.0 SEL 3.14 3.64 VDD 4.3 6.3 BP 7.48 7.98
                     S2_N 8.7 9.2 S1_N 9.95 10.45 RST 10.75 11.25 VRST 11.45 11.95} {
    rect m2 0 $y0 24 $y1
}

# Run COL up the left edge on metal1
rect m1 0.1 0 0.5 24

# Wire the column side: follower to COL and SFD, gates to the hold nodes
rect m1 1.85 11.76 2.15 15.23
rect m1 1.85 0.23 2.15 3.70
rect m1 0.1 4.71 1.52 5.01
rect m1 0.1 10.4 2.71 10.7
rect m1 1.29 10.4 1.52 11.6
rect m1 2.48 10.4 2.71 11.6
rect m1 2.48 4.71 3.32 5.01
rect m1 3.45 3.2 3.75 3.7
via1 3.6 3.4
rect m1 3.85 5.1 4.15 5.5
via1 4.0 5.3

# Tie the substrate tap of the thick devices up to the VSS sheet
rect m1 1.85 7.56 2.15 8.54
via1 2.0 8.35
via2 2.0 8.35

# Wire the hold nodes to the switches, mirrored about the row gap
rect m1 5.85 7.95 6.15 15.23
rect m1 5.85 0.23 6.15 7.51
rect m1 5.85 9.45 6.995 9.75
rect m1 5.85 5.71 6.995 6.01
rect m1 5.3 7.55 5.62 9.13
via1 5.46 8.95
rect m1 7.05 10.0 7.35 10.4
via1 7.2 10.2
rect m1 7.05 5.1 7.35 5.46
via1 7.2 5.3
via1 9.3 5.33

# Wire the amplifier node and the power phase
rect m1 7.405 5.65 7.635 9.81
rect m1 7.405 9.45 8.77 9.75
rect m1 8.54 9.45 8.77 12.42

# Bring AMP under the load row to M2A, M2B and their well tap
rect m1 7.405 6.5 17.65 6.8
rect m1 17.35 6.5 17.65 8.43
rect m1 16.92 8.01 18.08 8.43

# Join M2MID at each side, and across the row on li under AMP
rect m1 13.67 8.01 15.86 8.43
rect m1 19.14 8.01 21.33 8.43
rect m1 12.97 7.1 13.9 7.44
rect m1 13.67 7.1 13.9 8.43
rect m1 21.1 7.1 22.03 7.44
rect m1 21.1 7.1 21.33 8.43
rect li 13.7 7.63 13.87 8.0
rect li 21.13 7.63 21.3 8.0
rect li 13.7 7.63 21.3 7.8
box [um 14.5] [um 8.01] [um 15.0] [um 8.43]
label M2MID c m1

# Tie the load's gates and M2C, M2D to VSS, down the right end
rect m1 12.38 8.635 22.62 8.865
rect m1 12.38 8.01 12.61 8.865
rect m1 22.39 2.41 22.69 8.865
via1 22.54 2.6

# Drop BP to its line in the row gap. BP falls after the signal sample,
# and only there does its line touch both hold nodes alike.
rect m1 9.83 7.54 10.06 12.42
via1 9.945 7.73

# Wire the floating diffusion and the reset device
rect m1 8.82 13.625 11.055 13.855
rect m1 9.55 13.625 10.05 15.5
rect m1 10.7 11.51 11.0 13.415
via1 10.85 11.7
rect m1 11.215 10.81 11.445 13.665
via1 11.33 11.0
via1 11.9 13.0
via2 11.9 13.0

# Tie VSS metal2 to the sheet between the capacitor units
foreach x {2.5 10.9 20.0 22.6} { via2 $x 2.1 }

# Label the ports at the cell edges, in the schematic's order
set index 0
foreach {net layer x0 y0 x1 y1} {
    VDD m2 0 4.3 0.5 6.3
    VSS m2 0 1.0 0.5 3.0
    FD m1 9.55 15.0 10.05 15.5
    VRST m2 0 11.45 0.5 11.95
    RST m2 0 10.75 0.5 11.25
    BP m2 0 7.48 0.5 7.98
    S1_N m2 0 9.95 0.5 10.45
    S2_N m2 0 8.7 0.5 9.2
    SEL m2 0 3.14 0.5 3.64
    COL m1 0.1 23.5 0.5 24
} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make [incr index]
}

select clear
gds write gc_pixel.gds
quit -noprompt
