sa_offset: sense-amplifier input offset by bisection, and output hold through writes

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BITLINE LOAD
* 60 fF a bitline: 16 pass-gate drains, 2 dummy drains, precharge, write driver and wire,
* fed through 1 kOhm so the amplifier sees a bitline, not a stiff source.
.param cbitline = 60f
.param rbitline = 1k

* SEARCH INSTANCE
* Both bitlines sit at vdd - 0.1 V plus and minus half the split, set by alter in the loop.
vbl bl_drive 0 dc {vdd - 0.1}
vblb blb_drive 0 dc {vdd - 0.1}
rbl bl_drive bl {rbitline}
rblb blb_drive blb {rbitline}
cbl bl 0 {cbitline}
cblb blb 0 {cbitline}
vsae sae_drive 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
vren ren_drive 0 dc {vdd}
xsaebuf sae_drive vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xrenbuf ren_drive vss vss vdd vdd ren sky130_fd_sc_hd__buf_2
xsa bl blb sae ren q vdd vss senseamp
xload q vss vss vdd vdd q_n sky130_fd_sc_hd__inv_1

* HOLD INSTANCE
* Read 1, then BL at 0 V for 30 ns with REN and SAE low; read 0, then BLB at 0 V for 30 ns.
* REN falls while SAE is high and SAE falls after it, as in a read cycle.
vhbl hbl_drive 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 35n 0 35.2n {vdd}
+ 40.2n {vdd} 40.6n {vdd - 0.2} 42n {vdd - 0.2} 42.3n {vdd})
vhblb hblb_drive 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 0.6n {vdd - 0.2} 2n {vdd - 0.2} 2.3n {vdd}
+ 45n {vdd} 45.2n 0 75n 0 75.2n {vdd})
rhbl hbl_drive hbl {rbitline}
rhblb hblb_drive hblb {rbitline}
chbl hbl 0 {cbitline}
chblb hblb 0 {cbitline}
vhsae hsae_drive 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0
+ 41n 0 41.1n {vdd} 43n {vdd} 43.1n 0)
vhren hren_drive 0 dc 0 pwl(0 0 0.1n 0 0.2n {vdd} 1.5n {vdd} 1.6n 0
+ 40n 0 40.1n {vdd} 41.5n {vdd} 41.6n 0)
xhsaebuf hsae_drive vss vss vdd vdd hsae sky130_fd_sc_hd__buf_2
xhrenbuf hren_drive vss vss vdd vdd hren sky130_fd_sc_hd__buf_2
xhold hbl hblb hsae hren hq vdd vss senseamp
xhload hq vss vss vdd vdd hq_n sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(q) v(xsa.sn) v(xsa.snb) v(hq) v(xhold.sn) v(xhold.snb)

* HOLD CHECK
* Each check starts from a sentinel, so a measure that did not run reads as an error.
tran 10p 80n
let q_read_one = -1
let q_hold_one = -1
let q_read_zero = -1
let q_hold_zero = -1
let sense_low = -1
meas tran q_read_one find v(hq) at=4.5n
meas tran q_hold_one find v(hq) at=38n
meas tran q_read_zero find v(hq) at=44.5n
meas tran q_hold_zero find v(hq) at=78n
meas tran sense_low min v(xhold.sn) from=4.5n to=38n
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let wrong_one = (q_read_one lt high) + (q_hold_one lt high)
let wrong_zero = (q_read_zero gt low) + (q_hold_zero gt low)
let missing = (q_read_one lt 0) + (q_hold_one lt 0) + (q_read_zero lt 0) + (q_hold_zero lt 0)
let hold_errors = wrong_one + wrong_zero + missing + (sense_low lt high)
let sense_droop = 1000 * (v(vdd)[0] - sense_low)
let common_mode = v(vdd)[0] - 0.1
set hold = "$&hold_errors"
set droop = "$&sense_droop"
set common = "$&common_mode"
destroy all

* OFFSET SEARCH
* Loop state lives in shell variables, which outlast the plots destroyed after each run. Q is
* read at the end of each run and counts only when the sense nodes have resolved and agree
* with it. Either end of the bracket that does not resolve voids the search. Inside the
* bracket a split within a millivolt of the offset can leave the latch metastable after 7 ns,
* so there the sign of the sense nodes decides the step.
set lower = -0.12
set upper = 0.12
set valid = 1
set q_at_lower = -1
set q_at_upper = -1
let step = 0
while step < 12
  if step eq 0
    let split = $lower
  end
  if step eq 1
    let split = $upper
  end
  if step > 1
    let split = ($lower + $upper) / 2
  end
  let bl_level = $common + split / 2
  let blb_level = $common - split / 2
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level
  set tried = "$&split"
  tran 10p 8n
  let last = length(v(q)) - 1
  let top = v(vdd)[last]
  let sn_end = v(xsa.sn)[last]
  let snb_end = v(xsa.snb)[last]
  let q_end = v(q)[last]
  let resolved = abs(sn_end - snb_end) gt 0.8 * top
  let q_one = q_end gt 0.8 * top
  let q_zero = q_end lt 0.2 * top
  let agree = q_one * (sn_end gt snb_end) + q_zero * (sn_end lt snb_end)
  if (step < 2) * (resolved * agree eq 0)
    set valid = 0
  end
  let q_one = (resolved * q_one) + (1 - resolved) * (sn_end gt snb_end)
  if step eq 0
    set q_at_lower = "$&q_one"
  end
  if step eq 1
    set q_at_upper = "$&q_one"
  end
  if step > 1
    if q_one
      set upper = "$tried"
    else
      set lower = "$tried"
    end
  end
  let next = step + 1
  set count = "$&next"
  destroy all
  let step = $count
end

* FIGURES
let bracket = ($q_at_lower eq 0) * ($q_at_upper eq 1) * $valid
let offset = 500 * ($lower + $upper)
if bracket
  echo "offset_mv = $&offset"
end
echo "hold_errors = $hold"
echo "hold_droop_mv = $droop"
.endc

.end
