# FIRCA layout drawing procedures

# Start an empty cell NAME_draw; the GDS goes to $LAYOUT_GDS, by default build/layout/NAME.gds
proc begin_block {name} {
    global gds_out
    if {[info exists ::env(LAYOUT_GDS)]} {
        set gds_out $::env(LAYOUT_GDS)
    } else {
        set gds_out build/layout/$name.gds
    }
    drc off
    snap internal
    cellname rename (UNNAMED) ${name}_draw
}

# Paint one rectangle, in microns
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact cuts and their landing pads: licon (dir v or h for the li extension), mcon, via1, via2, via3
proc licon {type x y {dir v}} {
    if {$dir eq "v"} {
        r li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        r li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    r $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc mcon {x y} {
    r li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1 {x y} {
    r m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    r m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    r m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    r m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Label a port on the metal under a small box
set port_index 0
proc pin {name layer x1 y1 x2 y2} {
    global port_index
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [incr port_index]
}

# Draw one device with a vertical gate, source contacts on the left and drain contacts on the right,
# and return the x of source, gate and drain, the gate edges and the diffusion's right edge
proc mos {fet diff cont x0 y0 w l} {
    set sd 0.35
    set x1 [expr {$x0 + 2 * $sd + $l}]
    set y1 [expr {$y0 + $w}]
    r $diff $x0 $y0 $x1 $y1
    set xg0 [expr {$x0 + $sd}]
    set xg1 [expr {$xg0 + $l}]
    r poly $xg0 [expr {$y0 - 0.13}] $xg1 [expr {$y1 + 0.13}]
    r $fet $xg0 $y0 $xg1 $y1
    set xsrc [expr {$x0 + 0.145}]
    set xdrn [expr {$x1 - 0.145}]
    set count [expr {int(($w - 0.12 - 0.17) / 0.34) + 1}]
    set span [expr {($count - 1) * 0.34}]
    set yc0 [expr {$y0 + ($w - $span) / 2.0}]
    foreach x [list $xsrc $xdrn] {
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$yc0 + 0.34 * $i}]
            r $cont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    return [list $xsrc [expr {($xg0 + $xg1) / 2.0}] $xdrn $xg0 $xg1 $x1]
}

# Draw one device with its gate contact past the drain, on the side given
proc finger {fet diff cont x0 y0 w l side} {
    lassign [mos $fet $diff $cont $x0 $y0 $w $l] xsrc xgate xdrn xg0 xg1 x1
    set xpad [expr {$x1 + 0.35}]
    if {$side eq "up"} {
        set top [expr {$y0 + $w}]
        set ypad [expr {$top + 0.325}]
        r poly $xg0 $top $xg1 [expr {$top + 0.4}]
        r poly $xg0 [expr {$top + 0.25}] $xpad [expr {$top + 0.4}]
    } else {
        set ypad [expr {$y0 - 0.325}]
        r poly $xg0 [expr {$y0 - 0.4}] $xg1 $y0
        r poly $xg0 [expr {$y0 - 0.4}] $xpad [expr {$y0 - 0.25}]
    }
    r poly [expr {$xpad - 0.165}] [expr {$ypad - 0.165}] [expr {$xpad + 0.165}] [expr {$ypad + 0.165}]
    licon pc $xpad $ypad
    return [list $xsrc $xdrn $xpad $ypad $x1]
}

# Draw a well or substrate tap of two contacts, 0.41 um by 1 um, and return the x of its strap
proc tap {diff contact x y0} {
    r $diff $x $y0 [expr {$x + 0.41}] [expr {$y0 + 1.0}]
    foreach dy {0.25 0.59} {
        set y [expr {$y0 + $dy}]
        r $contact [expr {$x + 0.12}] [expr {$y - 0.085}] [expr {$x + 0.29}] [expr {$y + 0.085}]
    }
    return [expr {$x + 0.205}]
}

# Flatten the drawing into the cell NAME that is checked, and write its GDS
proc end_block {name} {
    global gds_out
    select top cell
    flatten $name
    load $name
    file mkdir [file dirname $gds_out]
    gds write $gds_out
    puts "wrote $gds_out"
    quit -noprompt
}
