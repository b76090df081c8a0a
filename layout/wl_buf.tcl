# FIRCA wl_buf layout

source [file join [file dirname [info script]] draw.tcl]
begin_block wl_buf

# The block is drawn about a vertical axis at x = 0 through the input quad and the boost diode,
# and moved to the origin at the end. Bottom to top: VSS rail, nMOS row, lower channel, pMOS row
# with the input quad, upper channel, tail and boost unit row, VDD rail. Internal nets carry the
# schematic's wire names (TAIL, MID, BD, PDB, M1X, M2X, LX).
set half 34.6
set row_n 1.3
set line_n 4.25
set line_low 13.15
set row_p 14.05
set line_high 22.7
set line_u 26.0
set row_u 26.9
set ytop 29.0

# Stack the channel buses, nets of the nMOS row alone at the bottom and FB and VDD of the pMOS row
# at the top. The order keeps each drop from the quad clear of the load pins that rise beside it
set y 4.7
foreach net {M1X M2X BOOST PD PDB BOOSTB MID VWLH VWL FB VDD} {
    set width [expr {$net eq "VWLH" ? 1.0 : 0.3}]
    set bus_y(lower,$net) [expr {$y + $width / 2.0}]
    set bus_w(lower,$net) $width
    set y [expr {$y + $width + 0.4}]
}
set y 23.15
foreach net {TAIL BD LP VBP} {
    set bus_y(upper,$net) [expr {$y + 0.15}]
    set bus_w(upper,$net) 0.3
    set y [expr {$y + 0.7}]
}

# Draw one diffusion with contact columns at xs and a gate of length l between each pair,
# every gate contacted below the diffusion
proc fingers {fet y0 w xs l} {
    set y1 [expr {$y0 + $w}]
    r pdiff [expr {[lindex $xs 0] - 0.145}] $y0 [expr {[lindex $xs end] + 0.145}] $y1
    set count [expr {int(($w - 0.29) / 0.34) + 1}]
    set yc0 [expr {$y0 + ($w - ($count - 1) * 0.34) / 2.0}]
    foreach x $xs {
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$yc0 + 0.34 * $i}]
            r pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set xg [expr {($left + $right) / 2.0}]
        r poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.525}] [expr {$xg + $l / 2.0}] [expr {$y1 + 0.13}]
        r $fet [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] $y1
        licon pc $xg [expr {$y0 - 0.36}]
    }
}

# Lead a pin on li to a contact line, then on metal 1 to its bus in the channel given
proc drop {x y0 line net channel} {
    global bus_y reach
    r li [expr {$x - 0.085}] [expr {min($y0, $line)}] [expr {$x + 0.085}] [expr {max($y0, $line)}]
    mcon $x $line
    if {[info exists bus_y($channel,$net)]} {
        set yb $bus_y($channel,$net)
        r m1 [expr {$x - 0.13}] [expr {min($yb, $line)}] [expr {$x + 0.13}] [expr {max($yb, $line)}]
        via1 $x $yb
        lappend reach($channel,$net) $x
    }
}

# Place an nMOS device. VSS falls to the rail, LX joins its pair under the row, and every other
# pin rises to the lower channel
proc ndevice {x0 w l source drain gate} {
    global row_n line_n lx_pins
    lassign [finger nfet ndiff ndc $x0 $row_n $w $l up] xsrc xdrn xpad ypad x1
    set top [expr {$row_n + $w + 0.1}]
    foreach x [list $xsrc $xdrn] net [list $source $drain] {
        if {$net eq "VSS"} {
            r li [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] $top
        } elseif {$net eq "LX"} {
            r li [expr {$x - 0.085}] [expr {$row_n - 0.385}] [expr {$x + 0.085}] $top
            lappend lx_pins $x
        } else {
            drop $x [expr {$row_n - 0.1}] $line_n $net lower
        }
    }
    drop $xpad $ypad $line_n $gate lower
    return [expr {$x1 + 0.75}]
}

# Place a small pMOS device at y0. TAIL and BD rise to the upper channel and the rest falls
proc pdevice {x0 y0 w l source drain gate} {
    global line_low line_high
    lassign [finger pfet pdiff pdc $x0 $y0 $w $l down] xsrc xdrn xpad ypad x1
    foreach x [list $xsrc $xdrn] net [list $source $drain] {
        if {$net in {TAIL BD}} {
            drop $x [expr {$y0 - 0.1}] $line_high $net upper
        } else {
            drop $x [expr {$y0 + $w + 0.1}] $line_low $net lower
        }
    }
    drop $xpad $ypad $line_low $gate lower
    return [expr {$x1 + 0.75}]
}

# VSS rail and substrate taps
r m1 -$half 0 $half 0.48
r psd -34.4 0.035 34.4 0.445
r li -34.4 0.155 34.4 0.325
for {set x -34.15} {$x <= 34.2} {set x [expr {$x + 0.5}]} {
    r psc [expr {$x - 0.085}] 0.155 [expr {$x + 0.085}] 0.325
    mcon $x 0.24
}

# Draw the nMOS row: the PD and BOOST inverters under their pMOS halves on the same pin columns,
# the VWLH pull-down, then the loads M_L1X, M_L1, M_L2 and M_L2X under the quad, each switch at
# its outer end. M_L1 and M_L2 sit side by side in one orientation
set x -12.1
set x [ndevice $x 0.42 1.0 VSS PDB PD]
set x [ndevice $x 0.42 0.15 VSS BOOSTB BOOST]
set x [ndevice $x 0.42 1.0 VSS VWLH PD]
set x [ndevice $x 0.42 0.15 M1X MID BOOST]
set x [ndevice $x 2.0 0.5 VSS M1X MID]
set x [ndevice $x 1.0 0.5 VSS MID MID]
set x [ndevice $x 1.0 0.5 VSS VWLH MID]
set x [ndevice $x 2.0 0.5 VSS M2X MID]
set x [ndevice $x 0.42 0.15 M2X VWLH BOOST]

# Draw the boost bias read pair M_LSW and M_LRD, LP on the left where M_LOFF's drain lies above it
set x 10.0
set x [ndevice $x 0.42 0.15 LP LX VDD]
set x [ndevice $x 0.42 12.0 LX VSS VWL]
set lx_lo [tcl::mathfunc::min {*}$lx_pins]
set lx_hi [tcl::mathfunc::max {*}$lx_pins]
r li [expr {$lx_lo - 0.085}] [expr {$row_n - 0.385}] [expr {$lx_hi + 0.085}] [expr {$row_n - 0.215}]

# Input quad: one row M_IN1, M_IN2, M_IN2, M_IN1 (ABBA), L = 1 um fingers of W = 8 um. Each
# device has one finger facing each way about the shared TAIL columns, so the two devices share
# one centroid and an orientation effect cancels in each
set quad_xs {-2.82 -1.41 0 1.41 2.82}
fingers pfetlvt $row_p 8.0 $quad_xs 1.0
foreach x $quad_xs net {MID TAIL VWLH TAIL MID} {
    if {$net eq "TAIL"} {
        drop $x [expr {$row_p - 0.1}] $line_high $net upper
    } else {
        drop $x [expr {$row_p + 8.1}] $line_low $net lower
    }
}
foreach xg {-2.115 -0.705 0.705 2.115} net {VWL FB FB VWL} {
    drop $xg [expr {$row_p - 0.36}] $line_low $net lower
}

# Bridge the MID landings of the quad and M_L1X's gate, which sit too close to stand apart
r m1 -2.82 [expr {$bus_y(lower,MID) - 0.13}] -2.45 [expr {$bus_y(lower,MID) + 0.13}]

# Quad dummies of the same finger at both ends, on their own diffusion, every terminal on VDD
foreach side {-1 1} {
    set xs [lsort -real [list [expr {$side * 3.38}] [expr {$side * 4.79}]]]
    fingers pfetlvt $row_p 8.0 $xs 1.0
    foreach x $xs {
        r li [expr {$x - 0.085}] [expr {$row_p - 0.445}] [expr {$x + 0.085}] [expr {$row_p + 8.1}]
    }
    r li [lindex $xs 0] [expr {$row_p - 0.445}] [lindex $xs end] [expr {$row_p - 0.275}]
    drop [expr {$side * 4.79}] [expr {$row_p - 0.36}] $line_low VDD lower
}

# pMOS halves of the PD and BOOST inverters, left of the quad
pdevice -12.1 $row_p 0.42 1.0 VDD PDB PD
pdevice -9.65 $row_p 0.42 0.15 VDD BOOSTB BOOST

# Place M_BSW at the top of the row, next to the TAIL and BD buses, and M_LOFF with its drain
# over M_LSW's LP
pdevice 5.6 [expr {$row_p + 7.0}] 1.0 0.15 TAIL BD BOOSTB
pdevice 8.59 $row_p 0.42 1.0 VDD LP PDB

# Tap the well beside the quad and at both ends of the row
foreach x {-13.2 -7.2 11.5} {
    drop [tap nsd nsc $x $row_p] [expr {$row_p + 1.0}] $line_low VDD lower
}

# Run LP up on metal 1 from M_LSW through M_LOFF's drain to the upper channel
set xlp 10.145
r m1 [expr {$xlp - 0.13}] $line_n [expr {$xlp + 0.13}] $bus_y(upper,LP)
via1 $xlp $bus_y(upper,LP)
lappend reach(upper,LP) $xlp

# Unit row: four tail units (T, gate VBP) and eight boost units (B, gate LP) about the boost
# diode M_LDIODE (L) at the axis, as dummy B B T T B B L B B T T B B dummy. Tail and boost units
# share the diode's centroid, and each pair of units faces opposite ways around its drain
set pitch 4.41
set left_xs {}
set right_xs {}
for {set i 0} {$i < 8} {incr i} {
    lappend left_xs [expr {-33.675 + $i * $pitch}]
    lappend right_xs [expr {2.805 + $i * $pitch}]
}
set units [list $left_xs {VDD VDD BD VDD TAIL VDD BD VDD} {VDD LP LP VBP VBP LP LP} \
               {-2.205 2.205} {VDD LP} {LP} \
               $right_xs {VDD BD VDD TAIL VDD BD VDD VDD} {LP LP VBP VBP LP LP VDD}]
foreach {xs column_nets gate_nets} $units {
    fingers pfetlvt $row_u 1.0 $xs 4.0
    foreach x $xs net $column_nets {
        if {$net eq "VDD"} {
            r li [expr {$x - 0.085}] [expr {$row_u - 0.1}] [expr {$x + 0.085}] 28.64
        } else {
            drop $x [expr {$row_u + 1.1}] $line_u $net upper
        }
    }
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] net $gate_nets {
        set xg [expr {($left + $right) / 2.0}]
        if {$net ne "VDD"} {
            drop $xg [expr {$row_u - 0.36}] $line_u $net upper
        }
    }
}

# Tie each unit dummy's gate to its outer VDD column
foreach side {-1 1} {
    set xo [expr {$side * 33.675}]
    set xg [expr {$side * 31.47}]
    r li [expr {$xo - 0.085}] [expr {$row_u - 0.445}] [expr {$xo + 0.085}] $row_u
    r li [expr {min($xo, $xg) - 0.085}] [expr {$row_u - 0.445}] [expr {max($xo, $xg) + 0.085}] [expr {$row_u - 0.275}]
}

# VDD rail and well taps over the unit row
r m1 -$half 28.315 $half 28.795
r nsd -34.0 28.35 34.0 28.76
r li -34.0 28.47 34.0 28.64
for {set x -33.75} {$x <= 33.8} {set x [expr {$x + 0.5}]} {
    r nsc [expr {$x - 0.085}] 28.47 [expr {$x + 0.085}] 28.64
    mcon $x 28.555
}
r nwell -34.4 [expr {$row_p - 0.6}] 34.4 $ytop

# Strap the VDD bus of the lower channel to the rail at the right edge
set xstrap 34.3
r m2 [expr {$xstrap - 0.15}] $bus_y(lower,VDD) [expr {$xstrap + 0.15}] 28.555
via1 $xstrap 28.555
lappend reach(lower,VDD) $xstrap

# Draw the buses. The ports run to the left edge, and VWLH leaves there on a 1 um wire
set ports {lower,BOOST lower,PD lower,VWLH lower,VWL lower,FB upper,VBP}
foreach key $ports {lappend reach($key) [expr {-$half + 0.16}]}
foreach key [array names bus_y] {
    set lo [tcl::mathfunc::min {*}$reach($key)]
    set hi [tcl::mathfunc::max {*}$reach($key)]
    set y $bus_y($key)
    set w [expr {$bus_w($key) / 2.0}]
    r m2 [expr {$lo - 0.16}] [expr {$y - $w}] [expr {$hi + 0.16}] [expr {$y + $w}]
}

# Label the ports on the left edge
foreach key $ports {
    set net [lindex [split $key ,] 1]
    set y $bus_y($key)
    set w [expr {$bus_w($key) / 2.0}]
    pin $net m2 -$half [expr {$y - $w}] [expr {-$half + 0.3}] [expr {$y + $w}]
}
pin VDD m1 -$half 28.315 [expr {-$half + 0.3}] 28.795
pin VSS m1 -$half 0 [expr {-$half + 0.3}] 0.48

# Move the block to the origin
box -${half}um 0um ${half}um ${ytop}um
select area
move e ${half}um
select clear

end_block wl_buf
