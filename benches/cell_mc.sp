cell_mc: bitcell read butterfly, write trip and p-well bias

.include $ROOT/netlist/pwell_load.spice

* SUPPLY AND WELL BIAS
* The cell's p-well is held by the generator with the whole array's well load on it.
vsupply vdd 0 {vdd}
vgenerator vdd_generator 0 {vdd}
venable enable 0 {vdd}
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load

* BITLINES AND WORDLINE
* Both bitlines start low and rise, then BL ramps down, returns, and BLB ramps down.
vbl bl_drive 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 260n 0 270n 0 280n {vdd} 300n {vdd} 500n {vdd})
vblb blb_drive 0 dc {vdd} pwl(0 0 10n 0 12n {vdd} 300n {vdd} 500n 0)
rbl bl_drive bl 50
rblb blb_drive blb 50
vwordline wl_drive 0 {vdd}
rwordline wl_drive wl 50

* CELL
xcell bl blb wl vdd 0 vpw bitcell

* LOOP BREAK
* Each storage node can be forced to the other node less the diagonal offset, through a
* resistor that is switched between 1 mOhm and 1 TOhm by alter in the control section.
vdiagonal diagonal 0 0
eforce_q force_q 0 xcell.qb diagonal 1
einvert antidiagonal 0 diagonal 0 -1
eforce_qb force_qb 0 xcell.q antidiagonal 1
rforce_q force_q xcell.q 1e12
rforce_qb force_qb xcell.qb 1e12

.control
save v(xcell.q) v(xcell.qb) v(diagonal) v(bl) v(blb) v(vpw)

* BUTTERFLY AND WRITE TRIP
.include $ROOT/benches/cell_margins.ctl

* WELL BIAS
let vpw_start = 1000 * v(vpw)[0]
echo "vpw_mv = $&vpw_start"
print dc2.lobe_one dc2.lobe_zero trip_zero trip_one flip_zero flip_one
rusage totcputime
.endc
.end
