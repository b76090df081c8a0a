# FIRCA comparator layout

source [file join [file dirname [info script]] draw.tcl]
begin_block comparator

# Draw about the axis x = 0, then move to the origin
set half 10.35
set ytop 44.25

# Return contact heights for a diffusion of width w
proc contact_ys {y0 w} {
    set count [expr {int(($w - 0.29) / 0.34) + 1}]
    set yc0 [expr {$y0 + ($w - ($count - 1) * 0.34) / 2.0}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [expr {$yc0 + 0.34 * $i}]
    }
    return $ys
}

# Draw a diffusion with contact columns at xs and gates between them
proc fingers {fet diff cont y0 w xs lengths} {
    set y1 [expr {$y0 + $w}]
    r $diff [expr {[lindex $xs 0] - 0.145}] $y0 [expr {[lindex $xs end] + 0.145}] $y1
    set ys [contact_ys $y0 $w]
    foreach x $xs {
        foreach y $ys {
            r $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        r li [expr {$x - 0.085}] [expr {[lindex $ys 0] - 0.165}] [expr {$x + 0.085}] [expr {[lindex $ys end] + 0.165}]
    }
    foreach l $lengths left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set xg [expr {($left + $right) / 2.0}]
        r poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.13}] [expr {$xg + $l / 2.0}] [expr {$y1 + 0.13}]
        r $fet [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1
    }
}

# Strap a contact column on metal 1
proc strap {x ys y0 y1} {
    foreach {y skip} $ys {mcon $x $y}
    r m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
}

# Paint on one side of the axis (side 1 right, -1 left)
proc rs {side layer x1 y1 x2 y2} {
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    r $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

# Mirror x positions to one side
proc xs_side {side xs} {
    set out {}
    foreach x $xs {lappend out [expr {$side * $x}]}
    return [lsort -real $out]
}

# Draw the input quad
# Rows A B over B A (A = M5 on INP, B = M6 on INN) give each device one finger per row and per
# current direction, so both share one centroid. The lower row mirrors the upper one about the
# channel with the nets swapped.
set yrow2 18.8
set wq 10.0
set ychan [expr {$yrow2 + $wq}]
set yrow1 [expr {$ychan + 2.8}]
set yq1 [expr {$yrow1 + $wq}]
set ysq2 [contact_ys $yrow2 $wq]
set ysq1 [contact_ys $yrow1 $wq]
foreach y0 [list $yrow1 $yrow2] {
    fingers pfetlvt pdiff pdc $y0 $wq {-4.41 0 4.41} {4 4}
}

# Add full-size dummies on VDD at the row ends
foreach side {-1 1} {
    set xs [xs_side $side {4.97 9.38}]
    foreach y0 [list $yrow1 $yrow2] {
        fingers pfetlvt pdiff pdc $y0 $wq $xs 4
    }
    rs $side poly 5.175 $ychan 9.175 $yrow1
    licon pc [expr {$side * 7.175}] [expr {$ychan + 1.4}] h
    rs $side li 7.01 [expr {$ychan + 1.315}] 9.38 [expr {$ychan + 1.485}]
    foreach x $xs {
        r li [expr {$x - 0.085}] [expr {$yrow2 + 0.07}] [expr {$x + 0.085}] [expr {$yq1 - 0.07}]
        strap $x $ysq2 [expr {$yrow2 + 0.07}] [expr {$ychan - 0.07}]
        strap $x $ysq1 [expr {$yrow1 + 0.07}] 43.98
    }
}

# Strap net2 down the axis to the tail
strap 0 [concat $ysq2 $ysq1] 17.72 [expr {$yq1 - 0.07}]

# Strap the drains, the lower row down to the latch
strap -4.41 $ysq1 30.52 [expr {$yq1 - 0.07}]
strap 4.41 $ysq1 31.055 [expr {$yq1 - 0.07}]
strap -4.41 $ysq2 6.875 29.88
strap 4.41 $ysq2 6.875 29.345

# Cross net3 and net4 in the channel
# Each net gets a metal 2 track of the same length, mirrored about the channel middle, because
# 0.5 fF more on either node moves the trip point by about 2 mV. Only the two rises beside
# x = 4.41 are offset.
via1 -4.41 30.65
r m2 -4.57 30.52 4.81 30.78
r m1 4.025 29.055 4.555 29.345
r m1 4.025 29.055 4.315 30.78
via1 4.17 30.65
via1 -4.41 29.75
r m2 -4.57 29.62 4.81 29.88
r m1 4.265 31.055 4.795 31.345
r m1 4.505 29.62 4.795 31.345
via1 4.65 29.75

# Contact upper gates above, lower gates below
foreach xg {-2.205 2.205} {
    r poly [expr {$xg - 2.0}] $yq1 [expr {$xg + 2.0}] [expr {$yq1 + 0.525}]
    licon pc $xg [expr {$yq1 + 0.36}]
    mcon $xg [expr {$yq1 + 0.36}]
    r m1 [expr {$xg - 0.145}] [expr {$yq1 + 0.215}] [expr {$xg + 0.145}] 43.29
    r poly [expr {$xg - 2.0}] [expr {$yrow2 - 0.525}] [expr {$xg + 2.0}] $yrow2
    licon pc $xg [expr {$yrow2 - 0.36}]
    mcon $xg [expr {$yrow2 - 0.36}]
    via1 $xg [expr {$yrow2 - 0.36}]
}

# Cross INP and INN above the drain straps
via1 -2.205 42.56
r m2 -2.365 42.43 7.325 42.69
via1 2.205 43.16
r m2 -7.325 43.03 2.365 43.29

# Run INP and INN trunks to the top edge
foreach side {-1 1} {
    rs $side m2 2.045 [expr {$yrow2 - 0.51}] 7.325 [expr {$yrow2 - 0.21}]
    rs $side m2 7.025 16.73 7.325 $ytop
}
pin INP m2 7.025 [expr {$ytop - 0.3}] 7.325 $ytop
pin INN m2 -7.325 [expr {$ytop - 0.3}] -7.025 $ytop

# Add the upper VDD rail and well taps
r m1 -$half 43.5 $half 43.98
r nsd -9.4 43.535 9.4 43.945
r li -9.4 43.655 9.4 43.825
for {set x -9.0} {$x <= 9.0} {set x [expr {$x + 0.5}]} {
    r nsc [expr {$x - 0.085}] 43.655 [expr {$x + 0.085}] 43.825
    mcon $x 43.74
}
r nwell -9.705 9.13 9.705 44.15

# Draw kickback devices M7 and M8 under the dummies
foreach side {-1 1} {
    set xs [xs_side $side {4.97 9.38}]
    fingers pfetlvt pdiff pdc 16.0 0.5 $xs 4
    rs $side poly 5.175 16.5 9.175 17.025
    set xg [expr {$side * 7.175}]
    licon pc $xg 16.86
    mcon $xg 16.86
    via1 $xg 16.86
    foreach x $xs {
        mcon $x 16.25
        r m1 [expr {$x - 0.145}] 14.22 [expr {$x + 0.145}] 16.395
        via1 $x 14.35
    }
}

# Draw the tail on the axis
# From the bottom: VDD, M3 (CLKB), net1, M4 (HALT), net2. Both gates are contacted at both
# ends, so the CLKB and HALT wires stay mirror images about the axis.
r pdiff -0.21 14.75 0.21 18.01
r poly -1.335 15.1 1.335 17.1
r pfet -0.21 15.1 0.21 17.1
r poly -0.685 17.51 0.685 17.66
r pfet -0.21 17.51 0.21 17.66
r pdc -0.085 14.81 0.085 14.98
r li -1.92 14.81 1.92 14.98
licon pdc 0 17.305 h
licon pdc 0 17.865
mcon 0 17.865
foreach side {-1 1} {
    rs $side poly 0.415 17.42 0.685 17.75
    licon pc [expr {$side * 0.55}] 17.585
    mcon [expr {$side * 0.55}] 17.585
    via1 [expr {$side * 0.55}] 17.585
    via2 [expr {$side * 0.55}] 17.585
    licon pc [expr {$side * 1.2}] 16.1
    mcon [expr {$side * 1.2}] 16.1
    rs $side nsd 1.545 14.69 1.955 15.1
    rs $side nsc 1.665 14.81 1.835 14.98
    mcon [expr {$side * 1.75}] 14.895
    via1 [expr {$side * 1.75}] 14.895
}
r m2 -$half 14.765 $half 15.025

# Run the CLKB bus under the tail
r m2 -9.54 14.2 9.54 14.5

# Raise CLKB beside the axis and HALT along it
foreach side {-1 1} {
    rs $side m1 1.055 6.32 1.345 16.245
    via1 [expr {$side * 1.2}] 6.45
    via1 [expr {$side * 1.2}] 14.35
}
r m3 -0.15 2.75 0.15 17.3
r m3 -0.9 17.235 0.9 17.935

# Draw one latch half
# M9 sits over M11 on shared gates, with the reset devices M15 and M13 below. The right half
# has drain O1, gate O2 and source net3, and the left half mirrors it.
proc latch_half {side} {
    set y9 9.53
    set y11 8.03
    set ystrip 6.81

    # Draw M9, two fingers with the drain between
    set xs [xs_side $side {2.59 3.5 4.41}]
    fingers pfetlvt pdiff pdc $y9 4.0 $xs {0.5 0.5}
    set ys [contact_ys $y9 4.0]
    foreach x $xs {strap $x $ys [expr {$y9 + 0.1}] [expr {$y9 + 3.9}]}
    rs $side m1 2.445 [expr {$y9 + 3.9}] 2.735 14.025
    rs $side m1 2.445 13.735 4.555 14.025

    # Draw M11 under the same gates
    fingers nfet ndiff ndc $y11 0.5 $xs {0.3 0.3}

    # Join the gates across the well edge
    rs $side poly 1.865 8.66 4.205 9.40
    licon pc [expr {$side * 2.0}] 9.03
    mcon [expr {$side * 2.0}] 9.03

    # Draw the reset strip (drain, CLKB, VSS, CLKB, net3)
    set xr [xs_side $side {3.5 4.06 4.62}]
    fingers nfet ndiff ndc $ystrip 0.42 $xr {0.15 0.15}
    rs $side poly 2.965 6.285 4.415 6.68
    licon pc [expr {$side * 3.1}] 6.45
    mcon [expr {$side * 3.1}] 6.45
    via1 [expr {$side * 3.1}] 6.45
    mcon [expr {$side * 4.62}] 7.02

    # Run the drain down to the logic link
    rs $side li 3.415 5.765 3.585 13.3
    mcon [expr {$side * 3.5}] 5.85
    rs $side m1 1.29 5.72 3.645 5.98
    via1 [expr {$side * 1.45}] 5.85
    rs $side m2 1.3 3.87 1.6 5.98

    # Drop the sources to the VSS rail
    rs $side li 2.505 5.1 2.675 8.2
    rs $side li 4.325 7.46 4.495 8.2
    rs $side li 3.975 7.46 4.495 7.63
    rs $side li 3.975 5.1 4.145 7.63

    # Raise the gate leg to the crossing
    rs $side m1 1.855 8.885 2.145 11.99
}
latch_half 1
latch_half -1

# Join the reset gates to the CLKB feed
r m2 -3.26 6.32 3.26 6.58
r m2 -0.15 2.97 0.15 6.58

# Cross O1 and O2 over M9 and M10
# Both take metal 2 tracks and both gate legs reach the upper track, so neither output
# carries more wire.
via1 3.5 11.86
r m2 -2.16 11.73 3.66 11.99
via1 -2.0 11.86
via1 -3.5 11.2
r m2 -3.66 11.07 2.16 11.33
via1 2.0 11.2

# Add the VSS rail between latch and logic
# It lies between the inputs above and CLKC and the SR latch below.
r m1 -$half 5.015 $half 5.495
r psd -10.0 5.05 10.0 5.46
r li -10.0 5.17 10.0 5.34
for {set x -9.75} {$x <= 9.75} {set x [expr {$x + 0.5}]} {
    r psc [expr {$x - 0.085}] 5.17 [expr {$x + 0.085}] 5.34
    mcon $x 5.255
}

# Draw the logic n row
# Order: OUT M28 VSS M26 net6 M22 VSS M19 net5 M18 VSS M23 net7 M24 VSS M20 HALT. The O2 gates
# sit left of the axis and the O1 gates right of it, so both outputs carry the same load.
set yn 4.36
set nxs {-3.51 -2.95 -1.54 -0.77 0 0.77 1.54 2.95 3.51}
fingers nfet ndiff ndc $yn 0.42 $nxs {0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15}
foreach x {-2.95 -0.77 0.77 2.95 -4.77} {
    r li [expr {$x - 0.085}] 4.4 [expr {$x + 0.085}] 5.2
}

# Draw the clock inverter and the net5 precharge
fingers nfet ndiff ndc $yn 0.42 {-4.77 -4.07} 0.15
fingers pfet pdiff pdc 0.91 0.84 {-4.77 -4.07} 0.15
fingers pfet pdiff pdc 1.33 0.42 {-6.03 -5.33} 0.15

# Draw the logic p row
fingers pfet pdiff pdc 1.33 0.42 {-3.51 -2.95 -1.54} {0.15 1}
r pdiff -3.655 0.91 -2.825 1.33
r pfet -3.305 0.91 -3.155 1.33
r poly -3.305 0.78 -3.155 1.33
foreach x {-3.51 -2.95} {
    r pdc [expr {$x - 0.085}] 1.075 [expr {$x + 0.085}] 1.245
    r li [expr {$x - 0.085}] 0.995 [expr {$x + 0.085}] 1.705
}
fingers pfet pdiff pdc 1.33 0.42 {1.54 2.95 3.51} {1 0.15}

# Drop VDD contacts to the lower rail
foreach x {-5.33 -4.77 -2.95 2.95} {
    r li [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] 1.6
}

# Contact shared gates on their tracks
r poly -3.305 1.75 -3.155 $yn
r poly -3.365 2.485 -3.095 2.815
licon pc -3.23 2.65
r poly -2.745 1.75 -1.745 2.365
r poly -2.32 2.365 -2.17 $yn
licon pc -2.245 2.2
r poly 1.745 1.75 2.745 2.815
r poly 2.17 2.815 2.32 $yn
licon pc 2.245 2.65
r poly 3.155 1.75 3.305 $yn
r poly 3.095 3.385 3.365 3.715
licon pc 3.23 3.55
r poly -4.495 1.75 -4.345 $yn
r poly -5.755 1.75 -5.605 2.365
r poly -5.755 2.035 -4.345 2.365
licon pc -5.05 2.2

# Join the O2 gates and the O1 gates
r poly -1.23 3.835 -0.31 4.23
licon pc -0.77 4.0
r poly 0.31 3.835 1.23 4.23
licon pc 0.77 4.0

# Run drains between the rows
foreach x {-1.54 1.54 -4.07} {
    r li [expr {$x - 0.085}] 1.4 [expr {$x + 0.085}] 4.7
}
r li -0.085 3.4 0.085 4.7
r li -6.115 1.4 -5.945 3.7

# Lay the tracks between the rows
# From the bottom: net7, net6, CLKB and HALT, net5, then O2 and O1. net5 runs beside the O
# track on both sides, which keeps CLKB and HALT off O1 and O2.
foreach x {-2.245 1.54} {mcon $x 2.2}
r m1 -2.39 2.07 1.685 2.33
foreach x {-3.23 -1.54 2.245} {mcon $x 2.65}
r m1 -3.375 2.52 2.39 2.78
mcon -4.07 3.1
r m1 -4.215 2.97 0.16 3.23
via1 0 3.1
foreach x {-6.03 0 3.23} {mcon $x 3.55}
r m1 -6.175 3.42 3.375 3.68
foreach x {-0.77 0.77} {mcon $x 4.0}
r m1 -1.61 3.87 -0.625 4.13
r m1 0.625 3.87 1.61 4.13
via1 -1.45 4.0
via1 1.45 4.0

# Join the HALT drains and take HALT to the axis
foreach y {4.57 1.54} {
    mcon 3.51 $y
    via1 3.51 $y
}
r m2 3.36 1.41 3.66 4.7
via1 3.51 3.1
r m1 0.44 2.97 3.655 3.23
via1 0.6 3.1
via2 0.6 3.1
r m3 -0.15 2.75 0.95 3.45

# Take OUT to the bottom edge
r li -3.595 3.9 -3.425 4.7
mcon -3.51 4.0
via1 -3.51 4.0
mcon -3.51 1.54
via1 -3.51 1.54
r m2 -3.66 0 -3.36 4.13
pin OUT m2 -3.66 0 -3.36 0.3

# Bring CLKC up from the bottom edge
mcon -5.05 2.2
via1 -5.05 2.2
r m2 -5.2 0 -4.9 2.33
pin CLKC m2 -5.2 0 -4.9 0.3

# Add the lower VDD rail and logic well
r m1 -$half 0.145 $half 0.625
r nsd -6.3 0.18 3.75 0.59
r li -6.3 0.3 3.75 0.47
for {set x -6.0} {$x <= 3.5} {set x [expr {$x + 0.5}]} {
    r nsc [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] 0.47
    mcon $x 0.385
}
r nwell -6.55 0 4.0 2.0

# Join the rails with VDD straps at the edges
foreach x [list [expr {-$half + 0.16}] [expr {$half - 0.16}]] {
    r m2 [expr {$x - 0.15}] 0.145 [expr {$x + 0.15}] 43.98
    via1 $x 0.385
    via1 $x 43.74
}
pin VDD m1 [expr {$half - 0.3}] 0.145 $half 0.625
pin VSS m1 -$half 5.015 [expr {-$half + 0.3}] 5.495

# Move the block to the origin
box -${half}um 0um ${half}um ${ytop}um
select area
move e ${half}um
select clear

end_block comparator
