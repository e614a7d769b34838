namespace eval senseamp {}

# DRAWING PRIMITIVES
proc senseamp::um {value} {
    format %.3fum $value
}

proc senseamp::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Places a generated device centred on its gate. Both gate contacts are kept so that the
# device stays symmetric about its centre; the unused one is a floating li1 pad.
proc senseamp::device {name type w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 400.0}]] [um [expr {$y - ($y1 - $y0) / 400.0}]]
    select clear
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

proc senseamp::pin {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Rail with its tap
proc senseamp::rail {net y} {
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

# SENSE CORE
proc senseamp::core {} {
    rail VSS 28.1
    rail VDD 37.9
    rect nwell 0 35.8 10 41.4

    # Tail halves
    foreach {tag x side} {TL 4.0 1 TR 6.0 -1} {
        device MN$tag nfet 2.0 0.15 $x 30.4
        strip [expr {$x + $side * 0.22}] 31.4 32.2
        strip [expr {$x - $side * 0.22}] 28.45 29.4
    }
    rect m1 2.8 31.9 7.2 32.2
    rect li 3.835 29.04 6.165 29.21
    stack 5.0 29.125

    # Latch pairs, A B B A
    # A drives sn and B drives snb; A's gate is snb and B's is sn. The drains of A and B face
    # each other, so that every drain strip has its own source on one side and the other
    # sense node on the other.
    foreach {tag x side role} {A1 3.2 1 A B1 4.4 -1 B B2 5.6 1 B A2 6.8 -1 A} {
        device MN$tag nfet 2.0 0.25 $x 33.7
        device MP$tag pfet 1.0 0.25 $x 36.8
        set drain [expr {$x + $side * 0.27}]
        set source [expr {$x - $side * 0.27}]
        strip $source 31.9 32.7
        strip $source 37.3 38.05
        via $drain 34.4
        via $drain 36.6
        track $drain 34.24 36.76
        rect li [expr {$x - 0.165}] 34.89 [expr {$x + 0.165}] 36.065
        rect poly [expr {$x - 0.125}] 34.9 [expr {$x + 0.125}] 36.1
        if {($role eq "A") == ($x < 5.0)} {
            mcon $x 35.2
            via $drain 35.8
        } else {
            mcon $x 35.8
            via $drain 35.2
        }
    }

    # Dummies, every terminal on the rail
    foreach {tag x} {DL 2.0 DR 8.0} {
        device MN$tag nfet 2.0 0.25 $x 33.7
        rect m1 [expr {$x - 0.385}] 28.45 [expr {$x + 0.385}] 34.7
        mcon $x 32.425
        device MP$tag pfet 1.0 0.25 $x 36.8
        rect m1 [expr {$x - 0.385}] 36.3 [expr {$x + 0.385}] 38.05
        mcon $x 37.62
    }

    # sn and snb buses
    # The buses swap tracks at x = 5.0, so that each spends half its length beside the NMOS
    # (tail) and half beside the PMOS (VDD). snb crosses on met2, sn on li1 between B's gates.
    rect m1 2.30 35.64 4.70 35.96
    rect m1 5.30 35.04 7.70 35.36
    rect m1 2.30 35.04 5.16 35.36
    rect m1 4.84 35.64 7.70 35.96
    via 5.0 35.2
    via 5.0 35.8
    track 5.0 35.04 35.96
    rect li 4.4 35.415 5.6 35.585
    via 2.5 35.8
    via 7.5 35.8

    # Isolation pair
    foreach {tag x side} {IL 3.22 1 IR 6.78 -1} {
        device MP$tag pfet 1.0 0.15 $x 40.4
        strip [expr {$x + $side * 0.22}] 39.0 39.9
        via [expr {$x - $side * 0.22}] 40.4
        mcon $x 41.22
    }
    # sn's collector runs on to x = 5.1 as a trim. The inner B drains and snb's crossing give
    # snb about 0.2 fF more than sn, worth 3 mV of offset; this piece, beside VDD only, evens
    # the two to within 0.3 mV at every corner in the extracted netlist.
    rect m1 2.30 39.0 5.10 39.32
    rect m1 6.40 39.0 7.70 39.32
    via 2.5 39.16
    via 7.5 39.16
    rect m1 1.74 41.06 8.26 41.38
    via 1.9 41.22
    via 8.1 41.22

    # Bitlines from the top edge
    rect m2 2.8 40.24 3.2 42.1
    rect m2 6.8 40.24 7.2 42.1
    pin BL met2 2.8 41.6 3.2 42.1
    pin BLB met2 6.8 41.6 7.2 42.1

    # Sense node feeds and iso_n
    # iso_n switches as the latch fires, so it runs as a mirrored pair beside the two feeds,
    # well clear of the latch drains.
    track 2.5 21.29 39.32
    track 7.5 21.29 39.32
    track 1.9 27.55 41.38
    track 8.1 27.55 41.38

    # tail_en
    track 5.0 15.09 29.285
}

# KEEPERS
# The keepers sit on the sense node feeds under the core, so that keep_n never enters the
# latch. Above them iso_n joins its two branches and steps to its gate's output.
proc senseamp::keepers {} {
    rail VSS 23.85
    rail VDD 24.85
    rect nwell 0 24.6 10 27.49
    foreach {tag x side} {KL 2.72 1 KR 7.28 -1} {
        device MP$tag pfet 0.84 0.15 $x 26.57
        via [expr {$x - $side * 0.22}] 26.57
        strip [expr {$x + $side * 0.22}] 25.3 26.15
    }
    rect li 2.555 25.745 7.445 25.915
    stack 5.4 25.83
    track 5.4 20.79 25.99

    rect m1 1.74 27.55 8.26 27.87
    foreach x {1.9 3.53 6.47 8.1} {
        via $x 27.71
    }
    track 3.53 16.31 27.87
    track 6.47 21.25 27.87
}

# OUTPUT BUFFERS
proc senseamp::buffers {} {
    rail VDD 18.43
    rect nwell 0 15.55 10 20.65
    foreach {tag x side} {RS 2.0 1 ST 8.0 -1} {
        column $tag $x 1.0 0.42 22.15 20.15
        set drain [expr {$x - $side * 0.22}]
        set source [expr {$x + $side * 0.22}]
        strip $drain 20.15 22.15
        strip $source 23.15 24.0
        strip $source 18.9 19.73
        via $drain 20.95
        strap $x 22.15 20.15
        rect li $x 21.365 [expr {$x + $side * 0.585}] 21.535
        stack [expr {$x + $side * 0.5}] 21.45
    }
    track 1.78 2.49 21.11
    track 8.22 2.49 21.11

    # keep_n steps to the middle of the column
    via 6.47 20.95
    via 5.4 20.95
    rect m1 5.24 20.79 6.63 21.11
    track 6.47 16.31 21.11
}

# ENABLE GATES AND TAIL DRIVE
proc senseamp::enable {} {
    rail VSS 11.91
    # IB pulls iso_n up when SAE rises, against the isolation gates and their long feed, so it
    # is half again as wide as its neighbours; the rail above leaves no room for more.
    foreach {tag x wp} {IA 2.7 0.84 IB 3.75 1.26 TD 5.0 1.68 KB 6.25 0.84 KA 7.3 0.84} {
        column $tag $x 0.84 $wp 14.05 16.05
        strap $x 14.05 16.05
    }

    # iso_n
    strip 2.92 14.05 16.05
    strip 2.48 16.89 18.6
    strip 3.97 16.89 18.6
    rect m1 2.805 16.34 3.645 16.60
    via 3.53 16.47
    strip 2.48 12.75 13.21
    strip 3.53 12.75 13.21
    rect m1 2.365 12.75 3.645 12.98
    strip 3.97 12.3 13.21
    rect li 2.365 14.665 2.7 14.835
    stack 2.45 14.75

    # tail_en
    strip 4.78 14.05 16.05
    via 5.0 15.25
    strip 5.22 12.3 13.21
    strip 5.22 17.73 18.6

    # keep_n
    strip 7.08 14.05 16.05
    strip 7.52 16.89 18.6
    strip 6.03 16.89 18.6
    rect m1 6.355 16.34 7.195 16.60
    via 6.47 16.47
    strip 7.52 12.75 13.21
    strip 6.47 12.75 13.21
    rect m1 6.355 12.75 7.635 12.98
    strip 6.03 12.3 13.21
    rect li 7.3 14.665 7.635 14.835
    stack 7.55 14.75

    # sae_n
    rect li 3.585 14.665 6.415 14.835
    stack 4.35 14.75

    track 2.45 0 14.91
    track 4.35 9.43 14.91
    track 7.55 9.43 14.91
}

# INPUT INVERTERS
proc senseamp::inverters {} {
    rail VDD 6.65
    rect nwell 0 3.45 10 9.29
    # The SAE inverter pulls sae_n down onto six gates, so its NMOS is wider than the REN one's.
    foreach {tag x wn} {SI 4.13 0.6 RI 7.33 0.42} {
        column $tag $x $wn 0.84 10.79 8.79
        strip [expr {$x + 0.22}] 8.79 10.79
        via [expr {$x + 0.22}] 9.59
        strip [expr {$x - 0.22}] 11.21 12.05
        strip [expr {$x - 0.22}] 7.1 7.95
    }
    # SAE
    rect li 3.545 9.025 4.295 9.195
    stack 3.63 9.11
    track 3.63 0 9.27

    # REN
    # REN crosses the row to its inverter on li1, about 0.4 kOhm, so that ren_n can leave on
    # the side where its gate takes it. A static enable affords the resistance.
    strap 7.33 10.79 8.79
    rect li 2.365 10.005 7.33 10.175
    stack 2.45 10.09
}

# OUTPUT LATCH
proc senseamp::latch {} {
    rail VSS 0
    foreach {tag x} {QA 2.28 QB 3.33 BB 6.67 BA 7.72} {
        column $tag $x 0.65 2.0 1.95 3.95
    }
    foreach x {2.06 3.55 6.45 7.94} {
        strip $x 0.45 1.3
    }
    strip 2.06 5.95 6.8
    strip 7.94 5.95 6.8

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

    # Pins at the bottom edge
    track 5.0 0 3.31
    pin REN met2 2.32 0 2.58 1.0
    pin SAE met2 3.5 0 3.76 1.0
    pin Q met2 4.87 0 5.13 1.0
}

proc senseamp {} {
    load senseamp -silent
    drc off
    senseamp::latch
    senseamp::inverters
    senseamp::enable
    senseamp::buffers
    senseamp::keepers
    senseamp::core
    select top cell
}
