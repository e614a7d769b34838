namespace eval senseamp {
    # Width of one latch finger. Each NMOS pair device is two fingers of this width and each
    # PMOS pair device two of half of it: 1.0 to 2.0 for pair devices of 2.0 to 4.0 um.
    variable finger 2.0

    # Width of each of the tail's two halves
    variable tail_finger 1.5

    # Rails and ports as drawn, for the column
    variable rails {}
    variable ports {}
}

# DRAWING PRIMITIVES
proc senseamp::um {value} {
    format %.3fum $value
}

proc senseamp::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Places a generated device with its diffusion centred on (x, y), found in the placed device,
# since the gate contacts and the well move the generator's bounding box.
proc senseamp::device {name type w l x y args} {
    box values -50um -50um -50um -50um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 viagate 0 \
        {*}$args
    select cell $name
    lassign [box values] x0 y0
    select clear
    select area [string index $type 0]diff
    lassign [select bbox] d0 e0 d1 e1
    select cell $name
    move to [um [expr {$x + ($x0 - ($d0 + $d1) / 2.0) / 200.0}]] \
        [um [expr {$y + ($y0 - ($e0 + $e1) / 2.0) / 200.0}]]
    select clear
}

# Generator option that leaves the terminal on the given side of the gate on li1 alone. A
# sense node's drain then carries no metal but its own contact.
proc senseamp::drainli {side} {
    expr {$side > 0 ? {viasrc 0} : {viadrn 0}}
}

# Source or drain strip extension
proc senseamp::strip {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc senseamp::track {x y0 y1} {
    rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc senseamp::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc senseamp::via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc senseamp::stack {x y} {
    mcon $x $y
    via $x $y
}

# Poly contact on a gate drawn without the generator's pads
proc senseamp::contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc senseamp::pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Pin that the column labels again on its own metal
proc senseamp::terminal {name layer x0 y0 x1 y1} {
    variable ports
    pin $name $layer $x0 $y0 $x1 $y1
    lappend ports $name [dict get {met1 metal1 met2 metal2} $layer] $x0 $y0 $x1 $y1
}

# Rail with its tap
proc senseamp::rail {net y} {
    variable rails
    set centre [expr {$y + 0.3}]
    rect m1 0 $y 10 [expr {$y + 0.6}]
    if {$net eq "VDD"} {
        rect nsubdiff 0.4 [expr {$centre - 0.165}] 9.6 [expr {$centre + 0.165}]
        rect nsubdiffcont 0.5 [expr {$centre - 0.085}] 9.5 [expr {$centre + 0.085}]
    } else {
        rect psubdiff 0.4 [expr {$centre - 0.165}] 9.6 [expr {$centre + 0.165}]
        rect psubdiffcont 0.5 [expr {$centre - 0.085}] 9.5 [expr {$centre + 0.085}]
    }
    rect li 0.42 [expr {$centre - 0.085}] 9.58 [expr {$centre + 0.085}]
    rect viali 0.6 [expr {$centre - 0.085}] 9.4 [expr {$centre + 0.085}]
    pin $net met1 0.2 $y 1.2 [expr {$y + 0.6}]
    lappend rails $net $y [expr {$y + 0.6}]
}

# Enable line across the column, met1 from edge to edge so that columns join by abutment
proc senseamp::line {net y} {
    rect m1 0 $y 10 [expr {$y + 0.32}]
    terminal $net met1 1.6 $y 2.4 [expr {$y + 0.32}]
}

# NMOS and PMOS on one x, gates joined in poly across the gap between the rows. nedge and
# pedge are the diffusion edges that face the gap.
proc senseamp::column {tag x wn wp nedge pedge} {
    set direction [expr {$pedge > $nedge ? 1 : -1}]
    device MN$tag nfet $wn 0.15 $x [expr {$nedge - $direction * $wn / 2.0}]
    device MP$tag pfet $wp 0.15 $x [expr {$pedge + $direction * $wp / 2.0}]
    rect poly [expr {$x - 0.075}] [expr {$nedge + $direction * 0.2}] \
        [expr {$x + 0.075}] [expr {$pedge - $direction * 0.2}]
}

# Gate strap between facing contacts
proc senseamp::strap {x nedge pedge} {
    set direction [expr {$pedge > $nedge ? 1 : -1}]
    rect li [expr {$x - 0.165}] [expr {$nedge + $direction * 0.19}] \
        [expr {$x + 0.165}] [expr {$pedge - $direction * 0.235}]
}

# OUTPUT LATCH
proc senseamp::latch {} {
    rail VSS 0
    foreach {tag x} {QA 2.28 QB 3.33 BB 6.67 BA 7.72} {
        column $tag $x 0.65 1.0 1.95 3.95
    }
    foreach x {2.06 3.55 6.45 7.94} {
        strip $x 0.45 1.3
    }
    strip 2.06 4.8 6.8
    strip 7.94 4.8 6.8

    # q_reset and q_set inputs
    foreach {x side} {2.28 -1 7.72 1} {
        strap $x 1.95 3.95
        rect li $x 2.565 [expr {$x + $side * 0.585}] 2.735
        stack [expr {$x + $side * 0.5}] 2.65
    }

    # Q
    rect m1 2.385 1.51 3.225 1.74
    rect m1 2.385 4.82 3.225 5.08
    rect m1 2.995 1.95 3.225 3.3
    rect m1 3.435 3.0 3.665 3.95
    rect m1 2.995 3.0 5.16 3.3
    via 5.0 3.15
    rect m1 4.24 2.49 4.56 3.3
    mcon 4.4 2.65
    strap 6.67 1.95 3.95
    rect li 4.315 2.565 6.67 2.735

    # qb
    rect m1 6.775 1.51 7.615 1.74
    rect m1 6.775 4.82 7.615 5.08
    rect m1 6.775 1.95 7.005 3.3
    rect m1 6.335 3.0 6.565 3.95
    rect m1 5.44 3.0 7.005 3.3
    rect m1 5.44 2.065 5.76 3.3
    mcon 5.6 2.225
    rect li 3.165 2.14 5.685 2.31

    # Q pin at the bottom edge
    track 5.0 0 3.31
    terminal Q met2 4.87 0 5.13 1.0
}

# TAIL DRIVE
# The inverter's gates face each other across TAIL_N, the n-well's clearance apart, too close
# for two gate contacts: the PMOS's alone takes TAIL_N. Returns the core's VSS rail.
proc senseamp::drive {} {
    rail VDD 6.65
    rect nwell 0 3.45 10 9.45
    device MNTD nfet 1.0 0.15 4.78 10.31 topc 0 botc 0
    device MPTD pfet 1.0 0.15 4.78 8.45 botc 0
    rect poly 4.705 8.95 4.855 9.81
    line TAIL_N 9.22
    mcon 4.78 9.38
    strip 4.56 7.1 7.95
    strip 4.56 10.5 11.3

    # tail_en
    via 5.0 8.45
    via 5.0 10.02
    track 5.0 8.29 11.6
    return 11.0
}

# SENSE CORE
# Tail, latch pairs and sense-node buffers from the VSS rail at vss up to a VDD rail. Returns
# that rail.
proc senseamp::core {vss} {
    variable finger
    variable tail_finger
    set wn $finger
    set wp [expr {$finger / 2.0}]
    set wt $tail_finger
    set tail [expr {$vss + 1.3}]
    set bus [expr {$tail + $wt + 0.5}]
    set nbottom [expr {$tail + $wt + 1.3}]
    set nedge [expr {$nbottom + $wn}]
    set pedge [expr {$nedge + 1.3}]
    set ptop [expr {$pedge + $wp}]
    set vdd [expr {$ptop + 0.4}]
    set lower [expr {$nedge + 0.3}]
    set upper [expr {$nedge + 0.86}]
    set middle [expr {$nedge + 0.63}]
    rail VSS $vss
    rail VDD $vdd
    rect nwell 0 [expr {$pedge - 0.5}] 10 [expr {$vdd + 0.6}]

    # Tail halves
    foreach {tag x side} {TL 4.0 1 TR 6.0 -1} {
        device MN$tag nfet $wt 0.15 $x [expr {$tail + $wt / 2.0}] topc 0
        strip [expr {$x + $side * 0.22}] [expr {$tail + $wt}] [expr {$bus + 0.3}]
        strip [expr {$x - $side * 0.22}] [expr {$vss + 0.35}] $tail
    }
    rect m1 2.8 $bus 7.2 [expr {$bus + 0.3}]
    rect li 3.835 [expr {$tail - 0.36}] 6.165 [expr {$tail - 0.19}]
    stack 5.0 [expr {$tail - 0.275}]
    track 5.0 $vss [expr {$tail - 0.115}]

    # Latch pairs, A B B A
    # A drives sn and B drives snb; A's gate is snb and B's is sn. The drains of A and B face
    # each other, so that every drain strip has its own source on one side and the other
    # sense node on the other. Of each finger's two drains, the one beside its bus joins it on
    # met1 and only the other crosses on met2. The gates carry no generator pads: each column
    # of gates is one poly strip across the gap with one contact, on its own bus.
    foreach {tag x side role} {A1 3.2 1 A B1 4.4 -1 B B2 5.6 1 B A2 6.8 -1 A} {
        device MN$tag nfet $wn 0.25 $x [expr {$nedge - $wn / 2.0}] topc 0 botc 0 \
            {*}[drainli $side]
        device MP$tag pfet $wp 0.25 $x [expr {$pedge + $wp / 2.0}] topc 0 botc 0 \
            {*}[drainli $side]
        set drain [expr {$x + $side * 0.27}]
        set source [expr {$x - $side * 0.27}]
        strip $source $bus $nbottom
        strip $source $ptop [expr {$vdd + 0.15}]
        rect poly [expr {$x - 0.125}] $nedge [expr {$x + 0.125}] $pedge
        if {($role eq "A") == ($x < 5.0)} {
            contact $x $lower
            mcon $x $lower
            mcon $drain [expr {$pedge + 0.3}]
            strip $drain $upper [expr {$pedge + 0.46}]
            stack $drain [expr {$nedge - 0.3}]
            track $drain [expr {$nedge - 0.46}] [expr {$upper + 0.16}]
            via $drain $upper
        } else {
            contact $x $upper
            mcon $x $upper
            mcon $drain [expr {$nedge - 0.3}]
            strip $drain [expr {$nedge - 0.46}] $lower
            stack $drain [expr {$pedge + 0.3}]
            track $drain [expr {$lower - 0.16}] [expr {$pedge + 0.46}]
            via $drain $lower
        }
    }

    # Dummies, every terminal on the rail
    # Drawn as the pair devices are; each gate ties to its source and drain on li1.
    foreach {tag x} {DL 2.0 DR 8.0} {
        device MN$tag nfet $wn 0.25 $x [expr {$nedge - $wn / 2.0}] topc 0 botc 0
        rect m1 [expr {$x - 0.385}] [expr {$vss + 0.35}] [expr {$x + 0.385}] $nedge
        device MP$tag pfet $wp 0.25 $x [expr {$pedge + $wp / 2.0}] topc 0 botc 0
        rect m1 [expr {$x - 0.385}] $pedge [expr {$x + 0.385}] [expr {$vdd + 0.15}]
        foreach {edge y} [list $nedge [expr {$nedge + 0.28}] $pedge [expr {$pedge - 0.32}]] {
            rect poly [expr {$x - 0.125}] $edge [expr {$x + 0.125}] $y
            contact $x $y
            rect li [expr {$x - 0.355}] $edge [expr {$x + 0.355}] $y
        }
    }

    # sn and snb buses
    # The buses swap tracks at x = 5.0, so that each spends half its length beside the NMOS
    # (tail) and half beside the PMOS (VDD). snb crosses on met2, sn on li1 between B's gates.
    rect m1 2.34 [expr {$upper - 0.16}] 4.56 [expr {$upper + 0.16}]
    rect m1 3.04 [expr {$lower - 0.16}] 5.16 [expr {$lower + 0.16}]
    rect m1 5.44 [expr {$lower - 0.16}] 6.96 [expr {$lower + 0.16}]
    rect m1 4.84 [expr {$upper - 0.16}] 7.66 [expr {$upper + 0.16}]
    via 5.0 $lower
    via 5.0 $upper
    track 5.0 [expr {$lower - 0.16}] [expr {$upper + 0.16}]
    rect li 4.235 [expr {$middle - 0.085}] 5.765 [expr {$middle + 0.085}]
    rect li 4.235 $middle 4.565 $upper
    rect li 5.435 $lower 5.765 $middle

    # Sense-node buffers
    # One at each end of the rows, sn's on the left and snb's on the right. The gate leaves
    # on li1 under the drain strip, and q_reset and q_set step inwards on met2 to clear the
    # column's strap stacks.
    foreach {tag x side track} {RS 0.95 1 1.78 ST 9.05 -1 8.22} {
        device MN$tag nfet 1.0 0.15 $x [expr {$nedge - 0.5}] topc 0 botc 0
        device MP$tag pfet 0.42 0.15 $x [expr {$pedge + 0.21}] topc 0 botc 0
        rect poly [expr {$x - 0.075}] $nedge [expr {$x + 0.075}] $pedge
        contact $x $middle
        set drain [expr {$x + $side * 0.22}]
        set source [expr {$x - $side * 0.22}]
        strip $drain $nedge $pedge
        strip $source [expr {$vss + 0.35}] [expr {$nedge - 1.0}]
        strip $source [expr {$pedge + 0.42}] [expr {$vdd + 0.15}]
        rect li $x [expr {$middle - 0.085}] [expr {$x + $side * 1.635}] [expr {$middle + 0.085}]
        mcon [expr {$x + $side * 1.55}] $middle
        via $drain [expr {$nedge - 0.5}]
        rect m2 [expr {$drain - $side * 0.13}] [expr {$nedge - 0.63}] \
            [expr {$track + $side * 0.13}] [expr {$nedge - 0.37}]
        track $track 2.49 [expr {$nedge - 0.37}]
    }

    # Sense-node feeds to the isolation row, at minimum width between their vias
    via 2.5 $upper
    via 7.5 $upper
    rect m2 2.43 [expr {$upper - 0.16}] 2.57 [expr {$vdd + 1.07}]
    rect m2 7.43 [expr {$upper - 0.16}] 7.57 [expr {$vdd + 1.07}]
    return $vdd
}

# ISOLATION AND KEEPERS
# One row above the core's VDD rail: the isolation devices under the bitlines with their
# drains over the sense-node feeds, and each keeper's drain beside its isolation drain on li1.
# KEEP_N and ISO_N run above the row; each isolation gate reaches ISO_N on li1 under KEEP_N.
proc senseamp::isolation {vdd} {
    set bottom [expr {$vdd + 0.75}]
    set top [expr {$bottom + 1.0}]
    set keep [expr {$top + 0.16}]
    set iso [expr {$top + 1.08}]
    set edge [expr {$iso + 0.62}]
    rect nwell 0 $vdd 10 [expr {$top + 0.5}]
    line KEEP_N $keep
    line ISO_N $iso

    # Each isolation device hangs from the row's top, so its gate meets ISO_N as before
    set width 0.7
    foreach {tag x side} {IL 2.72 -1 IR 7.28 1} {
        device MP$tag pfet $width 0.15 $x [expr {$top - $width / 2.0}] botc 0 viasrc 0 viadrn 0
        stack [expr {$x - $side * 0.22}] [expr {$top - 0.14}]
        stack [expr {$x + $side * 0.22}] [expr {$top - $width + 0.14}]
        rect li [expr {$x - 0.165}] [expr {$top + 0.19}] [expr {$x + 0.165}] \
            [expr {$iso + 0.245}]
        mcon $x [expr {$iso + 0.16}]
    }
    foreach {tag x side} {KL 1.72 1 KR 8.28 -1} {
        device MP$tag pfet 0.84 0.15 $x [expr {$top - 0.42}] botc 0 viasrc 0 viadrn 0
        rect li [expr {$x - $side * 0.22 - 0.085}] [expr {$vdd + 0.3}] \
            [expr {$x - $side * 0.22 + 0.085}] [expr {$top - 0.84}]
        mcon $x [expr {$top + 0.32}]
    }

    # Keeper drains to the isolation drains
    rect li 1.855 [expr {$top - 0.6}] 2.585 [expr {$top - 0.43}]
    rect li 7.415 [expr {$top - 0.6}] 8.145 [expr {$top - 0.43}]

    # Bitlines from the top edge
    rect m2 2.8 [expr {$top - 0.32}] 3.2 $edge
    rect m2 6.8 [expr {$top - 0.32}] 7.2 $edge
    pin BL met2 2.8 [expr {$edge - 0.5}] 3.2 $edge
    pin BLB met2 6.8 [expr {$edge - 0.5}] 7.2 $edge
}

proc senseamp {} {
    load senseamp -silent
    drc off
    set senseamp::rails {}
    set senseamp::ports {}
    senseamp::latch
    senseamp::isolation [senseamp::core [senseamp::drive]]
    select top cell
}
