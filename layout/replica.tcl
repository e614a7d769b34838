set here [file dirname [info script]]
foreach block {bitcell precharge} {
    source [file join $here $block.tcl]
}
drc off

# Rows of on cells, counted from the periphery
set on_cells 4

proc replica_rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc replica_pin {name layer x0 y0 x1 y1} {
    replica_rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc replica_place {cell name y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 ${y}um
    identify $name
}

proc replica_height {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [expr {($y1 - $y0) * [cif scale out]}]
}

# Drop a via1 and via2 stack from a met1 rail onto a met3 strap.
proc replica_stack {x0 x1 y0 y1} {
    replica_rect metal2 $x0 $y0 $x1 $y1
    replica_rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
    replica_rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
}

# Place a generated device with the lower-left corner of its diffusion on (x, y), as found in
# the placed device. Gates are contacted by hand between the NMOS and PMOS rows.
proc replica_fet {type name w x y} {
    box values -50um -50um -50um -50um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0
    select cell $name
    lassign [box values] x0 y0
    select clear
    select area [string index $type 0]diff
    lassign [select bbox] d0 e0
    select cell $name
    set unit [cif scale out]
    move to [format %.3fum [expr {$x + ($x0 - $d0) * $unit}]] \
        [format %.3fum [expr {$y + ($y0 - $e0) * $unit}]]
    select clear
}

# REPLICA CELLS

# The bitcell with q tied to the VSS rail on li1, between the pass gate's wordline contact
# and the pull-down source. The tie fills the step under q between the two contact strips.
proc replica_cell_on {} {
    load replica_cell_on -silent
    box 0 0 0 0
    getcell bitcell child 0 0 parent 0 0

    # q to VSS
    bitcell_rect locali 3.405 2.08 4.165 2.3
    bitcell_rect locali 3.7 0.1 3.9 2.3
    bitcell_rect viali 3.715 0.165 3.885 0.335

    # Ports
    foreach {bottom upper} {0 0.5 1.0 1.5 2.95 3.45 5.1 5.6} {
        bitcell_rect metal1 0 $bottom 10 $upper
    }
    bitcell_pair metal2 2.8 0 3.2 5.9
    bitcell_pin BL metal2 2.8 0 3.2 5.9
    bitcell_pin BLB metal2 6.8 0 7.2 5.9
    bitcell_pin VSS metal1 0 0 10 0.5
    bitcell_pin WL metal1 0 1.0 10 1.5
    bitcell_pin VPW metal1 0 2.95 10 3.45
    bitcell_pin VDD metal1 0 5.1 10 5.6
}

# The bitcell with the edge dummy's wordline straps to VSS, and q carried up its pull-up
# drain to the VDD rail
proc replica_cell_off {} {
    load replica_cell_off -silent
    box 0 0 0 0
    getcell bitcell child 0 0 parent 0 0

    # Wordline to VSS
    bitcell_pair metal1 1.6 0.4 2.1 1.1

    # q to VDD
    bitcell_rect locali 3.92 4.5 4.09 5.5
    bitcell_rect viali 3.92 5.265 4.09 5.435

    # Ports
    foreach {bottom upper} {0 0.5 2.95 3.45 5.1 5.6} {
        bitcell_rect metal1 0 $bottom 10 $upper
    }
    bitcell_pair metal2 2.8 0 3.2 5.9
    bitcell_pin BL metal2 2.8 0 3.2 5.9
    bitcell_pin BLB metal2 6.8 0 7.2 5.9
    bitcell_pin VSS metal1 0 0 10 0.5
    bitcell_pin VPW metal1 0 2.95 10 3.45
    bitcell_pin VDD metal1 0 5.1 10 5.6
}

# REPLICA ARRAY

# The data column's array, rows, well, ring and rails alike, with on cells in the first
# rows above the bottom dummy and off cells above them.
proc replica_array {on} {
    set rows [list bitcell_dummy dummy_bottom ""]
    for {set row 0} {$row < 16} {incr row} {
        if {$row < $on} {
            lappend rows replica_cell_on cell$row RWL
        } else {
            lappend rows replica_cell_off cell$row ""
        }
    }
    lappend rows bitcell_dummy dummy_top ""
    bitcell_array replica_array $rows
}

# PERIPHERY

# The RWL driver and the trip gate in the substrate, NMOS row at the bottom and PMOS row in
# the n-well above. Each inverter joins its gates in poly across the gap between the rows,
# where the gate is contacted and the output runs on li1.
proc replica_periphery {} {
    load replica_periphery -silent
    set height 9.9
    set rail [expr {$height - 1.1}]

    # Substrate tap
    replica_rect psubdiff 1.0 0.49 9.0 0.91
    replica_rect psubdiffcont 1.12 0.615 8.88 0.785
    replica_rect locali 1.0 0.535 9.0 0.865
    replica_rect viali 1.2 0.615 8.8 0.785

    # N-well and tap
    replica_rect nwell 0 3.8 10.0 $height
    replica_rect nsubdiff 1.0 [expr {$rail + 0.09}] 9.0 [expr {$rail + 0.51}]
    replica_rect nsubdiffcont 1.12 [expr {$rail + 0.215}] 8.88 [expr {$rail + 0.385}]
    replica_rect locali 1.0 [expr {$rail + 0.135}] 9.0 [expr {$rail + 0.465}]
    replica_rect viali 1.2 [expr {$rail + 0.215}] 8.8 [expr {$rail + 0.385}]

    # Devices
    # Trip gate under RBL, the two driver stages under the RWL strap on the right.
    replica_fet nfet MNT 0.42 2.475 1.6
    replica_fet pfet MPT 2.0 2.475 4.2
    replica_fet nfet MNW1 0.84 5.6 1.6
    replica_fet pfet MPW1 0.84 5.6 4.2
    replica_fet nfet MNW2 1.0 7.3 1.6
    replica_fet pfet MPW2 4.0 7.3 4.2

    # Trip gate
    # Sources on the right contacts, TRIP on the left ones
    replica_rect poly 2.765 2.0 2.915 4.2
    replica_rect locali 2.975 0.8 3.145 1.6
    replica_rect locali 2.975 6.2 3.145 [expr {$rail + 0.2}]
    replica_rect locali 2.535 2.0 2.705 4.2

    # RBL onto the gate
    replica_rect poly 2.765 3.135 3.165 3.465
    replica_rect locali 2.915 3.135 3.085 3.465
    replica_rect polycont 2.915 3.215 3.085 3.385
    replica_rect viali 2.915 3.215 3.085 3.385
    replica_rect metal1 2.84 3.11 3.16 3.49
    replica_rect via1 2.87 3.17 3.13 3.43
    replica_rect metal2 2.8 3.08 3.2 $height

    # TRIP out to the bottom edge
    replica_rect viali 2.535 2.55 2.705 2.72
    replica_rect metal1 1.75 2.45 2.765 2.82
    replica_rect via1 1.82 2.505 2.08 2.765
    replica_rect metal2 1.75 0 2.15 2.85

    # First driver stage
    # WLD_FAR comes up from the bottom edge onto its gate, and rwl_n leaves on the right
    # contacts, which are the drains.
    replica_rect poly 5.89 2.44 6.04 4.2
    replica_rect locali 5.66 0.8 5.83 1.6
    replica_rect locali 5.66 5.04 5.83 [expr {$rail + 0.2}]
    replica_rect locali 6.1 2.44 6.27 4.2
    replica_rect poly 5.62 3.135 6.04 3.465
    replica_rect locali 5.7 3.135 5.87 3.465
    replica_rect polycont 5.7 3.215 5.87 3.385
    replica_rect viali 5.7 3.215 5.87 3.385
    replica_rect metal1 5.625 3.11 5.945 3.49
    replica_rect via1 5.655 3.17 5.915 3.43
    replica_rect metal2 5.585 0 5.985 3.515

    # Second driver stage
    replica_rect poly 7.59 2.6 7.74 4.2
    replica_rect locali 7.36 0.8 7.53 1.6
    replica_rect locali 7.36 8.2 7.53 [expr {$rail + 0.2}]
    replica_rect locali 7.8 2.6 7.97 4.2
    replica_rect poly 7.32 3.135 7.74 3.465
    replica_rect locali 7.4 3.135 7.57 3.465
    replica_rect polycont 7.4 3.215 7.57 3.385
    replica_rect locali 6.1 3.215 7.57 3.385

    # RWL up onto the strap
    replica_rect viali 7.8 3.595 7.97 3.765
    replica_rect metal1 7.77 3.49 8.19 3.87
    replica_rect via1 7.87 3.55 8.13 3.81
    replica_rect metal2 7.6 3.4 8.4 $height

    # Rails
    replica_rect metal1 0 0.4 10.0 1.0
    replica_rect metal1 0 $rail 10.0 [expr {$rail + 0.6}]

    # Ports
    replica_pin VSS metal1 0 0.4 10.0 1.0
    replica_pin VDD metal1 0 $rail 10.0 [expr {$rail + 0.6}]
    replica_pin WLD_FAR metal2 5.585 0 5.985 3.515
    replica_pin TRIP metal2 1.75 0 2.15 2.85
    replica_pin RBL metal2 2.8 3.08 3.2 $height
    replica_pin RWL metal2 7.6 3.4 8.4 $height

    select top cell
}

# BLOCKS
precharge
replica_array $on_cells
replica_periphery

# FLOORPLAN
# From the bottom: periphery, array, precharge. As in the data column, the 1.5 um gaps keep
# the periphery n-wells 4.5 um from the deep n-well edge.
set gap 1.5
set periphery_height [replica_height replica_periphery]
set array_height [replica_height replica_array]
set precharge_height [replica_height precharge]
set array_y [expr {$periphery_height + $gap}]
set precharge_y [expr {$array_y + $array_height + $gap}]
set top [expr {$precharge_y + $precharge_height}]

load replica -silent
replica_place replica_periphery periphery 0
replica_place replica_array array $array_y
replica_place precharge pre $precharge_y

# BITLINES
# RBL runs from the trip gate to the top, RBLB only over the array and the precharge.
replica_rect metal2 2.8 3.08 3.2 $top
replica_rect metal2 6.8 $array_y 7.2 $top

# RWL
# One met2 strap from the second driver stage up to the wordline rail of the last on cell,
# with a via onto every on cell's rail
set first_row [expr {$array_y + 4.6 + 5.9}]
set last_rail [expr {$first_row + 5.9 * ($on_cells - 1) + 1.0}]
replica_rect metal2 7.6 3.4 8.4 [expr {$last_rail + 0.5}]
for {set row 0} {$row < $on_cells} {incr row} {
    set y [expr {$first_row + 5.9 * $row + 1.0}]
    replica_rect via1 7.87 [expr {$y + 0.12}] 8.13 [expr {$y + 0.38}]
}

# SUPPLY STRAPS
# met3 over the whole column: VSS on the left, VDD on the right, VPW down the middle of the
# array, each met1 rail of its net dropped onto its strap.
replica_rect metal3 0.2 0 1.2 $top
replica_rect metal3 8.8 0 9.8 $top
replica_rect metal3 4.5 $array_y 5.5 [expr {$array_y + $array_height}]

set rails [list VSS 0.4 1.0 VDD [expr {$periphery_height - 1.1}] [expr {$periphery_height - 0.5}]]
foreach {y0 y1} {3.55 4.1 111.3 111.85} {
    lappend rails VDD [expr {$array_y + $y0}] [expr {$array_y + $y1}]
}
for {set row 0} {$row < 18} {incr row} {
    set y [expr {$array_y + 4.6 + 5.9 * $row}]
    lappend rails VSS $y [expr {$y + 0.5}]
    lappend rails VPW [expr {$y + 2.95}] [expr {$y + 3.45}]
    lappend rails VDD [expr {$y + 5.1}] [expr {$y + 5.6}]
}
lappend rails VDD [expr {$precharge_y + 0.4}] [expr {$precharge_y + 1.0}]

set straps {VSS {0.2 1.2} VDD {8.8 9.8} VPW {4.5 5.5}}
foreach {net y0 y1} $rails {
    lassign [dict get $straps $net] x0 x1
    replica_stack $x0 $x1 $y0 $y1
}

# PORTS
replica_pin WLD_FAR metal2 5.585 0 5.985 0.5
replica_pin TRIP metal2 1.75 0 2.15 0.5
set y [expr {$precharge_y + 3.4}]
replica_pin PCH_N metal1 1.6 $y 2.4 [expr {$y + 0.5}]
replica_pin VSS metal3 0.2 0 1.2 $top
replica_pin VDD metal3 8.8 0 9.8 $top
replica_pin VPW metal3 4.5 $array_y 5.5 [expr {$array_y + $array_height}]

# INNER NETS
# Named for probes in the benches
replica_rect metal2 2.8 $array_y 3.2 [expr {$array_y + 0.5}]
label RBL FreeSans 0.1um 0 0 0 c metal2
replica_rect metal2 6.8 $array_y 7.2 [expr {$array_y + 0.5}]
label RBLB FreeSans 0.1um 0 0 0 c metal2
replica_rect metal2 7.6 3.4 8.4 3.9
label RWL FreeSans 0.1um 0 0 0 c metal2

# EDGE DUMMY NODES
# As in the data column, labels give the dummies' storage nodes the names that the benches set.
foreach {name row} {xdummy_bottom 0 xdummy_top 17} {
    set y [expr {$array_y + 4.6 + 5.9 * $row}]
    foreach {node x0 x1} {q 3.5 3.9 qb 6.1 6.5} {
        replica_rect locali $x0 [expr {$y + 2.22}] $x1 [expr {$y + 2.53}]
        label ${name}_$node FreeSans 0.1um 0 0 0 c locali
    }
}

# OUTPUT
select top cell
puts "replica: [format %.2f [expr {10.0 * $top}]] um2, 10.0 x [format %.2f $top] um"
gds write build/gds/replica.gds
quit -noprompt
