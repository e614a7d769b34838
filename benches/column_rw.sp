column_rw: one column writes 0 and 1 into its far cell and reads each back

.include $ROOT/netlist/column.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/enable_load.spice
.include $ROOT/netlist/pwell_load.spice

* SUPPLY
vsupply vdd 0 {vdd}

* WELL BIAS
* The generator on the whole array's well load, enabled from the start through 1 kOhm.
venable enable_drive 0 {vdd}
renable enable_drive enable 1k
xgenerator enable vpw vdd 0 wellbias
xwell vpw vdd 0 pwell_load

* TIMING
* Every control goes through 1 kOhm with 200 ps edges into the cell that drives it in the macro.
* Each 20 ns cycle turns precharge off at 0, raises the wordline 0.3 ns later and lowers it
* at 2.3 ns for a write (a 2 ns wordline) and at 4.3 ns for a read, whose sense enable
* rises at 2.8 ns. Precharge returns 0.5 ns after the wordline falls. Cycles: write 0 at
* 10 ns, read at 30 ns, write 1 at 50 ns, read at 70 ns.
vprecharge pch_drive 0 pwl(0 0 10n 0 10.2n {vdd} 12.8n {vdd} 13n 0 30n 0 30.2n {vdd} 34.8n {vdd} 35n 0
+ 50n 0 50.2n {vdd} 52.8n {vdd} 53n 0 70n 0 70.2n {vdd} 74.8n {vdd} 75n 0)
vwordline wl_drive 0 pwl(0 0 10.3n 0 10.5n {vdd} 12.3n {vdd} 12.5n 0 30.3n 0 30.5n {vdd} 34.3n {vdd} 34.5n 0
+ 50.3n 0 50.5n {vdd} 52.3n {vdd} 52.5n 0 70.3n 0 70.5n {vdd} 74.3n {vdd} 74.5n 0)
vwrite wen_drive 0 pwl(0 0 10.3n 0 10.5n {vdd} 12.3n {vdd} 12.5n 0 50.3n 0 50.5n {vdd} 52.3n {vdd} 52.5n 0)
vread ren_drive 0 pwl(0 0 30.3n 0 30.5n {vdd} 34.3n {vdd} 34.5n 0 70.3n 0 70.5n {vdd} 74.3n {vdd} 74.5n 0)
vsense sae_drive 0 pwl(0 0 32.8n 0 33n {vdd} 34.3n {vdd} 34.5n 0 72.8n 0 73n {vdd} 74.3n {vdd} 74.5n 0)
vdata d_drive 0 pwl(0 0 40n 0 40.2n {vdd})
rprecharge pch_drive pch_in 1k
rwordline wl_drive wl_in 1k
rwrite wen_drive wen_in 1k
rread ren_drive ren_in 1k
rsense sae_drive sae_in 1k
rdata d_drive d_in 1k

* DRIVERS
* buf_4 for the lines that span 16 columns in the macro, buf_2 for the wordline and data
xpch_driver pch_in 0 0 vdd vdd pch_n sky130_fd_sc_hd__buf_4
xwl_driver wl_in 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xwen_driver wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_4
xd_driver d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* SENSE ENABLE LINES
* The decode and its lines across 16 columns (enable_lines), with the drawn column on the far
* tap and column 14's gates and wiring on the one before it
xlines ren_in sae_in iso_n_14 keep_n_14 tail_n_14 iso_n_15 keep_n_15 tail_n_15 vdd 0 enable_lines
xload14 iso_n_14 keep_n_14 tail_n_14 vdd 0 enable_load

* IDLE WORDLINES
* held low by one driver through 100 ohm each
vidle idle_drive 0 0
xidle_driver idle_drive 0 0 vdd vdd idle sky130_fd_sc_hd__buf_4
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

* COLUMN
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n d wen
+ iso_n_15 keep_n_15 tail_n_15 q bl blb vdd 0 vpw column
xload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1

* INITIAL STATE
* The far cell holds 1 and the output latch 1, so the first write and read each flip them.
* The other cells hold alternate data.
.nodeset v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell0.q)=0 v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell2.q)=0
+ v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell4.q)=0 v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell6.q)=0
+ v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell8.q)=0 v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell10.q)=0
+ v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell12.q)=0 v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell14.q)=0
+ v(xcolumn.xdummy_top.q)=0 v(xcolumn.xdummy_bottom.q)=0 v(q)={vdd}

.control
save v(vdd) v(q) v(vpw) v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)
tran 20p 90n

* CHECKS
* The cell after each write and Q after each read, as logic levels. Every level starts from a
* sentinel of -1 V, so a measure that did not run counts as an error; a level at 0 V may read a
* few microvolts below zero.
let cell_zero = -1
let q_zero = -1
let cell_one = -1
let q_one = -1
let vpw_end = -1
meas tran cell_zero find v(xcolumn.xcell15.q) at=20n
meas tran q_zero find v(q) at=40n
meas tran cell_one find v(xcolumn.xcell15.q) at=60n
meas tran q_one find v(q) at=89n
meas tran vpw_end find v(vpw) at=89n
let top = v(vdd)[0]
let low = 0.2 * top
let high = 0.8 * top
let missing = (cell_zero lt -0.5) + (q_zero lt -0.5) + (cell_one lt -0.5) + (q_one lt -0.5)
let errors = missing + (cell_zero gt low) + (q_zero gt low) + (cell_one lt high) + (q_one lt high)
let vpw_mv = 1000 * vpw_end
echo "bit_errors = $&errors"
if vpw_end gt -0.5
  echo "vpw_mv = $&vpw_mv"
end
.endc

.end
