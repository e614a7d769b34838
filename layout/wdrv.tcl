proc wdrv_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc wdrv_pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Place the diffusion's lower-left corner on (x, y). The generator's bounding box starts at the
# gate poly of an nfet and at the n-well that a pfet draws around itself, and a bottom gate
# contact moves the diffusion up.
proc wdrv_fet {type name w l contact x y} {
    set top [expr {$contact eq "top"}]
    set bottom [expr {$contact eq "bottom"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 guard 0 \
        topc $top botc $bottom viasrc 0 viadrn 0 viagate 0 full_metal 0
    if {$type eq "nfet"} {
        set dx 0
        set dy [expr {$bottom ? 0.44 : 0.13}]
    } else {
        set dx 0.18
        set dy [expr {$bottom ? 0.5 : 0.31}]
    }
    select cell $name
    move to [expr {$x - $dx}]um [expr {$y - $dy}]um
    select clear
}

proc wdrv {} {
    load wdrv -silent
    drc off
    set height 8.2

    # SUBSTRATE TAP
    wdrv_rect psubdiff 1.0 0.49 9.0 0.91
    wdrv_rect psubdiffcont 1.12 0.615 8.88 0.785
    wdrv_rect li 1.0 0.535 9.0 0.865
    wdrv_rect mcon 1.2 0.615 8.8 0.785

    # PULL-DOWN STACKS
    # The BL half is the mirror image of the BLB half about x = 5.0. The WEN devices sit on the
    # bitlines, so a read sees one off drain and not the data device's channel and stack node.
    # Data gates contact at the bottom, towards the D and d_n lines, and WEN gates at the top.
    wdrv_fet nfet MWBL 2.0 0.15 top 2.415 2.025
    wdrv_fet nfet MNBL 2.0 0.15 bottom 1.255 2.025
    wdrv_fet nfet MWBR 2.0 0.15 top 6.855 2.025
    wdrv_fet nfet MNBR 2.0 0.15 bottom 8.015 2.025

    # stack nodes
    wdrv_rect li 1.755 2.94 2.645 3.11
    wdrv_rect li 7.355 2.94 8.245 3.11

    # sources to VSS
    # Each turns outwards at the foot of its source contacts and drops to the tap 0.17 um clear
    # of the data gate's contact.
    wdrv_rect li 1.0 2.005 1.485 2.37
    wdrv_rect li 1.0 0.535 1.285 2.37
    wdrv_rect li 8.515 2.005 9.0 2.37
    wdrv_rect li 8.715 0.535 9.0 2.37

    # drains to the stripes
    wdrv_rect mcon 2.915 2.94 3.085 3.11
    wdrv_rect metal1 2.8 2.895 3.2 3.155
    wdrv_rect via1 2.87 2.895 3.13 3.155
    wdrv_rect mcon 6.915 2.94 7.085 3.11
    wdrv_rect metal1 6.8 2.895 7.2 3.155
    wdrv_rect via1 6.87 2.895 7.13 3.155

    # enable gates
    wdrv_rect mcon 2.695 4.215 2.865 4.385
    wdrv_rect mcon 7.135 4.215 7.305 4.385

    # DATA INVERTER
    # The two gates join in poly along the axis, which leaves li free for d_n beside it.
    wdrv_fet nfet MND 0.42 0.15 bottom 4.635 2.025
    wdrv_fet pfet MPD 0.84 0.15 none 4.635 5.4
    wdrv_rect poly 4.925 2.4 5.075 5.3

    # output d_n
    wdrv_rect li 4.695 2.445 4.865 5.4
    wdrv_rect li 4.2 2.15 4.865 2.32
    wdrv_rect li 4.2 1.665 4.37 2.32
    wdrv_rect mcon 4.2 1.665 4.37 1.835

    # sources to VSS and VDD
    wdrv_rect li 5.135 2.15 5.77 2.32
    wdrv_rect li 5.6 0.535 5.77 2.32
    wdrv_rect li 5.135 6.2 5.305 7.235

    # DATA LINES
    # D runs out to the right edge, where the assembly picks it up.
    wdrv_rect mcon 1.535 1.665 1.705 1.835
    wdrv_rect metal1 1.47 1.6 4.43 1.9
    wdrv_rect mcon 4.915 1.665 5.085 1.835
    wdrv_rect mcon 8.295 1.665 8.465 1.835
    wdrv_rect metal1 4.88 1.6 10.0 1.9

    # KEEPERS
    # Draw the cross-coupled gates as point images about (5.0, 5.81), not mirror images: two
    # nets cannot cross the axis mirrored on one layer. MKL contacts its gate below the
    # diffusion and MKR above it, so both gate lines have the same length and distance.
    wdrv_fet pfet MKL 0.42 0.5 bottom 2.065 5.6
    wdrv_fet pfet MKR 0.42 0.5 top 6.855 5.6

    # cross-coupled gates
    wdrv_rect mcon 2.52 5.195 2.69 5.365
    wdrv_rect metal1 2.46 5.13 7.2 5.43
    wdrv_rect via1 6.87 5.15 7.13 5.41
    wdrv_rect mcon 7.31 6.255 7.48 6.425
    wdrv_rect metal1 2.8 6.19 7.54 6.49
    wdrv_rect via1 2.87 6.21 3.13 6.47

    # drains to the stripes
    wdrv_rect mcon 2.915 5.725 3.085 5.895
    wdrv_rect metal1 2.8 5.68 3.2 5.94
    wdrv_rect via1 2.87 5.68 3.13 5.94
    wdrv_rect mcon 6.915 5.725 7.085 5.895
    wdrv_rect metal1 6.8 5.68 7.2 5.94
    wdrv_rect via1 6.87 5.68 7.13 5.94

    # sources to VDD
    wdrv_rect li 1.7 5.725 2.295 5.895
    wdrv_rect li 1.7 5.725 1.87 7.235
    wdrv_rect li 7.705 5.725 8.3 5.895
    wdrv_rect li 8.13 5.725 8.3 7.235

    # N-WELL AND TAP
    # Run the well over the full width, so that neighbouring columns merge into one well.
    wdrv_rect nwell 0 4.8 10.0 $height
    wdrv_rect nsubdiff 1.0 7.19 9.0 7.61
    wdrv_rect nsubdiffcont 1.12 7.315 8.88 7.485
    wdrv_rect li 1.0 7.235 9.0 7.565
    wdrv_rect mcon 1.2 7.315 8.8 7.485

    # RAILS AND STRIPES
    wdrv_rect metal1 0 0.4 10.0 1.0
    wdrv_rect metal1 0 4.05 10.0 4.55
    wdrv_rect metal1 0 7.1 10.0 7.7
    wdrv_rect metal2 2.8 0 3.2 $height
    wdrv_rect metal2 6.8 0 7.2 $height

    # PINS
    wdrv_pin VSS metal1 0 0.4 10.0 1.0
    wdrv_pin WEN metal1 0 4.05 10.0 4.55
    wdrv_pin VDD metal1 0 7.1 10.0 7.7
    wdrv_pin D metal1 8.0 1.6 10.0 1.9
    wdrv_pin BL metal2 2.8 0 3.2 $height
    wdrv_pin BLB metal2 6.8 0 7.2 $height

    select top cell
}
