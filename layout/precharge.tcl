proc precharge_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc precharge_pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Place the diffusion's lower-left corner on (x, y). The generator's bounding box is the
# device's own n-well, 0.18 beside the diffusion and 0.31 below it with the gate contact on top.
proc precharge_pfet {name w x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
    select cell $name
    move to [expr {$x - 0.18}]um [expr {$y - 0.31}]um
    select clear
}

proc precharge {} {
    load precharge -silent
    drc off
    set height 4.4

    # N-WELL AND TAP
    # Run the well over the whole block, so that neighbouring columns merge into one well.
    precharge_rect nwell 0 0 10.0 $height
    precharge_rect nsubdiff 1.0 0.49 9.0 0.91
    precharge_rect nsubdiffcont 1.12 0.615 8.88 0.785
    precharge_rect li 1.0 0.535 9.0 0.865
    precharge_rect mcon 1.2 0.615 8.8 0.785

    # DEVICES
    # Every BL piece is the mirror image of its BLB piece about x = 5.0. The pull-up drains sit
    # under the stripes, and the equaliser sits on the axis on the pull-ups' centre line.
    precharge_pfet MPL 1.0 2.415 1.6
    precharge_pfet MPR 1.0 6.855 1.6
    precharge_pfet MPE 0.5 4.635 1.85

    # sources to VDD
    precharge_rect li 2.475 0.535 2.645 1.6
    precharge_rect li 7.355 0.535 7.525 1.6

    # BITLINES
    precharge_rect mcon 2.915 2.015 3.085 2.185
    precharge_rect mcon 4.695 2.015 4.865 2.185
    precharge_rect metal1 2.8 1.93 4.895 2.27
    precharge_rect via1 2.87 1.97 3.13 2.23

    precharge_rect mcon 6.915 2.015 7.085 2.185
    precharge_rect mcon 5.135 2.015 5.305 2.185
    precharge_rect metal1 5.105 1.93 7.2 2.27
    precharge_rect via1 6.87 1.97 7.13 2.23

    # GATES
    precharge_rect li 2.695 2.835 2.865 3.8
    precharge_rect li 4.915 2.585 5.085 3.8
    precharge_rect li 7.135 2.835 7.305 3.8
    precharge_rect mcon 2.695 3.565 2.865 3.735
    precharge_rect mcon 4.915 3.565 5.085 3.735
    precharge_rect mcon 7.135 3.565 7.305 3.735

    # RAILS AND STRIPES
    precharge_rect metal1 0 0.4 10.0 1.0
    precharge_rect metal1 0 3.4 10.0 3.9
    precharge_rect metal2 2.8 0 3.2 $height
    precharge_rect metal2 6.8 0 7.2 $height

    # PINS
    precharge_pin VDD metal1 0 0.4 10.0 1.0
    precharge_pin PCH_N metal1 0 3.4 10.0 3.9
    precharge_pin BL metal2 2.8 0 3.2 $height
    precharge_pin BLB metal2 6.8 0 7.2 $height

    select top cell
}
