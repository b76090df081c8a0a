# FIRCA core layout

source [file join [file dirname [info script]] draw.tcl]
begin_block core

# Row pitch, and the heights and x positions of the row features
#   y: VSS rail 0-0.3, m1 lane 0.44-0.73, WWL poly 0.45-0.6, n strips 0.95-1.37,
#      Q track 1.67, QB track 2.10, p strip 2.42-2.84, VDD rail 3.05-3.35
set pitch 3.8
set rows 35
set width 20.5
set yn 0.95
set yq 1.67
set yqb 2.10
set yp 2.42
set ylane 0.585
set yhigh 2.40
set xvss 0.35
set xvdd 1.2
set xwblb 2.05
set xwbl 5.25
set xrbl 6.245
# 6T contacts c1..c5 and gates g1, ga, gb, g2
set c1 1.75; set g1 2.15; set c2 2.55; set ga 2.95; set c3 3.35
set gb 3.75; set c4 4.15; set g2 4.55; set c5 4.95
# read port: drain contact, M_SW gate, M_RD from xrd0 (L = 12), source contact
set xd 5.945
set xsw 6.345
set xrd0 6.72
set lrd 12.0
set xs [expr {$xrd0 + $lrd + 0.205}]
set xrdg [expr {$xrd0 + $lrd - 0.5}]
set xrdm [expr {$xrdg + 0.45}]

# Vertical tracks over M_RD: each discharge string runs left to right, so drain stubs never cross source stubs
set tracks {REPD REPS01 REPS11 REPS21 REPS31 REPS02 REPS12 REPS22 REPS32 REPS03 REPS13 REPS23 VWL VWLH KEEP VSS}
set k 0
foreach net $tracks {
    set trackx($net) [expr {7.4 + 0.6 * $k}]
    incr k
}

# Row order: a dummy at each end, the keeper in the middle, and C R R C groups on each side, so
# cells and replica units share one centroid and a linear gradient along the column cancels
set order {dummy0}
set cell 0
set replicas {rep00 rep01 rep10 rep11 rep20 rep21 rep30 rep31 rep02 rep03 rep12 rep13 rep22 rep23 rep32 biasrep}
set slots {2 32 3 31 6 28 7 27 10 24 11 23 14 20 19 15}
foreach slot $slots unit $replicas {set slot_unit($slot) $unit}
for {set row 1} {$row < 34} {incr row} {
    if {$row == 17} {
        lappend order keeper
    } elseif {[info exists slot_unit($row)]} {
        lappend order $slot_unit($row)
    } else {
        lappend order cell$cell
        incr cell
    }
}
lappend order dummy1

# Terminals of each replica unit: drain, M_SW gate, M_RD gate, source
set strings {4 4 4 3}
for {set s 0} {$s < 4} {incr s} {
    set length [lindex $strings $s]
    for {set u 0} {$u < $length} {incr u} {
        set drain [expr {$u == 0 ? "REPD" : "REPS$s$u"}]
        set source [expr {$u == $length - 1 ? "VSS" : "REPS$s[expr {$u + 1}]"}]
        set unit_nets(rep$s$u) [list $drain VDD VWLH $source]
    }
}
set unit_nets(biasrep) {VWL VDD VWL VSS}
set unit_nets(keeper) {RBL KEEP VWLH VSS}

# Storage cell of one row, 6T on two strips with the cross-coupled gates between them
proc storage {y wwl_net} {
    global yn yq yqb yp ylane c1 g1 c2 ga c3 gb c4 g2 c5 xwblb xwbl xvss xsw
    set ys [expr {$y + $yn}]
    set yt [expr {$ys + 0.42}]
    set ypb [expr {$y + $yp}]
    set ypt [expr {$ypb + 0.42}]
    set yc [expr {$ys + 0.21}]
    set ypc [expr {$ypb + 0.21}]

    # n strip: WBLB, PG2, QB, PD2, VSS, PD1, Q, PG1, WBL
    r ndiff 1.6 $ys 5.10 $yt
    # p strip: QB, PU2, VDD, PU1, Q
    r pdiff 2.40 $ypb 4.30 $ypt
    r nwell 2.22 [expr {$y + 1.95}] 4.48 [expr {$y + 3.55}]

    # gates of the inverters run from strip to strip; pass gates drop to the wordline poly
    foreach x [list $ga $gb] {
        r poly [expr {$x - 0.075}] [expr {$ys - 0.13}] [expr {$x + 0.075}] [expr {$ypt + 0.13}]
        r nfet [expr {$x - 0.075}] $ys [expr {$x + 0.075}] $yt
        r pfet [expr {$x - 0.075}] $ypb [expr {$x + 0.075}] $ypt
    }
    foreach x [list $g1 $g2] {
        r poly [expr {$x - 0.075}] [expr {$y + 0.45}] [expr {$x + 0.075}] [expr {$yt + 0.13}]
        r nfet [expr {$x - 0.075}] $ys [expr {$x + 0.075}] $yt
    }
    r poly 1.065 [expr {$y + 0.45}] [expr {$g2 + 0.075}] [expr {$y + 0.60}]

    # diffusion contacts
    foreach x [list $c1 $c2 $c3 $c4 $c5] {licon ndc $x $yc}
    foreach x [list $c2 $c3 $c4] {licon pdc $x $ypc}

    # Q and QB: n to p contact, then across to the opposite gate
    foreach x [list $c2 $c4] {
        r li [expr {$x - 0.085}] [expr {$yc - 0.165}] [expr {$x + 0.085}] [expr {$ypc + 0.165}]
    }
    r poly [expr {$ga - 0.135}] [expr {$y + $yq - 0.165}] [expr {$ga + 0.135}] [expr {$y + $yq + 0.165}]
    licon pc $ga [expr {$y + $yq}]
    r li [expr {$ga - 0.085}] [expr {$y + $yq - 0.085}] [expr {$xsw + 0.085}] [expr {$y + $yq + 0.085}]
    r poly [expr {$gb - 0.135}] [expr {$y + $yqb - 0.165}] [expr {$gb + 0.135}] [expr {$y + $yqb + 0.165}]
    licon pc $gb [expr {$y + $yqb}]
    r li [expr {$c2 - 0.085}] [expr {$y + $yqb - 0.085}] [expr {$gb + 0.085}] [expr {$y + $yqb + 0.085}]

    # VSS and VDD contacts to their rails
    r li [expr {$c3 - 0.085}] [expr {$y + 0.065}] [expr {$c3 + 0.085}] $yc
    r li [expr {$c3 - 0.085}] $ypc [expr {$c3 + 0.085}] [expr {$y + 3.305}]

    # write bitlines down to the lane, then up to their tracks
    foreach {x xt} [list $c1 $xwblb $c5 $xwbl] {
        r li [expr {$x - 0.085}] [expr {$y + $ylane - 0.085}] [expr {$x + 0.085}] $yc
        mcon $x [expr {$y + $ylane}]
        r m1 [expr {$x - 0.145}] [expr {$y + 0.44}] [expr {$xt + 0.16}] [expr {$y + 0.73}]
        via1 $xt [expr {$y + $ylane}]
    }

    # wordline contact and its stub to the left edge
    r poly 1.065 [expr {$y + 0.36}] 1.335 [expr {$y + 0.69}]
    r li 0.715 [expr {$y + 0.44}] 1.365 [expr {$y + 0.67}]
    licon pc 1.2 [expr {$y + 0.525}]
    mcon 0.8 [expr {$y + $ylane}]
    r m1 0 [expr {$y + 0.44}] 0.945 [expr {$y + 0.73}]
    if {$wwl_net eq "VSS"} {
        via1 $xvss [expr {$y + $ylane}]
    }
}

# Rails, substrate and well taps of one row
proc frame {y} {
    global width xvss xvdd c3 xs trackx
    r m1 0 $y $width [expr {$y + 0.30}]
    r m1 0 [expr {$y + 3.05}] $width [expr {$y + 3.35}]
    via1 $xvss [expr {$y + 0.15}]
    via1 $xvdd [expr {$y + 3.20}]
    via1 $trackx(VSS) [expr {$y + 0.15}]

    # substrate taps under the storage cell and past the read port
    foreach x [list $c3 19.8] {
        r psd [expr {$x - 0.205}] [expr {$y + 0.025}] [expr {$x + 0.205}] [expr {$y + 0.275}]
        r li [expr {$x - 0.165}] [expr {$y + 0.065}] [expr {$x + 0.435}] [expr {$y + 0.235}]
        r psc [expr {$x - 0.085}] [expr {$y + 0.065}] [expr {$x + 0.085}] [expr {$y + 0.235}]
        mcon [expr {$x + 0.35}] [expr {$y + 0.15}]
    }

    # n-well tap above the storage cell
    r nwell 2.22 [expr {$y + 1.95}] 4.48 [expr {$y + 3.55}]
    r nsd [expr {$c3 - 0.205}] [expr {$y + 3.115}] [expr {$c3 + 0.205}] [expr {$y + 3.365}]
    r li [expr {$c3 - 0.165}] [expr {$y + 3.135}] [expr {$c3 + 0.435}] [expr {$y + 3.325}]
    r nsc [expr {$c3 - 0.085}] [expr {$y + 3.155}] [expr {$c3 + 0.085}] [expr {$y + 3.325}]
    mcon [expr {$c3 + 0.35}] [expr {$y + 3.22}]
}

# Read port of one row: M_SW then M_RD on one strip, identical in every row
proc read_port {y} {
    global yn yq xd xsw xrd0 lrd xs xrdg xrdm ylane
    set ys [expr {$y + $yn}]
    set yt [expr {$ys + 0.42}]
    set yc [expr {$ys + 0.21}]
    r ndiff 5.8 $ys [expr {$xs + 0.145}] $yt
    r poly [expr {$xsw - 0.075}] [expr {$ys - 0.13}] [expr {$xsw + 0.075}] [expr {$y + $yq}]
    r nfet [expr {$xsw - 0.075}] $ys [expr {$xsw + 0.075}] $yt
    r poly $xrd0 [expr {$ys - 0.13}] [expr {$xrd0 + $lrd}] [expr {$yt + 0.13}]
    r nfet $xrd0 $ys [expr {$xrd0 + $lrd}] $yt
    licon ndc $xd $yc
    licon ndc $xs $yc

    # gate contacts above the strip, both at the Q track height
    r poly [expr {$xsw - 0.135}] [expr {$y + $yq - 0.165}] [expr {$xsw + 0.135}] [expr {$y + $yq + 0.165}]
    licon pc $xsw [expr {$y + $yq}]
    r poly [expr {$xrdg - 0.135}] [expr {$yt + 0.13}] [expr {$xrdg + 0.135}] [expr {$y + $yq + 0.165}]
    licon pc $xrdg [expr {$y + $yq}]
    r li [expr {$xrdg - 0.165}] [expr {$y + $yq - 0.085}] [expr {$xrdm + 0.085}] [expr {$y + $yq + 0.085}]
    mcon $xrdm [expr {$y + $yq}]

    # drain down to the lane
    r li [expr {$xd - 0.085}] [expr {$y + $ylane - 0.085}] [expr {$xd + 0.085}] $yc
    mcon $xd [expr {$y + $ylane}]
}

# Connect the read port's terminals: drain, M_SW gate, M_RD gate, source
proc read_nets {y drain switch gate source rwl} {
    global yq yhigh ylane xd xsw xs xrbl xrdm width trackx yn
    set yc [expr {$y + $yn + 0.21}]
    set lane0 [expr {$y + 0.44}]
    set lane1 [expr {$y + 0.73}]

    # drain: bitline via beside the contact, or a stub along the lane to a track
    if {$drain eq "RBL"} {
        r m1 [expr {$xd - 0.145}] $lane0 [expr {$xrbl + 0.16}] $lane1
        via1 $xrbl [expr {$y + $ylane}]
    } else {
        r m1 [expr {$xd - 0.145}] $lane0 [expr {$trackx($drain) + 0.16}] $lane1
        via1 $trackx($drain) [expr {$y + $ylane}]
    }

    # M_SW gate: Q of the row's own cell, the VDD rail, or a stub on the upper lane
    if {$switch eq "VDD"} {
        r li [expr {$xsw - 0.085}] [expr {$y + $yq}] [expr {$xsw + 0.085}] [expr {$y + 3.305}]
        mcon $xsw [expr {$y + 3.22}]
    } elseif {$switch eq "KEEP"} {
        r li [expr {$xsw - 0.085}] [expr {$y + $yq}] [expr {$xsw + 0.085}] [expr {$y + $yhigh + 0.085}]
        mcon $xsw [expr {$y + $yhigh}]
        r m1 [expr {$xsw - 0.145}] [expr {$y + $yhigh - 0.145}] [expr {$trackx(KEEP) + 0.16}] [expr {$y + $yhigh + 0.145}]
        via1 $trackx(KEEP) [expr {$y + $yhigh}]
    }

    # M_RD gate: the row's wordline out to the right edge, or a stub back to a track
    set g0 [expr {$y + $yq - 0.145}]
    set g1 [expr {$y + $yq + 0.145}]
    if {$gate eq "RWL"} {
        r m1 [expr {$xrdm - 0.145}] $g0 $width $g1
        pin $rwl m1 [expr {$width - 0.3}] $g0 $width $g1
    } else {
        r m1 [expr {$trackx($gate) - 0.16}] $g0 [expr {$xrdm + 0.145}] $g1
        via1 $trackx($gate) [expr {$y + $yq}]
    }

    # source: the VSS rail, or a stub along the lane back to a track
    if {$source eq "VSS"} {
        r li [expr {$xs - 0.085}] [expr {$y + 0.065}] [expr {$xs + 0.085}] $yc
        mcon $xs [expr {$y + 0.15}]
    } else {
        r li [expr {$xs - 0.085}] [expr {$y + $ylane - 0.085}] [expr {$xs + 0.085}] $yc
        mcon $xs [expr {$y + $ylane}]
        r m1 [expr {$trackx($source) - 0.16}] $lane0 [expr {$xs + 0.145}] $lane1
        via1 $trackx($source) [expr {$y + $ylane}]
    }
}

# Draw the rows
set row 0
foreach name $order {
    set y [expr {$row * $pitch}]
    frame $y
    read_port $y
    if {[string match cell* $name]} {
        set i [string range $name 4 end]
        storage $y WWL
        pin WWL$i m1 0 [expr {$y + 0.44}] 0.3 [expr {$y + 0.73}]
        read_nets $y RBL Q RWL VSS RWL$i
    } elseif {[string match dummy* $name]} {
        storage $y VSS
        read_nets $y RBL Q VSS VSS {}
    } else {
        read_nets $y {*}$unit_nets($name) {}
    }
    incr row
}
set ytop [expr {$rows * $pitch}]

# Vertical tracks of the array, labelled at the bottom
foreach {net x} [list VSS $xvss VDD $xvdd WBLB $xwblb WBL $xwbl] {
    r m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ytop
}
foreach net $tracks {
    set x $trackx($net)
    r m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ytop
}
foreach net {VSS VDD WBLB WBL} x [list $xvss $xvdd $xwblb $xwbl] {
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
foreach net {REPD VWL VWLH KEEP} {
    set x $trackx($net)
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}

# Clamp: one device row above a channel of horizontal buses, one bus per net.
# Every pin drops on metal 1 to its bus, so no two wires of one layer cross.
set bus_nets {RBL VDD VSS MI G1 SNS S3 VB LS VBP PD}
set k 0
foreach net $bus_nets {
    set busy($net) [expr {$ytop + 0.8 + 0.8 * $k}]
    incr k
}
set ydev [expr {$ytop + 0.8 * [llength $bus_nets] + 1.6}]
set pins {}

# Place a device and note its pins
proc device {fet diff cont x0 w l source gate drain} {
    global ydev pins
    set xs [mos $fet $diff $cont $x0 $ydev $w $l]
    lassign $xs xsrc xgate xdrn xg0 xg1 x1
    set yc [expr {$ydev + $w / 2.0}]

    # gate contact below the diffusion
    set ypc [expr {$ydev - 0.36}]
    r poly [expr {min($xg0, $xgate - 0.135)}] [expr {$ypc - 0.165}] [expr {max($xg1, $xgate + 0.135)}] $ydev
    licon pc $xgate $ypc
    lappend pins [list $xsrc $source $ydev] [list $xgate $gate $ypc] [list $xdrn $drain $ydev]
    r li [expr {$xsrc - 0.085}] [expr {$ydev - 0.9}] [expr {$xsrc + 0.085}] [expr {$ydev + $w + 0.1}]
    r li [expr {$xdrn - 0.085}] [expr {$ydev - 0.9}] [expr {$xdrn + 0.085}] [expr {$ydev + $w + 0.1}]
    r li [expr {$xgate - 0.085}] [expr {$ydev - 0.9}] [expr {$xgate + 0.085}] $ypc
    return $x1
}

set x 2.6
set x [device nfetlvt ndiff ndc $x 2.0 0.5 RBL G1 MI]
set x [device nfetlvt ndiff ndc [expr {$x + 1.0}] 1.0 2.0 S3 SNS G1]
set x [device nfet ndiff ndc [expr {$x + 1.0}] 3.0 1.0 VSS VB S3]
set x [device nfet ndiff ndc [expr {$x + 1.0}] 1.0 1.0 VSS VB VB]
set x [device nfet ndiff ndc [expr {$x + 1.0}] 0.42 1.0 VSS PD G1]

# Draw a tap of two contacts at xt with its li strap, and note its pin
proc clamp_tap {diff contact net xt} {
    global ydev pins
    tap $diff $contact $xt $ydev
    r li [expr {$xt + 0.12}] [expr {$ydev - 0.9}] [expr {$xt + 0.29}] [expr {$ydev + 0.92}]
    lappend pins [list [expr {$xt + 0.205}] $net $ydev]
}

# substrate tap of the clamp
set xt [expr {$x + 1.0}]
clamp_tap psd psc VSS $xt

# p-channel devices and their n-well tap
set xw [expr {$xt + 1.6}]
set x [device pfet pdiff pdc $xw 0.42 1.0 VDD PD LS]
set x [device pfetlvt pdiff pdc [expr {$x + 1.0}] 1.0 4.0 LS VBP G1]
set x [device pfetlvt pdiff pdc [expr {$x + 1.0}] 1.0 4.0 LS VBP VB]
set xt [expr {$x + 0.8}]
clamp_tap nsd nsc VDD $xt
r nwell [expr {$xw - 0.4}] [expr {$ydev - 1.3}] [expr {$xt + 0.6}] [expr {$ydev + 1.6}]
set xright [expr {$xt + 1.2}]

# drop every pin to its bus
foreach p $pins {
    lassign $p xp net yp
    set ym [expr {$ydev - 0.75}]
    mcon $xp $ym
    r m1 [expr {$xp - 0.13}] [expr {$busy($net) - 0.16}] [expr {$xp + 0.13}] [expr {$ym + 0.145}]
    via1 $xp $busy($net)
    lappend reach($net) $xp
}

# buses; the supplies reach left to their array tracks, RBL to its own, and ports to the left edge
set reach(VSS) [concat $reach(VSS) $xvss]
set reach(VDD) [concat $reach(VDD) $xvdd]
set reach(RBL) [concat $reach(RBL) $xrbl]
foreach net {MI SNS VBP PD} {lappend reach($net) 0.15}
foreach net $bus_nets {
    set lo [tcl::mathfunc::min {*}$reach($net)]
    set hi [tcl::mathfunc::max {*}$reach($net)]
    r m2 [expr {$lo - 0.16}] [expr {$busy($net) - 0.15}] [expr {$hi + 0.16}] [expr {$busy($net) + 0.15}]
}
r m2 [expr {$xvss - 0.15}] [expr {$ytop - 0.1}] [expr {$xvss + 0.15}] $busy(VSS)
r m2 [expr {$xvdd - 0.15}] [expr {$ytop - 0.1}] [expr {$xvdd + 0.15}] $busy(VDD)
r m2 [expr {$xrbl - 0.15}] 0 [expr {$xrbl + 0.15}] $busy(RBL)
foreach net {MI SNS VBP PD} {
    pin $net m2 0 [expr {$busy($net) - 0.15}] 0.3 [expr {$busy($net) + 0.15}]
}
pin RBL m2 [expr {$xrbl - 0.15}] 0 [expr {$xrbl + 0.15}] 0.3

# C_C as MIM over M1 and M3: top plate G1 on metal 4, bottom plate VSS on metal 3
set xm 2.2
set ym [expr {$ydev - 0.4}]
box ${xm}um ${ym}um ${xm}um ${ym}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcc w 9 l 9
# top plate down to the G1 bus, bottom plate down to the VSS bus
set xg [expr {$xm + 1.5}]
r m4 [expr {$xg - 0.4}] [expr {$busy(G1) - 0.35}] [expr {$xg + 0.4}] [expr {$ym + 1.0}]
via3 $xg $busy(G1)
via2 $xg $busy(G1)
set xv [expr {$xm + 6.0}]
r m3 [expr {$xv - 0.4}] [expr {$busy(VSS) - 0.35}] [expr {$xv + 0.4}] [expr {$ym + 0.5}]
via2 $xv $busy(VSS)

end_block core
