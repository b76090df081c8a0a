# FIRCA mirror layout

source [file join [file dirname [info script]] draw.tcl]
begin_block mirror

# Order both matched rows left to right as dummy, MMI, MMO, MMO, MMI, dummy (ABBA), so the two
# devices share one centroid and a linear gradient along the row cancels
set roles {dummy A B B A dummy}
set width_mmi 6.0
set width_mmo 6.0
set width(dummy) $width_mmi
set width(A) $width_mmi
set width(B) $width_mmo
set wide [expr {max($width_mmi, $width_mmo)}]

# Stack the rows, bottom to top: MI and MO buses, well tap, cascodes, channel, mains, well tap
set x0 1.0
set pitch 9.7
set y0c 3.0
set wc 20.0
set y1c [expr {$y0c + $wc}]
set y0m [expr {$y1c + 2.3}]
set y1m [expr {$y0m + $wide}]
set ymi 0.55
set ymo 1.35

# Set the channel tracks: cascode gates, the two cascode sources, main gates
set yvbc [expr {$y1c + 0.36}]
set ynet(B) [expr {$y1c + 0.85}]
set ynet(A) [expr {$y1c + 1.35}]
set ygate [expr {$y0m - 0.36}]

# Shift each cascode 8.41 um right of its main device, so the main drain column and the
# cascode source column are one straight li strip
set shift 8.41

# Draw one slot: a main device, its cascode below it, and the strip that joins them. Every
# finger has its source on the left, so orientation effects are common to both devices
proc slot {k role} {
    global x0 pitch y0c wc y1c y0m y1m width shift yvbc ynet ygate ymi ymo
    global gates cascode_gates sources drains
    set xs [expr {$x0 + $k * $pitch}]
    set w $width($role)
    set ytap [expr {$y1m + 0.84}]

    # draw the main device with its gate contact below
    lassign [mos pfetlvt pdiff pdc $xs $y0m $w 8] xsrc xg xdrn xg0 xg1
    r poly $xg0 [expr {$y0m - 0.525}] $xg1 $y0m
    licon pc $xg $ygate h
    r li $xg [expr {$ygate - 0.085}] [expr {$xg + 0.585}] [expr {$ygate + 0.085}]
    r li [expr {$xsrc - 0.085}] $y0m [expr {$xsrc + 0.085}] $ytap

    # draw the cascode with its gate contact above
    lassign [mos pfetlvt pdiff pdc [expr {$xs + $shift}] $y0c $wc 4] csrc cg cdrn cg0 cg1
    r poly $cg0 $y1c $cg1 [expr {$y1c + 0.525}]
    licon pc $cg $yvbc h
    r li $cg [expr {$yvbc - 0.085}] [expr {$cg + 0.585}] [expr {$yvbc + 0.085}]

    if {$role eq "dummy"} {
        # tie every terminal of both dummies to the tap's VDD
        r li [expr {$xdrn - 0.085}] [expr {$y0c - 0.4}] [expr {$xdrn + 0.085}] $ytap
        r li [expr {$cdrn - 0.085}] [expr {$y0c - 0.4}] [expr {$cdrn + 0.085}] $y1c
        r li [expr {$csrc - 0.085}] [expr {$y0c - 0.4}] [expr {$cdrn + 0.085}] [expr {$y0c - 0.23}]
        r li $xg [expr {$ygate - 0.085}] $xdrn [expr {$ygate + 0.085}]
        r li $csrc [expr {$yvbc - 0.085}] $cg [expr {$yvbc + 0.085}]
        return
    }

    # join main drain and cascode source, and reach the device's own bus on metal 2
    r li [expr {$xdrn - 0.085}] $y0c [expr {$xdrn + 0.085}] [expr {$y0m + $w}]
    mcon $xdrn $ynet($role)
    r m1 [expr {$xdrn - 0.145}] [expr {$ynet($role) - 0.145}] [expr {$xdrn + 0.66}] [expr {$ynet($role) + 0.145}]
    via1 [expr {$xdrn + 0.5}] $ynet($role)
    lappend sources($role) [expr {$xdrn + 0.5}]

    # land both gates on the MI and VBC buses
    mcon [expr {$xg + 0.5}] $ygate
    mcon [expr {$cg + 0.5}] $yvbc
    lappend gates [expr {$xg + 0.5}]
    lappend cascode_gates [expr {$cg + 0.5}]

    # drop the cascode drain to its bus, MI for MCI and MO for MCO
    set ybus [expr {$role eq "A" ? $ymi : $ymo}]
    r li [expr {$cdrn - 0.085}] [expr {$y0c - 1.2}] [expr {$cdrn + 0.085}] $y1c
    mcon $cdrn [expr {$y0c - 1.1}]
    r m1 [expr {$cdrn - 0.13}] [expr {$ybus - 0.13}] [expr {$cdrn + 0.13}] [expr {$y0c - 1.1}]
    via1 $cdrn $ybus
    lappend drains($role) $cdrn
}

# Draw the matched rows
set k 0
foreach role $roles {
    slot $k $role
    incr k
}
set xmain [expr {$x0 + 5 * $pitch + 8.7}]
set xcascode [expr {$x0 + 5 * $pitch + $shift + 4.7}]
set xright [expr {$xcascode + 0.5}]

# Tap the well along the top of the mains, under the VDD rail
set yrail0 [expr {$y1m + 0.45}]
set yrail1 [expr {$y1m + 0.89}]
set yt [expr {$y1m + 0.67}]
r nsd $x0 $yrail0 $xmain $yrail1
r li $x0 [expr {$y1m + 0.5}] $xmain [expr {$y1m + 0.84}]
for {set x [expr {$x0 + 0.5}]} {$x < $xmain - 0.3} {set x [expr {$x + 1.0}]} {
    r nsc [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
    mcon [expr {$x + 0.5}] $yt
}
r m1 0 $yrail0 $xright $yrail1
r nwell [expr {$x0 - 0.5}] [expr {$y0c - 1.2}] $xright [expr {$yrail1 + 0.3}]

# Tap the well again under the cascodes, whose lower part lies beyond the upper tap's 15 um
# latch-up reach. Its li is broken around each cascode drain and strapped on metal 2 to the rail
set ytb [expr {$y0c - 0.545}]
r nsd $x0 [expr {$y0c - 0.75}] $xcascode [expr {$y0c - 0.34}]
set edges [list $x0]
foreach x [lsort -real [concat $drains(A) $drains(B)]] {
    lappend edges [expr {$x - 0.285}] [expr {$x + 0.285}]
}
lappend edges $xcascode
foreach {start end} $edges {
    r li $start [expr {$ytb - 0.17}] $end [expr {$ytb + 0.17}]
    for {set x [expr {$start + 0.3}]} {$x < $end - 0.2} {set x [expr {$x + 1.0}]} {
        r nsc [expr {$x - 0.085}] [expr {$ytb - 0.085}] [expr {$x + 0.085}] [expr {$ytb + 0.085}]
    }
    mcon [expr {$start + 0.8}] $ytb
    r m1 [expr {$start + 0.8}] [expr {$ytb - 0.13}] [expr {$start + 1.3}] [expr {$ytb + 0.13}]
    via1 [expr {$start + 1.3}] $ytb
}
r m2 0.15 [expr {$ytb - 0.15}] $xcascode [expr {$ytb + 0.15}]
r m2 0.15 $ytb 0.45 $yt
via1 0.3 $yt

# Run the channel buses: main gates and cascode gates on metal 1, cascode sources on metal 2
r m1 [expr {[lindex $gates 0] - 0.145}] [expr {$ygate - 0.145}] [expr {[lindex $gates end] + 0.145}] [expr {$ygate + 0.145}]
r m1 [expr {[lindex $cascode_gates 0] - 0.145}] [expr {$yvbc - 0.145}] [expr {[lindex $cascode_gates end] + 0.145}] [expr {$yvbc + 0.145}]
foreach role {A B} {
    set xs [lsort -real $sources($role)]
    r m2 [expr {[lindex $xs 0] - 0.16}] [expr {$ynet($role) - 0.15}] [expr {[lindex $xs end] + 0.16}] [expr {$ynet($role) + 0.15}]
}

# Run the MI and MO buses on metal 2 with one length to the pin. MI runs on past MCI's outer
# drain by the difference of the two pin drops, because its own drop is the shorter
set xa [lsort -real $drains(A)]
set xlo [expr {[lindex $xa 0] - 0.16}]
set xhi [expr {[lindex $xa end] + 0.16}]
r m2 [expr {$xlo - ($ymo - $ymi)}] [expr {$ymi - 0.15}] $xhi [expr {$ymi + 0.15}]
r m2 $xlo [expr {$ymo - 0.15}] $xhi [expr {$ymo + 0.15}]

# Place the bias branch as one device row over a channel of buses, every pin dropping on metal 1 to its bus
set bus_nets {MI VBC VSS PD VBP BS VBN PDB}
set k 0
foreach net $bus_nets {
    set busy($net) [expr {$y1m + 1.5 + 0.8 * $k}]
    incr k
}
set ydev [expr {$busy(PDB) + 1.6}]
set pins {}

# Place a bias device with its gate contact below, and note its pins
proc device {fet diff cont x0 w l source gate drain} {
    global ydev pins
    lassign [mos $fet $diff $cont $x0 $ydev $w $l] xsrc xgate xdrn xg0 xg1 x1
    set ypc [expr {$ydev - 0.36}]
    r poly [expr {min($xg0, $xgate - 0.135)}] [expr {$ypc - 0.165}] [expr {max($xg1, $xgate + 0.135)}] $ydev
    licon pc $xgate $ypc
    r li [expr {$xsrc - 0.085}] [expr {$ydev - 0.9}] [expr {$xsrc + 0.085}] [expr {$ydev + $w + 0.1}]
    r li [expr {$xdrn - 0.085}] [expr {$ydev - 0.9}] [expr {$xdrn + 0.085}] [expr {$ydev + $w + 0.1}]
    r li [expr {$xgate - 0.085}] [expr {$ydev - 0.9}] [expr {$xgate + 0.085}] $ypc
    lappend pins [list $xsrc $source] [list $xgate $gate] [list $xdrn $drain]
    return $x1
}

# Draw a tap of two contacts at xt, and note its pin
proc tie {diff contact net xt} {
    global ydev pins
    tap $diff $contact $xt $ydev
    r li [expr {$xt + 0.12}] [expr {$ydev - 0.9}] [expr {$xt + 0.29}] [expr {$ydev + 0.92}]
    lappend pins [list [expr {$xt + 0.205}] $net]
}

# Place the n-channel devices around the substrate tap, and the p-channel devices between two
# well taps on either side of the long MBD, so every diffusion is within 15 um of a tap
set x [device nfet ndiff ndc $x0 0.42 8 VSS VBN VBN]
set xt [expr {$x + 1.0}]
tie psd psc VSS $xt
set x [device nfet ndiff ndc [expr {$xt + 1.0}] 0.42 8 VSS VBN VBC]
set x [device nfet ndiff ndc [expr {$x + 1.0}] 0.42 1 VSS PD PDB]
set xw [expr {$x + 1.6}]
tie nsd nsc VDD $xw
set x [device pfet pdiff pdc [expr {$xw + 1.2}] 0.42 1 VDD PD BS]
set x [device pfetlvt pdiff pdc [expr {$x + 1.0}] 1.0 4 BS VBP VBN]
set x [device pfetlvt pdiff pdc [expr {$x + 1.0}] 0.84 18 VDD VBC VBC]
set xt [expr {$x + 0.8}]
tie nsd nsc VDD $xt
set x [device pfet pdiff pdc [expr {$xt + 1.2}] 0.42 1 VDD PDB VBC]
set x [device pfet pdiff pdc [expr {$x + 1.0}] 0.42 1 VDD PDB MI]
set x [device pfet pdiff pdc [expr {$x + 1.0}] 0.42 1 VDD PD PDB]
r nwell [expr {$xw - 0.4}] [expr {$ydev - 1.3}] [expr {$x + 0.6}] [expr {$ydev + 1.6}]

# Run two trunks on metal 3 at the centre of the rows: MI from its bias bus past the main gates
# down to the MI bus and its pin, VBC from its bias bus to the cascode gates
set xcentre [expr {$x0 + 2.5 * $pitch + 4.35}]
set xmi [expr {$xcentre - 0.6}]
set xvbc [expr {$xcentre + 0.6}]
lappend reach(MI) $xmi
lappend reach(VBC) $xvbc
r m3 [expr {$xmi - 0.2}] 0 [expr {$xmi + 0.2}] $busy(MI)
r m3 [expr {$xvbc - 0.2}] $yvbc [expr {$xvbc + 0.2}] $busy(VBC)
r m3 [expr {$xvbc - 0.2}] 0 [expr {$xvbc + 0.2}] $ymo
via2 $xmi $busy(MI)
via2 $xvbc $busy(VBC)
via2 $xmi $ymi
via2 $xvbc $ymo
foreach {xv yv} [list $xmi $ygate $xvbc $yvbc] {
    via2 $xv $yv
    r m2 $xv [expr {$yv - 0.13}] [expr {$xv + 0.5}] [expr {$yv + 0.13}]
    via1 [expr {$xv + 0.5}] $yv
}

# Drop every bias pin to its bus, or VDD's to the rail
foreach p $pins {
    lassign $p xp net
    set ym [expr {$ydev - 0.75}]
    mcon $xp $ym
    if {$net eq "VDD"} {
        r m1 [expr {$xp - 0.13}] [expr {$yrail1 - 0.1}] [expr {$xp + 0.13}] $ym
        continue
    }
    r m1 [expr {$xp - 0.13}] [expr {$busy($net) - 0.16}] [expr {$xp + 0.13}] [expr {$ym + 0.145}]
    via1 $xp $busy($net)
    lappend reach($net) $xp
}

# Draw the bias buses, with the ports among them out to the left edge
foreach net {VSS PD VBP} {lappend reach($net) 0.16}
foreach net $bus_nets {
    set lo [tcl::mathfunc::min {*}$reach($net)]
    set hi [tcl::mathfunc::max {*}$reach($net)]
    r m2 [expr {$lo - 0.16}] [expr {$busy($net) - 0.15}] [expr {$hi + 0.16}] [expr {$busy($net) + 0.15}]
}

# Label the ports: MI and MO on the bottom edge, which faces the clamp, and the rest on the left edge
pin MI m3 [expr {$xmi - 0.2}] 0 [expr {$xmi + 0.2}] 0.3
pin MO m3 [expr {$xvbc - 0.2}] 0 [expr {$xvbc + 0.2}] 0.3
pin VBP m2 0 [expr {$busy(VBP) - 0.15}] 0.3 [expr {$busy(VBP) + 0.15}]
pin PD m2 0 [expr {$busy(PD) - 0.15}] 0.3 [expr {$busy(PD) + 0.15}]
pin VDD m1 0 $yrail0 0.3 $yrail1
pin VSS m2 0 [expr {$busy(VSS) - 0.15}] 0.3 [expr {$busy(VSS) + 0.15}]

end_block mirror
