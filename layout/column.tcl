set here [file dirname [info script]]
foreach block {bitcell precharge wdrv senseamp} {
    source [file join $here $block.tcl]
}
drc off

proc column_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc column_pin {name layer x0 y0 x1 y1} {
    column_rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc column_place {cell name y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 ${y}um
    identify $name
}

proc column_height {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [expr {($y1 - $y0) * [cif scale out]}]
}

# Drop a via1 and via2 stack from a met1 rail onto a met3 strap.
proc column_stack {x0 x1 y0 y1} {
    column_rect metal2 $x0 $y0 $x1 $y1
    column_rect via1 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
    column_rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.06}] [expr {$x1 - 0.1}] [expr {$y1 - 0.06}]
}

# BLOCKS
foreach block {senseamp wdrv precharge column_array} {
    $block
}

# SENSE AMPLIFIER RAILS AND PINS
# Its two VDD and two VSS rails meet only on the column's straps. Their rows move with the
# latch's finger width, so the amplifier's script lists them as it draws them.
set senseamp_rails $senseamp::rails
set senseamp_pins $senseamp::ports

# FLOORPLAN
# From the bottom: sense amplifier, write driver, array, precharge. The 1.5 um gaps keep the
# periphery n-wells 4.5 um from the deep n-well edge (nwell.7), counting the array's own
# 3.0 um clear band.
set gap 1.5
set sense_height [column_height senseamp]
set write_height [column_height wdrv]
set array_height [column_height column_array]
set precharge_height [column_height precharge]
set write_y $sense_height
set array_y [expr {$write_y + $write_height + $gap}]
set precharge_y [expr {$array_y + $array_height + $gap}]
set top [expr {$precharge_y + $precharge_height}]

load column -silent
column_place senseamp sa 0
column_place wdrv wdrv $write_y
column_place column_array array $array_y
column_place precharge pre $precharge_y

# BITLINES
# One straight met2 run each, mirror images about x = 5.0, across both gaps.
set bitline_bottom [expr {$sense_height - 0.5}]
column_rect metal2 2.8 $bitline_bottom 3.2 $top
column_rect metal2 6.8 $bitline_bottom 7.2 $top

# SUPPLY STRAPS
# met3 over the whole column: VSS on the left, VDD on the right, VPW down the middle of the
# array, each met1 rail of its net dropped onto its strap.
column_rect metal3 0.2 0 1.2 $top
column_rect metal3 8.8 0 9.8 $top
column_rect metal3 4.5 $array_y 5.5 [expr {$array_y + $array_height}]

# Rails of each block, as block-relative y ranges of met1 spanning the column.
set rails [list]
foreach {net y0 y1} $senseamp_rails {
    lappend rails $net [expr {$y0}] [expr {$y1}]
}
foreach {net y0 y1} {VSS 0.4 1.0 VDD 7.1 7.7} {
    lappend rails $net [expr {$write_y + $y0}] [expr {$write_y + $y1}]
}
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
    column_stack $x0 $x1 $y0 $y1
}

# PORTS
# Each label sits on a patch of its own metal in this cell, over the block's pin.
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$array_y + 4.6 + 5.9 * ($row + 1) + 1.0}]
    column_pin WL$row metal1 1.6 $y 2.4 [expr {$y + 0.5}]
}
set y [expr {$precharge_y + 3.4}]
column_pin PCH_N metal1 1.6 $y 2.4 [expr {$y + 0.5}]
set y [expr {$write_y + 4.05}]
column_pin WEN metal1 1.6 $y 2.4 [expr {$y + 0.5}]
set y [expr {$write_y + 1.6}]
column_pin D metal1 8.0 $y 8.6 [expr {$y + 0.3}]
foreach {name layer x0 y0 x1 y1} $senseamp_pins {
    column_pin $name $layer $x0 $y0 $x1 $y1
}
set y [expr {$array_y - $gap}]
column_pin BL metal2 2.8 $y 3.2 $array_y
column_pin BLB metal2 6.8 $y 7.2 $array_y
column_pin VSS metal3 0.2 0 1.2 $top
column_pin VDD metal3 8.8 0 9.8 $top
column_pin VPW metal3 4.5 $array_y 5.5 [expr {$array_y + $array_height}]

# EDGE DUMMY NODES
# LVS cannot tell the two dummies apart, so their storage nodes would come out of the
# extraction with made-up names. Labels give them the names that the benches set.
foreach {name row} {xdummy_bottom 0 xdummy_top 17} {
    set y [expr {$array_y + 4.6 + 5.9 * $row}]
    foreach {node x0 x1} {q 3.5 3.9 qb 6.1 6.5} {
        column_rect locali $x0 [expr {$y + 2.22}] $x1 [expr {$y + 2.53}]
        label ${name}_$node FreeSans 0.1um 0 0 0 c locali
    }
}

# OUTPUT
select top cell
puts "column: [format %.2f [expr {10.0 * $top}]] um2, 10.0 x [format %.2f $top] um"
gds write build/gds/column.gds
quit -noprompt
