* Included by cell_mc and the model bench, so that both measure alike. Run no dc analysis
* before this one, since the butterfly reads its first sweep as dc1.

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
* A model bench sample run sets read_only, since it takes the read margin alone.
if $?read_only
  echo "write trip not run"
else
tran 0.5n 500n 0 0.5n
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
if written * (trip_zero gt 0) * (trip_one gt 0)
  echo "write_margin_mv = $&write_margin"
end
end
