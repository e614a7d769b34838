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

* BUTTERFLY
* Each lobe's square is half the largest gap, along a 45 degree line, between the two
* transfer curves; the sweep runs past both stable points at every supply.
alter rforce_q resistance=1e-3
dc vdiagonal -2.0 2.0 0.005
let sum_q_forced = v(xcell.q) + v(xcell.qb)
let diag = v(diagonal)
alter rforce_q resistance=1e12
alter rforce_qb resistance=1e-3
dc vdiagonal -2.0 2.0 0.005
let sum_qb_forced = v(xcell.q) + v(xcell.qb)
alter rforce_qb resistance=1e12
let points = 801
let complete = (length(dc1.sum_q_forced) eq points) * (length(sum_qb_forced) eq points)
let gap = (dc1.sum_q_forced - sum_qb_forced) / 2
let lobe_one = vecmax(gap * (dc1.diag gt 0))
let lobe_zero = vecmax(-gap * (dc1.diag lt 0))
let read_snm = 1000 * (lobe_one * (lobe_one le lobe_zero) + lobe_zero * (lobe_zero lt lobe_one))
if complete
  echo "read_snm_mv = $&read_snm"
end

* WRITE TRIP
tran 0.2n 500n 0 0.2n
let held = vecmax((v(xcell.q) lt v(xcell.qb)) * (time gt 20n) * (time lt 60n))
let trip_zero = -1
let trip_one = -1
let flip_zero = -1
let flip_one = -1
meas tran trip_zero find v(bl) when v(xcell.q)=v(xcell.qb) td=60n
meas tran flip_zero when v(xcell.q)=v(xcell.qb) td=60n
meas tran trip_one find v(blb) when v(xcell.q)=v(xcell.qb) td=300n
meas tran flip_one when v(xcell.q)=v(xcell.qb) td=300n
let written = (held eq 0) * (flip_zero gt 60n) * (flip_zero lt 270n) * (flip_one gt 300n)
let write_margin = 1000 * (trip_zero * (trip_zero le trip_one) + trip_one * (trip_one lt trip_zero))
let vpw_start = 1000 * v(vpw)[0]

if written * (trip_zero gt 0) * (trip_one gt 0)
  echo "write_margin_mv = $&write_margin"
end
echo "vpw_mv = $&vpw_start"
print dc2.lobe_one dc2.lobe_zero trip_zero trip_one flip_zero flip_one
rusage totcputime
.endc
.end
