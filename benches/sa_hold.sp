sa_hold: output latch and sense nodes held through a bitline at 0 V, on the column

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/enable_load.spice
.include $ROOT/netlist/pwell_load.spice

* SUPPLY
vsupply vdd 0 {vdd}

* WELL BIAS
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
xgenerator enable vpw vdd 0 wellbias
xwell vpw vdd 0 pwell_load

* COLUMN
* Precharge off, write driver off and every wordline low. The bitlines are forced through
* 1 kOhm: read 1, then BL at 0 V for 30 ns with REN and SAE low; read 0, then BLB at 0 V for
* 30 ns. REN falls while SAE is high and SAE falls after it, as in a read cycle.
vbl bl_drive 0 dc {vdd} pwl(0 {vdd} 5n {vdd} 5.2n 0 35n 0 35.2n {vdd}
+ 40.2n {vdd} 40.6n {vdd - 0.2} 42n {vdd - 0.2} 42.3n {vdd})
vblb blb_drive 0 dc {vdd} pwl(0 {vdd} 0.2n {vdd} 0.6n {vdd - 0.2} 2n {vdd - 0.2} 2.3n {vdd}
+ 45n {vdd} 45.2n 0 75n 0 75.2n {vdd})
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
* Through 1 kOhm with 200 ps edges into the decode
vsae sae_drive 0 dc 0 pwl(0 0 0.95n 0 1.15n {vdd} 2.95n {vdd} 3.15n 0
+ 40.95n 0 41.15n {vdd} 42.95n {vdd} 43.15n 0)
vren ren_drive 0 dc 0 pwl(0 0 0.05n 0 0.25n {vdd} 1.45n {vdd} 1.65n 0
+ 39.95n 0 40.15n {vdd} 41.45n {vdd} 41.65n 0)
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
save v(vdd) v(q) v(xcolumn.xsa.sn) v(xcolumn.xsa.snb)
tran 10p 80n

* CHECKS
* Each level starts from a sentinel of -1 V, so a measure that did not run reads as an error; a
* level at 0 V may read a few microvolts below zero.
let q_read_one = -1
let q_hold_one = -1
let q_read_zero = -1
let q_hold_zero = -1
let sense_low = -1
let sense_low_b = -1
meas tran q_read_one find v(q) at=4.5n
meas tran q_hold_one find v(q) at=38n
meas tran q_read_zero find v(q) at=44.5n
meas tran q_hold_zero find v(q) at=78n
meas tran sense_low min v(xcolumn.xsa.sn) from=4.5n to=38n
meas tran sense_low_b min v(xcolumn.xsa.snb) from=44.5n to=78n
let top = v(vdd)[0]
let high = 0.8 * top
let low = 0.2 * top
let wrong_one = (q_read_one lt high) + (q_hold_one lt high)
let wrong_zero = (q_read_zero gt low) + (q_hold_zero gt low)
let missing = (q_read_one lt -0.5) + (q_hold_one lt -0.5) + (q_read_zero lt -0.5) + (q_hold_zero lt -0.5)
let hold_errors = wrong_one + wrong_zero + missing + (sense_low lt high) + (sense_low_b lt high)
let droop = sense_low
if sense_low_b lt sense_low
  let droop = sense_low_b
end
let hold_droop_mv = 1000 * (top - droop)
echo "hold_errors = $&hold_errors"
echo "hold_droop_mv = $&hold_droop_mv"
.endc

.end
