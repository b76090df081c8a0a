# FIRCA integrator layout

source [file join [file dirname [info script]] draw.tcl]
begin_block integrator

# Place the five C_INT units, 3 + 2; the switches take the sixth place
set pitch 30.48
set unit_width 29.28
set unit_height 27.82
set upper 30.0
set k 0
foreach {x y} [list 0 0 $pitch 0 [expr {2 * $pitch}] 0 0 $upper $pitch $upper] {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cint$k w 27.42 l 27.42
    incr k
}
set edge [expr {2 * $pitch + $unit_width}]

# Join the bottom plates on metal 3
r m3 $unit_width 0 $pitch $unit_height
r m3 [expr {$pitch + $unit_width}] 0 [expr {2 * $pitch}] $unit_height
r m3 $unit_width $upper $pitch [expr {$upper + $unit_height}]
r m3 0 $unit_height [expr {$pitch + $unit_width}] $upper

# Run VINT on metal 4 between the rows, beside nothing but the VSS plates, with a stub into
# each top plate
set vint0 28.25
set vint1 29.55
r m4 2.5 $vint0 $edge $vint1
foreach x [list 0 $pitch [expr {2 * $pitch}]] {
    r m4 [expr {$x + 3}] 27.0 [expr {$x + 24}] $vint0
}
foreach x [list 0 $pitch] {
    r m4 [expr {$x + 3}] $vint1 [expr {$x + 24}] [expr {$upper + 0.9}]
}
pin VINT m4 [expr {$edge - 0.3}] $vint0 $edge $vint1

# Drop VINT to metal 1 at the corner of the switch area
set xvint 62.3
set yvint 31.3
r m4 [expr {$xvint - 0.35}] $vint1 [expr {$xvint + 0.35}] [expr {$yvint + 0.35}]
via3 $xvint $yvint
via2 $xvint $yvint
via1 $xvint $yvint

# Stack the channel buses, lower-row nets at the bottom and upper-row nets at the top, so that
# drops of the two rows overlap only on the nets they share
set buses {VSS VTH HOLD REPD MO ATEST S_DUMP S_RV S_RV_B S_INT S_INT_B S_TEST S_TEST_B DUMP VDD PD VBP}
set k 0
foreach net $buses {
    set bus_y($net) [expr {35.7 + 0.8 * $k}]
    incr k
}

# Row heights
set lower 32.0
set lower_line 34.9
set upper_row 50.1
set upper_line 49.3
set net2_y 51.5
set rail_y 52.0

# Lead a pin on li to the contact line, then on metal 1 to its bus
proc drop {x y0 line net} {
    global bus_y reach
    r li [expr {$x - 0.085}] [expr {min($y0, $line)}] [expr {$x + 0.085}] [expr {max($y0, $line)}]
    mcon $x $line
    if {[info exists bus_y($net)]} {
        set yb $bus_y($net)
        r m1 [expr {$x - 0.13}] [expr {min($yb, $line)}] [expr {$x + 0.13}] [expr {max($yb, $line)}]
        via1 $x $yb
        lappend reach($net) $x
    }
}

# Place a lower-row device; VINT falls to its strap, away from the control buses, and every
# other pin rises to the channel
proc lower_device {fet diff cont x0 w l source drain gate} {
    global lower lower_line yvint vint_pins
    lassign [finger $fet $diff $cont $x0 $lower $w $l up] xsrc xdrn xpad ypad x1
    foreach x [list $xsrc $xdrn] net [list $source $drain] {
        if {$net eq "VINT"} {
            drop $x [expr {$lower + $w + 0.1}] $yvint {}
            lappend vint_pins $x
        } else {
            drop $x [expr {$lower - 0.1}] $lower_line $net
        }
    }
    drop $xpad $ypad $lower_line $gate
    return [expr {$x1 + 0.75}]
}

# Place an upper-row device; the source rises to the VDD rail or net2, the rest falls to the channel
proc upper_device {fet x0 w l source drain gate} {
    global upper_row upper_line net2_y rail_y net2_pins
    lassign [finger $fet pdiff pdc $x0 $upper_row $w $l down] xsrc xdrn xpad ypad x1
    foreach x [list $xsrc $xdrn] net [list $source $drain] {
        if {$net eq "VDD"} {
            drop $x [expr {$upper_row - 0.1}] $rail_y {}
        } elseif {$net eq "net2"} {
            r li [expr {$x - 0.085}] [expr {$upper_row - 0.1}] [expr {$x + 0.085}] $net2_y
            lappend net2_pins $x
        } else {
            drop $x [expr {$upper_row + $w + 0.1}] $upper_line $net
        }
    }
    drop $xpad $ypad $upper_line $gate
    return [expr {$x1 + 0.75}]
}

# Draw a substrate tap and the switches onto VINT at the VINT corner
set x 63.0
drop [tap psd psc $x $lower] $lower $lower_line VSS
set x [expr {$x + 1.16}]
set x [lower_device nfet ndiff ndc $x 1.0 0.15 VTH VINT HOLD]
set x [lower_device nfet ndiff ndc $x 0.42 0.15 REPD VINT S_RV]
set x [lower_device nfetlvt ndiff ndc $x 0.42 0.15 MO VINT S_INT]

# Draw the pMOS halves of the INT and TEST gates, beside their nMOS halves
set x [expr {$x + 0.25}]
set well0 [expr {$x - 0.4}]
set x [lower_device pfetlvt pdiff pdc $x 1.0 0.35 MO VINT S_INT_B]
set x [lower_device pfetlvt pdiff pdc $x 1.0 0.35 MO ATEST S_TEST_B]
drop [tap nsd nsc $x $lower] $lower $lower_line VDD
r nwell $well0 [expr {$lower - 0.4}] [expr {$x + 0.81}] [expr {$lower + 1.4}]
set x [expr {$x + 1.41}]

# Draw the test and DUMP switches, the DUMP sink, and the inverters' nMOS
set x [lower_device nfetlvt ndiff ndc $x 1.0 0.15 MO ATEST S_TEST]
set x [lower_device nfetlvt ndiff ndc $x 1.0 0.15 MO DUMP S_DUMP]
set x [lower_device nfet ndiff ndc $x 1.0 0.15 REPD DUMP S_RV_B]
set x [lower_device nfet ndiff ndc $x 2.0 1.0 VSS DUMP DUMP]
set x [lower_device nfet ndiff ndc $x 0.42 0.15 VSS S_INT_B S_INT]
set x [lower_device nfet ndiff ndc $x 0.42 0.15 VSS S_TEST_B S_TEST]
set x [lower_device nfet ndiff ndc $x 0.42 0.15 VSS S_RV_B S_RV]
drop [tap psd psc $x $lower] $lower $lower_line VSS

# Strap VINT under the row
set last [tcl::mathfunc::max {*}$vint_pins]
r m1 [expr {$xvint - 0.16}] [expr {$yvint - 0.145}] [expr {$last + 0.145}] [expr {$yvint + 0.145}]

# Draw the upper row in one n-well, tapped at both ends. The two unit sources M10 and M11 sit side
# by side in one orientation, above the DUMP path. The row starts where none of its drops comes near a
# lower-row drop that it overlaps.
set x 65.4
set xleft [tap nsd nsc [expr {$x - 1.16}] $upper_row]
drop $xleft $upper_row $rail_y {}
set well0 [expr {$xleft - 0.705}]
set x [upper_device pfet $x 0.42 0.15 VDD S_INT_B S_INT]
set x [upper_device pfet $x 0.42 0.15 VDD S_TEST_B S_TEST]
set x [upper_device pfet $x 0.42 0.15 VDD S_RV_B S_RV]
set x [upper_device pfet $x 0.42 0.15 VDD net2 PD]
set x [upper_device pfetlvt $x 1.0 4.0 net2 DUMP VBP]
set x [upper_device pfetlvt $x 1.0 4.0 net2 DUMP VBP]
set xtap [tap nsd nsc $x $upper_row]
drop $xtap [expr {$upper_row + 1.0}] $upper_line VDD
drop $xtap $upper_row $rail_y {}
r nwell $well0 [expr {$upper_row - 0.7}] [expr {$x + 0.91}] [expr {$upper_row + 1.6}]

# Join net2 on li and VDD on metal 1
r li [expr {[lindex $net2_pins 0] - 0.085}] [expr {$net2_y - 0.085}] [expr {[lindex $net2_pins end] + 0.085}] [expr {$net2_y + 0.085}]
r m1 [expr {$xleft - 0.145}] [expr {$rail_y - 0.15}] [expr {$xtap + 0.145}] [expr {$rail_y + 0.15}]

# Draw the buses; ports run to the right edge, and VSS runs left onto the bottom plates
set ports {VSS VTH HOLD REPD MO ATEST S_DUMP S_RV S_INT S_TEST VDD PD VBP}
set xplate 58.85
lappend reach(VSS) $xplate
foreach net $ports {lappend reach($net) [expr {$edge - 0.16}]}
foreach net $buses {
    set lo [tcl::mathfunc::min {*}$reach($net)]
    set hi [tcl::mathfunc::max {*}$reach($net)]
    r m2 [expr {$lo - 0.16}] [expr {$bus_y($net) - 0.15}] [expr {$hi + 0.16}] [expr {$bus_y($net) + 0.15}]
}
via2 $xplate $bus_y(VSS)
foreach net $ports {
    pin $net m2 [expr {$edge - 0.3}] [expr {$bus_y($net) - 0.15}] $edge [expr {$bus_y($net) + 0.15}]
}

end_block integrator
