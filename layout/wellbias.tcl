namespace eval wellbias {
    # Pins of each block as drawn, {net layer x0 y0 x1 y1} in um
    variable drive_pins {}
    variable replica_pins {}
    variable resistor_pins {}
    variable mim_pins {}

    # Resistor row from left to right: dummy D, upper divider U, lower divider L, load R,
    # degeneration G and sink S
    variable resistor_row {
        D U L R U L S U R L U G U L R U L L U R L U G U L R U S L U R L U D
    }

    variable resistor_ports {supply tap sense degenerate VPW VSS}
}

# DRAWING PRIMITIVES
proc wellbias::um {value} {
    format %.3fum $value
}

proc wellbias::rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Places a generated device with its diffusion centred on (x, y)
proc wellbias::device {name type w l x y args} {
    box values -50um -50um -50um -50um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l guard 0 {*}$args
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

proc wellbias::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via1 for a line of 0.26 um: its met1 is long in y and its met2 long in x
proc wellbias::via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Poly contact on a gate line drawn without the generator's pads
proc wellbias::contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Vertical met1 strap of a source or drain
proc wellbias::strap {x y0 y1} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc wellbias::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Vertical met1 line of 0.26 um
proc wellbias::down {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Horizontal met2 line of 0.26 um
proc wellbias::across {y x0 x1} {
    rect m2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc wellbias::place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Metal stack from met4 down to met2 over a box
proc wellbias::stack {x0 y0 x1 y1} {
    foreach layer {m2 m3 m4} {
        rect $layer $x0 $y0 $x1 $y1
    }
    rect via2 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect via3 [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# ENABLE, HEADER, CLAMP AND FOLLOWER
# NMOS straps leave downwards and PMOS straps upwards, so the band between the rows holds
# only the gate lines and their contacts.
proc wellbias::drive {} {
    variable drive_pins
    load wellbias_drive -silent

    set flat {topc 0 botc 0 viagate 0}
    device enable_n nfet 0.42 0.15 0 0 {*}$flat
    device clamp nfet 0.42 0.15 2.5 0 {*}$flat
    device follower nfet 1 4 8.0 0 nf 2 topc 1 botc 0
    device enable_p pfet 0.42 0.15 0 4.0 {*}$flat
    device header pfet 2 0.15 2.5 4.0 {*}$flat

    # Gate lines
    rect poly -0.075 0.21 0.075 3.79
    rect poly 2.425 0.21 2.575 3.0
    contact 0 2.0
    contact 2.5 2.0

    # EN
    rect li -1.0 1.915 0 2.085
    mcon -1.0 2.0

    # enable_n
    strap 0.22 0.21 3.79
    rect m1 0.22 1.84 0.68 2.16
    mcon 0.6 2.0
    rect li 0.6 1.915 2.5 2.085

    # VSS rail and substrate tap
    rect psubdiff -1.2 -2.75 11.6 -2.25
    rect li -1.2 -2.65 11.6 -2.35
    rect m1 -1.2 -2.75 11.6 -2.25
    strap -0.22 -2.25 -0.21
    strap 2.28 -2.25 -0.21

    # VPW
    strap 2.72 -1.0 -0.21
    strap 8.0 -1.0 -0.5
    via 2.72 -1.0
    via 8.0 -1.0
    rect m2 -1.2 -1.16 8.16 -0.84

    # supply
    # The right-hand strap runs on down out of the cell, to the supply line below.
    strap 3.71 -1.7 -0.5
    strap 12.29 -1.7 -0.5
    via 3.71 -1.7
    via 12.29 -1.7
    rect m2 3.55 -1.86 12.45 -1.54
    strap 2.72 5.0 5.3
    via 2.72 5.3
    rect m2 2.56 5.14 10.26 5.46
    rect m2 9.94 -1.86 10.26 5.46

    # sense
    rect m1 3.875 0.66 12.125 0.89

    # VDD rail and n-well tap
    rect nwell -1.2 2.7 3.8 6.9
    rect nsubdiff -0.9 5.85 3.5 6.35
    rect li -0.9 5.95 3.5 6.25
    rect m1 -1.2 5.85 3.8 6.35
    strap -0.22 4.21 5.85
    strap 2.28 5.0 5.85

    # Tap contacts
    for {set x -1.0} {$x < 11.4} {set x [expr {$x + 0.5}]} {
        rect psubdiffcont $x -2.585 [expr {$x + 0.17}] -2.415
        rect viali $x -2.585 [expr {$x + 0.17}] -2.415
    }
    for {set x -0.7} {$x < 3.2} {set x [expr {$x + 0.5}]} {
        rect nsubdiffcont $x 6.015 [expr {$x + 0.17}] 6.185
        rect viali $x 6.015 [expr {$x + 0.17}] 6.185
    }

    # Pins
    set drive_pins {
        EN m1 -1.16 1.84 -0.84 2.16
        VPW m2 -1.2 -1.16 -0.8 -0.84
        supply m1 12.175 -1.7 12.405 -0.5
        sense m1 3.875 0.66 12.125 0.89
        VDD m1 -1.2 5.85 3.8 6.35
        VSS m1 -1.2 -2.75 10.6 -2.25
    }
    foreach {name layer x0 y0 x1 y1} $drive_pins {
        pin $name $layer $x0 $y0 $x1 $y1
    }
}

proc wellbias::replica_pin {net layer x0 y0 x1 y1} {
    variable replica_pins
    set drawn [dict get {met1 metal1 met2 metal2} $layer]
    rect $drawn $x0 $y0 $x1 $y1
    label $net FreeSans 0.1um 0 0 0 c $drawn
    port make
    set corners {}
    foreach value [list $x0 $y0 $x1 $y1] {
        lappend corners [expr {round($value * 1000) / 1000.0}]
    }
    lappend replica_pins [list $net $layer {*}$corners]
}

# Source or drain strip
proc wellbias::replica_strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Three mcons along a source or drain contact centred on (x, y)
proc wellbias::replica_mcons {x y} {
    foreach offset {-0.36 0 0.36} {
        set centre [expr {$y + $offset}]
        rect viali [expr {$x - 0.085}] [expr {$centre - 0.085}] \
            [expr {$x + 0.085}] [expr {$centre + 0.085}]
    }
}

proc wellbias::replica_landing {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc wellbias::replica_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Gate contact above the diffusion, joined to the gate on poly
proc wellbias::replica_gate {x y top} {
    rect poly [expr {$x - 0.075}] $top [expr {$x + 0.075}] $y
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

proc wellbias::replica_gate_contact {x y} {
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# REPLICA ROW

# Eighteen devices at one pitch, a dummy at each end, drains on the right of their gates.
# The row sits in its own deep n-well, so the bodies are the p-well inside (VPW).
proc wellbias::replica {} {
    variable replica_pins
    set replica_pins {}
    load wellbias_replica -silent

    set pitch 1.0
    set first 2.4
    set count 18
    set width [expr {2 * $first + ($count - 1) * $pitch}]
    set height 6.0
    set centre 3.3                         ;# diffusion centre
    set gate [expr {$centre + 0.8}]        ;# gate contact row
    set diffusion_top [expr {$centre + 0.5}]
    set last [expr {$first + ($count - 2) * $pitch}]
    set dummies [list $first [expr {$first + ($count - 1) * $pitch}]]
    set tap_x [expr {$first + 8 * $pitch + 0.72}]    ;# midway between two drain strips

    # Devices
    for {set index 0} {$index < $count} {incr index} {
        if {$index == 0} {
            set name dummy_left
        } elseif {$index == $count - 1} {
            set name dummy_right
        } else {
            set name replica[expr {$index - 1}]
        }
        device $name nfet 1.0 0.15 [expr {$first + $index * $pitch}] $centre nf 1 \
            topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    }

    # Deep n-well and ring
    # The ring is 1.6 um wide and covers the deep n-well edge by 0.4 um outside and
    # 1.2 um inside, as in the column's array.
    rect dnwell 0.4 0.4 [expr {$width - 0.4}] [expr {$height - 0.4}]
    rect nwell 0 0 $width 1.6
    rect nwell 0 [expr {$height - 1.6}] $width $height
    rect nwell 0 0 1.6 $height
    rect nwell [expr {$width - 1.6}] 0 $width $height

    # Ring taps
    # The sides run on li1 only, so the met1 lines leave the cell across them.
    rect nsubdiff 0.35 0.55 [expr {$width - 0.35}] 1.1
    rect nsubdiff 0.35 [expr {$height - 1.1}] [expr {$width - 0.35}] [expr {$height - 0.55}]
    rect nsubdiff 0.35 0.55 1.1 [expr {$height - 0.55}]
    rect nsubdiff [expr {$width - 1.1}] 0.55 [expr {$width - 0.35}] [expr {$height - 0.55}]
    rect locali 0.45 0.65 [expr {$width - 0.45}] 1.0
    rect locali 0.45 [expr {$height - 1.0}] [expr {$width - 0.45}] [expr {$height - 0.65}]
    rect locali 0.45 0.65 1.0 [expr {$height - 0.65}]
    rect locali [expr {$width - 1.0}] 0.65 [expr {$width - 0.45}] [expr {$height - 0.65}]
    rect metal1 0 0.55 $width 1.1
    rect metal1 0 [expr {$height - 1.1}] $width [expr {$height - 0.55}]

    # P-well taps
    rect psubdiff 1.9 1.85 [expr {$width - 1.9}] 2.18
    rect locali 1.92 1.93 [expr {$width - 1.92}] 2.1
    rect metal1 0 1.78 $width 2.19

    # Gates
    for {set index 0} {$index < $count} {incr index} {
        replica_gate [expr {$first + $index * $pitch}] $gate $diffusion_top
    }
    rect locali [expr {$first + $pitch - 0.165}] [expr {$gate - 0.085}] \
        [expr {$last + 0.165}] [expr {$gate + 0.085}]

    # Sources and drains
    for {set index 1} {$index < $count - 1} {incr index} {
        set x [expr {$first + $index * $pitch}]
        replica_strip [expr {$x - 0.22}] 2.33 [expr {$centre + 0.505}]
        replica_strip [expr {$x + 0.22}] [expr {$centre - 0.505}] 4.74
    }

    # Lines
    rect metal1 0 4.42 [expr {$last + 0.335}] 4.74
    rect metal1 [expr {$first + $pitch - 0.335}] 2.33 $width 2.65
    rect metal2 0 1.86 $width 2.16

    # Dummies on VSS
    # Each dummy ties its source, gate and drain on li1 and drops to the VSS line on met2.
    foreach x $dummies {
        rect locali [expr {$x - 0.305}] $diffusion_top [expr {$x + 0.305}] \
            [expr {$gate + 0.085}]
        rect metal1 [expr {$x - 0.335}] [expr {$centre - 0.505}] \
            [expr {$x + 0.335}] [expr {$centre + 0.505}]
        replica_landing $x $centre
        rect metal2 [expr {$x - 0.13}] 1.86 [expr {$x + 0.13}] $centre
    }

    # tap up to the top edge
    replica_landing $tap_x $gate
    rect metal2 [expr {$tap_x - 0.13}] $gate [expr {$tap_x + 0.13}] $height

    # Contacts
    # Painted last, since li1 or metal painted over a contact would replace it.
    for {set index 0} {$index < $count} {incr index} {
        replica_gate_contact [expr {$first + $index * $pitch}] $gate
    }
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$first + $index * $pitch}]
        replica_mcons [expr {$x - 0.22}] $centre
        replica_mcons [expr {$x + 0.22}] $centre
    }
    rect viali [expr {$tap_x - 0.085}] [expr {$gate - 0.085}] \
        [expr {$tap_x + 0.085}] [expr {$gate + 0.085}]
    replica_via $tap_x $gate
    foreach x $dummies {
        replica_via $x $centre
    }
    rect nsubdiffcont 0.5 0.7 [expr {$width - 0.5}] 0.95
    rect nsubdiffcont 0.5 [expr {$height - 0.95}] [expr {$width - 0.5}] [expr {$height - 0.7}]
    rect nsubdiffcont 0.55 0.7 0.9 [expr {$height - 0.7}]
    rect nsubdiffcont [expr {$width - 0.9}] 0.7 [expr {$width - 0.55}] [expr {$height - 0.7}]
    rect viali 0.5 0.74 [expr {$width - 0.5}] 0.91
    rect viali 0.5 [expr {$height - 0.91}] [expr {$width - 0.5}] [expr {$height - 0.74}]
    rect psubdiffcont 2.0 1.93 [expr {$width - 2.0}] 2.1
    rect viali 2.1 1.93 [expr {$width - 2.1}] 2.1

    # Ports
    replica_pin sense met1 0 4.42 1.0 4.74
    replica_pin tap met2 [expr {$tap_x - 0.13}] [expr {$height - 1.0}] [expr {$tap_x + 0.13}] $height
    replica_pin degenerate met1 [expr {$width - 1.0}] 2.33 $width 2.65
    replica_pin VPW met1 [expr {$width - 1.0}] 1.78 $width 2.19
    replica_pin VDD met1 0 0.55 1.0 1.1
    replica_pin VSS met2 0 1.86 1.0 2.16
}

# Extent in um of a layer inside a window, the generated array's paint included
proc wellbias::resistor_extent {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layer
    set unit [cif scale out]
    set extent [lmap value [select bbox] {expr {$value * $unit}}]
    select clear
    return $extent
}

proc wellbias::resistor_pin {net x0 y0 x1 y1} {
    variable resistor_pins
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net FreeSans 0.1um 0 0 0 c metal2
    port make
    lappend resistor_pins [list $net metal2 {*}[lmap value [list $x0 $y0 $x1 $y1] {
        format %.3f $value
    }]]
}

# Segment terminal nodes for a series chain of count segments
proc wellbias::resistor_nodes {first prefix count last} {
    set nodes [list $first]
    for {set node 1} {$node < $count} {incr node} {
        lappend nodes $prefix$node
    }
    lappend nodes $last
}

# Node j joins segments j - 1 and j, at the bottom of the row for even j and at the top for
# odd j, so each net is a list of row positions on one side.
proc wellbias::resistor_chain {nets_variable positions nodes} {
    upvar 1 $nets_variable nets
    set count [llength $positions]
    for {set node 0} {$node <= $count} {incr node} {
        set key [list [lindex $nodes $node] [expr {$node % 2 ? "top" : "bottom"}]]
        if {$node > 0} {
            dict lappend nets $key [lindex $positions $node-1]
        }
        if {$node < $count} {
            dict lappend nets $key [lindex $positions $node]
        }
    }
}

# Puts each track in the first row, counted from the array outwards, that is clear of it
proc wellbias::resistor_rows {spans} {
    set spacing 0.14  ;# met2
    set ends {}
    set rows {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span key x0 x1
        set row 0
        while {$row < [llength $ends] && [lindex $ends $row] + $spacing > $x0} {
            incr row
        }
        lset ends $row $x1
        dict set rows $key $row
    }
    return $rows
}

# RESISTOR ARRAY
proc wellbias::resistors {} {
    variable resistor_pins
    variable resistor_row
    variable resistor_ports
    set resistor_pins {}
    load wellbias_resistors -silent

    # Segments and guard ring
    set count [llength $resistor_row]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 array w 0.35 l 60 nx $count \
        guard 1 full_metal 1 vias 1
    select cell array
    move to 0um 0um
    set unit [cif scale out]
    lassign [box values] x0 y0 x1 y1
    set width [expr {($x1 - $x0) * $unit}]
    set height [expr {($y1 - $y0) * $unit}]
    set middle [expr {$height / 2}]
    select clear

    # Terminal positions from the placed array
    lassign [resistor_extent ppres 0 0 $width $height] body_left - body_right
    set pitch [expr {($body_right - $body_left - 0.35) / ($count - 1)}]
    set first [expr {$body_left + 0.175}]
    lassign [resistor_extent metal1 0 0 $width $middle] - bottom_outer - bottom_inner
    lassign [resistor_extent metal1 0 $middle $width $height] - top_inner - top_outer
    # The ring side is measured on its contacts, because select area locali returns no li1
    # where a contact type covers it.
    lassign [resistor_extent psc 0 $middle $first [expr {$middle + 1}]] ring_left - ring_inner
    set left_side [expr {($ring_left + $ring_inner) / 2}]
    set right_side [expr {$width - $left_side}]

    # Nets
    # The lower divider runs back from the right, so the tap link is short and at the
    # right-hand end.
    set nets {}
    set upper [lsearch -all $resistor_row U]
    set lower [lreverse [lsearch -all $resistor_row L]]
    set nodes [resistor_nodes supply divider [expr {[llength $upper] + [llength $lower]}] VSS]
    lset nodes [llength $upper] tap
    resistor_chain nets [concat $upper $lower] $nodes
    set load [lsearch -all $resistor_row R]
    resistor_chain nets $load [resistor_nodes supply load [llength $load] sense]
    set degeneration [lsearch -all $resistor_row G]
    resistor_chain nets $degeneration \
        [resistor_nodes degenerate degenerate [llength $degeneration] VSS]
    foreach position [lsearch -all $resistor_row S] {
        resistor_chain nets $position {VSS VPW}
    }

    # Track spans
    # A port's track runs out to the nearer side of the cell for its pin. VSS runs across
    # both ring sides, where it drops onto the ring.
    set spans {bottom {} top {}}
    set tracks {}
    dict for {key positions} $nets {
        lassign $key net side
        set ends [lmap position $positions {expr {$first + $position * $pitch}}]
        if {$net eq "VSS"} {
            lappend ends $left_side $right_side
        }
        set x0 [expr {[tcl::mathfunc::min {*}$ends] - 0.16}]
        set x1 [expr {[tcl::mathfunc::max {*}$ends] + 0.16}]
        if {$net in $resistor_ports} {
            set mean [expr {[tcl::mathop::+ {*}$positions] / double([llength $positions])}]
            if {$mean <= ($count - 1) / 2.0} {
                set x0 0
            } else {
                set x1 $width
            }
        }
        dict lappend spans $side [list $key $x0 $x1]
        dict set tracks $key [list $x0 $x1 $ends]
    }

    # TRACKS
    # Rows are 0.4 um apart on met2, counted from the end of each contact nearer the body.
    # Five rows fit over the contacts. A sixth would lie outside the array, below y = 0.
    set contacts {}
    set pins {}
    foreach side {bottom top} {
        set rows [resistor_rows [dict get $spans $side]]
        dict for {key row} $rows {
            if {$side eq "bottom"} {
                set y [expr {$bottom_inner - 0.16 - 0.4 * $row}]
                set reach [expr {($bottom_outer + $bottom_inner) / 2}]
            } else {
                set y [expr {$top_inner + 0.16 + 0.4 * $row}]
                set reach [expr {($top_inner + $top_outer) / 2}]
            }
            lassign [dict get $tracks $key] x0 x1 ends
            rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
            foreach x $ends {
                rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] \
                    [expr {$x + 0.16}] [expr {$y + 0.16}]
                if {$x == $left_side || $x == $right_side} {
                    lappend contacts viali [expr {$x - 0.085}] [expr {$y - 0.085}] \
                        [expr {$x + 0.085}] [expr {$y + 0.085}]
                } else {
                    rect metal1 [expr {$x - 0.125}] $y [expr {$x + 0.125}] $reach
                }
                lappend contacts via1 [expr {$x - 0.13}] [expr {$y - 0.13}] \
                    [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            dict set pins $key [list $x0 $x1 [expr {$y - 0.13}] [expr {$y + 0.13}]]
        }
    }

    # DUMMIES
    # Both ends are tied to the nearer ring side on li1, clear of the tracks.
    foreach position [lsearch -all $resistor_row D] {
        set x [expr {$first + $position * $pitch}]
        set side [expr {$position < $count / 2 ? $left_side : $right_side}]
        rect locali $side $bottom_outer $x $bottom_inner
        rect locali $side $top_inner $x $top_outer
    }

    # Contacts last, since metal painted over a contact replaces it
    foreach {layer x0 y0 x1 y1} $contacts {
        rect $layer $x0 $y0 $x1 $y1
    }

    # PINS
    foreach net $resistor_ports {
        foreach side {bottom top} {
            if {![dict exists $pins [list $net $side]]} {
                continue
            }
            lassign [dict get $pins [list $net $side]] x0 x1 y0 y1
            if {$x0 == 0} {
                resistor_pin $net 0 $y0 1.0 $y1
            } else {
                resistor_pin $net [expr {$width - 1.0}] $y0 $width $y1
            }
        }
    }
    select top cell
}

# DECOUPLING
# The kit's array joins the top plates of each column on a met4 strip over its middle and
# the bottom plates on one along its right edge, and runs every strip to both ends. The
# top-plate strips are carried up to one strap and the bottom-plate strips down to another,
# so neither strap touches the other net's strips. Strip positions are the generator's for a
# 2 x 3 array of 20 x 20 um, centred on the origin.
proc wellbias::mim {} {
    variable mim_pins
    load wellbias_mim -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 decouple w 20 l 20 nx 2 ny 3
    select cell decouple
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {($x0 - $x1) / 400.0}]] [um [expr {($y0 - $y1) / 400.0}]]
    select clear

    foreach x {-12.26 10.80} {
        rect m4 [expr {$x - 0.26}] 32.0 [expr {$x + 0.26}] 33.5
    }
    foreach x {-0.86 22.20} {
        rect m4 [expr {$x - 0.26}] -33.5 [expr {$x + 0.26}] -32.0
    }
    rect m4 -12.6 33.3 26.0 34.3
    rect m4 -1.2 -34.3 26.0 -33.3
    stack 24.0 33.3 26.0 34.3
    stack 24.0 -34.3 26.0 -33.3

    set mim_pins {
        VPW m2 24.0 33.3 26.0 34.3
        VSS m2 24.0 -34.3 26.0 -33.3
    }
    foreach {name layer x0 y0 x1 y1} $mim_pins {
        pin $name $layer $x0 $y0 $x1 $y1
    }
}

# GENERATOR
# Along the bottom, from the left, sit the enable, header, clamp and follower, the replica in
# its deep n-well and the resistor array, with the MIM above the first two. Every block's pins
# drop on met1 to a bus of met2 tracks under the row, and the ports are labelled on met2 at
# the left edge.
proc wellbias::generator {} {
    drive
    replica
    resistors
    mim
    load wellbias -silent

    place wellbias_drive drive 3.5 8.25
    place wellbias_replica replica 19.1 5.5
    place wellbias_resistors resistors 44.3 6.0
    place wellbias_mim decouple 15.2 51.3

    # Bus
    set left -7.3
    foreach {net y x0 x1} [list VSS 0.6 $left 42.96 VDD 1.3 $left 18.63 VPW 2.0 $left 42.13 \
            supply 2.7 15.66 43.73 tap 3.4 16.27 74.53 sense 4.1 16.97 75.33] {
        rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    }

    # Enable, header, clamp and follower
    across 7.25 1.37 2.7
    via 1.5 7.25
    down 1.5 2.0 7.25
    via 1.5 2.0
    rect m1 0.57 14.1 2.3 14.6
    down 0.7 1.3 14.6
    via 0.7 1.3
    down 8.5 0.6 5.5
    via 8.5 0.6
    down 15.79 2.7 6.55
    via 15.79 2.7
    via 2.5 10.25
    across 10.25 $left 2.66
    down 13.0 9.14 16.0
    via 13.0 16.0
    across 16.0 12.87 17.23
    via 17.1 16.0

    # Replica, left side
    rect m1 18.37 6.05 19.1 6.6
    down 18.5 1.3 6.6
    via 18.5 1.3
    rect m2 17.64 7.36 19.1 7.66
    via 17.8 7.51
    down 17.8 0.6 7.51
    via 17.8 0.6
    rect m1 16.97 9.92 19.1 10.24
    down 17.1 4.1 16.0
    via 17.1 4.1
    rect m2 30.09 11.5 30.35 12.33
    across 12.2 16.27 30.35
    via 16.4 12.2
    down 16.4 3.4 12.2
    via 16.4 3.4

    # Replica to resistors
    rect m1 40.9 7.83 41.43 8.15
    via 41.3 8.005
    across 8.005 41.3 44.3
    rect m1 40.9 7.28 42.13 7.69
    down 42.0 2.0 85.1
    via 42.0 2.0
    across 8.405 42.8 44.3
    via 42.8 8.405
    down 42.8 0.6 17.5
    via 42.8 0.6
    across 8.805 43.6 44.3
    via 43.6 8.805
    down 43.6 2.7 8.805
    via 43.6 2.7

    # Resistors, right side
    across 8.005 73.7 74.4
    via 74.4 8.005
    down 74.4 3.4 8.005
    via 74.4 3.4
    across 8.805 73.7 75.2
    via 75.2 8.805
    down 75.2 4.1 8.805
    via 75.2 4.1

    # Decoupling and the sink's VPW
    across 69.015 42.0 44.3
    via 42.0 69.015
    across 85.1 41.2 42.0
    via 42.0 85.1
    across 17.5 41.2 42.8
    via 42.8 17.5

    # Ports
    pin EN m2 $left 10.12 [expr {$left + 0.8}] 10.38
    pin VSS m2 $left 0.45 [expr {$left + 0.8}] 0.75
    pin VDD m2 $left 1.15 [expr {$left + 0.8}] 1.45
    pin VPW m2 $left 1.85 [expr {$left + 0.8}] 2.15
}

# OUTPUT
drc off
wellbias::generator
select top cell
lassign [box values] x0 y0 x1 y1
set unit [cif scale out]
puts "wellbias: [format %.1f [expr {($x1 - $x0) * $unit}]] x [format %.1f [expr {($y1 - $y0) * $unit}]] um"
gds write build/gds/wellbias.gds
quit -noprompt
