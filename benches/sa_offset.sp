sa_offset: sense-amplifier input offset by bisection, on the column

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/enable_load.spice
.include $ROOT/netlist/pwell_load.spice

* SUPPLY
.csparam supply = {vdd}
vsupply vdd 0 {vdd}

* WELL BIAS
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
xgenerator enable vpw vdd 0 wellbias
xwell vpw vdd 0 pwell_load

* COLUMN
* Precharge off, write driver off and every wordline low, so the amplifier sees the column's
* own bitline loads and their imbalance. Both bitlines sit at vdd - 0.1 V plus and minus half
* the split, set by alter in the loop and fed through 1 kOhm.
vbl bl_drive 0 dc {vdd - 0.1}
vblb blb_drive 0 dc {vdd - 0.1}
rbl bl_drive bl 1k
rblb blb_drive blb 1k
vidle idle 0 0
vprecharge pch_drive 0 {vdd}
rprecharge pch_drive pch_n 1k
rwrite idle wen 1k
rdata idle d 1k
ridle0 idle wl0 100
ridle1 idle wl1 100
ridle2 idle wl2 100
ridle3 idle wl3 100
ridle4 idle wl4 100
ridle5 idle wl5 100
ridle6 idle wl6 100
ridle7 idle wl7 100
ridle8 idle wl8 100
ridle9 idle wl9 100
ridle10 idle wl10 100
ridle11 idle wl11 100
ridle12 idle wl12 100
ridle13 idle wl13 100
ridle14 idle wl14 100
ridle15 idle wl15 100
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n d wen
+ iso_n_15 keep_n_15 tail_n_15 q bl blb vdd 0 vpw column
xload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1

* SENSE ENABLES
* REN stays high and SAE rises at 1 ns, each through 1 kOhm with 200 ps edges into the decode.
vsae sae_drive 0 dc 0 pwl(0 0 0.95n 0 1.15n {vdd})
vren ren_drive 0 dc {vdd}
rsae sae_drive sae 1k
rren ren_drive ren 1k

* SENSE ENABLE LINES
* The decode and its lines across 16 columns (enable_lines), with the drawn column on the far
* tap and column 14's gates and wiring on the one before it
xlines ren sae iso_n_14 keep_n_14 tail_n_14 iso_n_15 keep_n_15 tail_n_15 vdd 0 enable_lines
xload14 iso_n_14 keep_n_14 tail_n_14 vdd 0 enable_load

* INITIAL STATE
* Cells hold alternate data rather than sit at their metastable point.
.nodeset v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell2.q)=0 v(xcolumn.xcell3.q)={vdd}
+ v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell6.q)=0 v(xcolumn.xcell7.q)={vdd}
+ v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell10.q)=0 v(xcolumn.xcell11.q)={vdd}
+ v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell14.q)=0 v(xcolumn.xcell15.q)={vdd}
+ v(xcolumn.xdummy_top.q)=0 v(xcolumn.xdummy_bottom.q)=0

.control
save v(vdd) v(q) v(vpw) v(xcolumn.xsa.sn) v(xcolumn.xsa.snb)

* OFFSET SEARCH
* Loop state lives in shell variables, which outlast the plots destroyed after each run. Q is
* read at the end of each run and counts only when the sense nodes have resolved and agree
* with it. Either end of the bracket that does not resolve voids the search. Inside the
* bracket a split within a millivolt of the offset can leave the latch metastable at the end,
* so there the sign of the sense nodes decides the step.
* Seven halvings of the 120 mV bracket leave 0.94 mV, against an offset sigma of about 6 mV.
set lower = -0.06
set upper = 0.06
set valid = 1
set q_at_lower = -1
set q_at_upper = -1
set bias = -1
let step = 0
while step < 9
  if step eq 0
    let split = $lower
  end
  if step eq 1
    let split = $upper
  end
  if step > 1
    let split = ($lower + $upper) / 2
  end
  let bl_level = supply - 0.1 + split / 2
  let blb_level = supply - 0.1 - split / 2
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level
  set tried = "$&split"
  * SAE rises at 1 ns and the latch resolves within about 1 ns. 4 ns at 25 ps steps gave
  * offsets within 0.25 mV of 8 ns at 10 ps on five samples at four corners, in a third of
  * the time.
  tran 25p 4n
  let last = length(v(q)) - 1
  let top = v(vdd)[last]
  let sn_end = v(xcolumn.xsa.sn)[last]
  let snb_end = v(xcolumn.xsa.snb)[last]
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
    let vpw_mv = 1000 * v(vpw)[last]
    set bias = "$&vpw_mv"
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
echo "vpw_mv = $bias"
.endc

.end
