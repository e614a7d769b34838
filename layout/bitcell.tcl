# DRAWING HELPERS

proc bitcell_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a box and its mirror image about x = 5.0, so that the BL and BLB halves stay equal
proc bitcell_pair {layer x0 y0 x1 y1} {
    bitcell_rect $layer $x0 $y0 $x1 $y1
    bitcell_rect $layer [format %.3f [expr {10.0 - $x1}]] $y0 [format %.3f [expr {10.0 - $x0}]] $y1
}

proc bitcell_pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Gate contacts are drawn by hand, so every device comes out symmetric about its gate centre
proc bitcell_device {name model w l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set unit [cif scale out]
    move to [format %.3fum [expr {$x - ($x1 - $x0) * $unit / 2}]] \
        [format %.3fum [expr {$y - ($y1 - $y0) * $unit / 2}]]
    select clear
}

# BITCELL

# Rows repeat by translation at 5.9 um, so every rail has the same offset in
# every row: VSS 0.0, WL 1.0, VPW 2.95, VDD 5.1 (each 0.5 tall).
proc bitcell {} {
    load bitcell -silent

    # Devices
    # Each pass gate puts its outer contact at x = 3.0 or 7.0, right under its bitline.
    bitcell_device pass_q nfet_01v8 0.55 0.20 3.245 2.375
    bitcell_device pass_qb nfet_01v8 0.55 0.20 6.755 2.375
    bitcell_device pulldown_q nfet_01v8 1.0 0.15 4.3 2.6
    bitcell_device pulldown_qb nfet_01v8 1.0 0.15 5.7 2.6
    bitcell_device pullup_q pfet_01v8 0.42 0.30 4.3 4.66
    bitcell_device pullup_qb pfet_01v8 0.42 0.30 5.7 4.66

    # Rails
    # WL keeps 0.5 um of clear met1 on both sides, so the assembly may paint over it as a pin.
    bitcell_rect metal1 0 0 10 0.5
    bitcell_rect metal1 0 1.0 10 1.5
    bitcell_rect metal1 0 2.95 10 3.45
    bitcell_rect metal1 0 5.1 10 5.6

    # Bitlines
    bitcell_pair metal2 2.8 0 3.2 5.9
    bitcell_pair metal1 2.85 2.05 3.15 2.7

    # Pass gate to WL
    bitcell_pair poly 3.145 1.585 3.345 2.05
    bitcell_pair poly 3.11 1.585 3.38 1.915
    bitcell_pair locali 3.16 1.1 3.33 1.835
    bitcell_pair locali 3.08 1.665 3.41 1.835

    # Storage nodes
    bitcell_pair locali 3.405 2.2 4.165 2.55
    bitcell_pair locali 3.92 2.9 4.165 4.6
    bitcell_pair poly 4.225 3.15 4.375 4.4

    # Cross-coupling
    # Each gate reaches past the centre on a poly stub, at heights 0.5 um apart, so
    # q and qb cross on li1 without a via; the two nodes differ only by that step.
    bitcell_rect poly 4.225 3.815 4.915 4.085
    bitcell_rect locali 4.585 3.865 6.08 4.035
    bitcell_rect poly 5.085 3.315 5.775 3.585
    bitcell_rect locali 3.92 3.365 5.415 3.535

    # Sources
    bitcell_pair locali 4.435 0.1 4.605 2.2
    bitcell_pair locali 4.51 4.8 4.68 5.5

    # Taps
    # Both taps sit in every cell: in the array each row's p-well is an island
    # between two n-well strips, and only its own tap reaches it.
    bitcell_rect nwell 0 3.8 10 5.9
    bitcell_pair psubdiff 2.0 2.995 2.41 3.405
    bitcell_pair locali 2.12 2.995 2.29 3.405
    bitcell_pair nsubdiff 2.0 5.145 2.41 5.555
    bitcell_pair locali 2.12 5.145 2.29 5.555

    # Contacts
    # Painted last, since li1 or metal painted over a contact would replace it.
    bitcell_pair polycont 3.16 1.665 3.33 1.835
    bitcell_rect polycont 4.665 3.865 4.835 4.035
    bitcell_rect polycont 5.165 3.365 5.335 3.535
    bitcell_pair psubdiffcont 2.12 3.115 2.29 3.285
    bitcell_pair nsubdiffcont 2.12 5.265 2.29 5.435
    bitcell_pair viali 2.12 3.115 2.29 3.285
    bitcell_pair viali 2.12 5.265 2.29 5.435
    bitcell_pair viali 2.915 2.29 3.085 2.46
    bitcell_pair viali 3.16 1.165 3.33 1.335
    bitcell_pair viali 4.435 0.165 4.605 0.335
    bitcell_pair viali 4.51 5.265 4.68 5.435
    bitcell_pair via1 2.87 2.245 3.13 2.505

    # Ports
    bitcell_pin BL metal2 2.8 0 3.2 5.9
    bitcell_pin BLB metal2 6.8 0 7.2 5.9
    bitcell_pin VSS metal1 0 0 10 0.5
    bitcell_pin WL metal1 0 1.0 10 1.5
    bitcell_pin VPW metal1 0 2.95 10 3.45
    bitcell_pin VDD metal1 0 5.1 10 5.6
}

# EDGE DUMMY

# The bitcell itself, with its wordline strapped to VSS at both ends so the halves stay equal.
proc bitcell_dummy {} {
    if {[cellname list exists bitcell] eq 0} {
        bitcell
    }
    load bitcell_dummy -silent
    box 0 0 0 0
    getcell bitcell child 0 0 parent 0 0
    bitcell_pair metal1 1.6 0.4 2.1 1.1
    bitcell_rect metal1 0 0 10 0.5
    bitcell_rect metal1 0 2.95 10 3.45
    bitcell_rect metal1 0 5.1 10 5.6
    bitcell_pair metal2 2.8 0 3.2 5.9

    bitcell_pin BL metal2 2.8 0 3.2 5.9
    bitcell_pin BLB metal2 6.8 0 7.2 5.9
    bitcell_pin VSS metal1 0 0 10 0.5
    bitcell_pin VPW metal1 0 2.95 10 3.45
    bitcell_pin VDD metal1 0 5.1 10 5.6
}

# COLUMN ARRAY

# Eighteen rows at a 5.9 um pitch inside one deep n-well, from the bottom. rows lists each
# row's cell, instance name and wordline pin ("" for none). The n-well ring is 1.6 um wide with
# its outer edge 3.0 um inside the block at top and bottom, clear for the periphery.
proc bitcell_array {name rows} {
    foreach {cell instance wordline} $rows {
        if {[cellname list exists $cell] eq 0} {
            $cell
        }
    }
    load $name -silent
    set pitch 5.9
    set first 4.6
    set top [expr {$first + 18 * $pitch}]
    set height [expr {$top + 4.6}]

    # Rows
    set row 0
    foreach {cell instance wordline} $rows {
        set y [format %.3f [expr {$first + $row * $pitch}]]
        box 0 0 0 0
        getcell $cell child 0 0 parent 0 ${y}um
        identify $instance
        incr row
    }

    # Deep n-well and ring
    # The ring covers the deep n-well edge by 0.4 um outside and at least 1.03 um inside.
    set outer_top [expr {$top + 1.6}]
    bitcell_rect dnwell 0.4 3.4 9.6 [expr {$outer_top - 0.4}]
    bitcell_rect nwell 0 3.0 10 4.6
    bitcell_rect nwell 0 $top 10 $outer_top
    bitcell_pair nwell 0 3.0 1.45 $outer_top

    # Ring taps
    # The sides run on li1 only, under the VSS, WL and VPW rails, and meet met1 at each VDD rail.
    set tap_top [expr {$outer_top - 0.55}]
    bitcell_rect nsubdiff 0.35 3.55 9.65 4.1
    bitcell_rect nsubdiff 0.35 [expr {$tap_top - 0.55}] 9.65 $tap_top
    bitcell_pair nsubdiff 0.35 3.55 1.1 $tap_top
    bitcell_rect locali 0.45 3.65 9.55 4.0
    bitcell_rect locali 0.45 [expr {$tap_top - 0.45}] 9.55 [expr {$tap_top - 0.1}]
    bitcell_pair locali 0.45 3.65 1.0 [expr {$tap_top - 0.1}]

    # Rails
    bitcell_rect metal1 0 3.55 10 4.1
    bitcell_rect metal1 0 [expr {$tap_top - 0.55}] 10 $tap_top
    for {set row 0} {$row < 18} {incr row} {
        set y [expr {$first + $row * $pitch}]
        foreach {bottom upper} {0 0.5 1.0 1.5 2.95 3.45 5.1 5.6} {
            bitcell_rect metal1 0 [expr {$y + $bottom}] 10 [expr {$y + $upper}]
        }
    }
    bitcell_pair metal2 2.8 0 3.2 $height

    # Ring contacts
    bitcell_rect nsubdiffcont 0.5 3.7 9.5 3.95
    bitcell_rect nsubdiffcont 0.5 [expr {$tap_top - 0.4}] 9.5 [expr {$tap_top - 0.15}]
    bitcell_pair nsubdiffcont 0.55 3.7 0.9 [expr {$tap_top - 0.15}]
    bitcell_rect viali 0.5 3.74 9.5 3.91
    bitcell_rect viali 0.5 [expr {$tap_top - 0.36}] 9.5 [expr {$tap_top - 0.19}]
    for {set row 0} {$row < 18} {incr row} {
        set y [expr {$first + $row * $pitch}]
        bitcell_pair viali 0.55 [expr {$y + 5.265}] 0.9 [expr {$y + 5.435}]
    }

    # Ports
    # VSS and VPW come in one rail a row, joined by the column's met3 straps.
    bitcell_pin BL metal2 2.8 0 3.2 $height
    bitcell_pin BLB metal2 6.8 0 7.2 $height
    bitcell_pin VDD metal1 0 3.55 10 4.1
    bitcell_pin VDD metal1 0 [expr {$tap_top - 0.55}] 10 $tap_top
    set row 0
    foreach {cell instance wordline} $rows {
        set y [expr {$first + $row * $pitch}]
        bitcell_pin VSS metal1 0 $y 10 [expr {$y + 0.5}]
        bitcell_pin VPW metal1 0 [expr {$y + 2.95}] 10 [expr {$y + 3.45}]
        bitcell_pin VDD metal1 0 [expr {$y + 5.1}] 10 [expr {$y + 5.6}]
        if {$wordline ne ""} {
            bitcell_pin $wordline metal1 0 [expr {$y + 1.0}] 10 [expr {$y + 1.5}]
        }
        incr row
    }
}

# The data column's array: edge dummies and 16 bitcells on WL0 to WL15
proc column_array {} {
    set rows [list bitcell_dummy dummy_bottom ""]
    for {set row 0} {$row < 16} {incr row} {
        lappend rows bitcell cell$row WL$row
    }
    lappend rows bitcell_dummy dummy_top ""
    bitcell_array column_array $rows
}
