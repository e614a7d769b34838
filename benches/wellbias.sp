wellbias: p-well bias start-up, write burst and shutdown

.include $ROOT/netlist/pwell_load.spice

* SUPPLIES
* The generator has its own source so that its current is read alone.
vsupply vdd 0 {vdd}
vgenerator vdd_generator 0 {vdd}

* ENABLE
* Rises at 0.2 us and falls at 6 us, through 1 kOhm with 2 ns edges.
venable enable_drive 0 pwl(0 0 0.2u 0 0.202u {vdd} 6u {vdd} 6.002u 0)
renable enable_drive enable 1k

* GENERATOR AND ARRAY WELL
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load

* COLUMN DIFFUSIONS
* Each bitline carries 18 access drains of 0.55 x 0.29 um (2.87 um2, perimeter 30.2 um), here
* the junctions of one off NMOS, and 6 fF of wire, driven through 2 kOhm like a write driver
* or precharge device. Sixteen writes at 20 MHz from 4.5 us alternate the words, so the true
* and complement bitlines fall in turn for 25 ns each.
vtrue true_drive 0 pulse({vdd} 0 4.5u 0.5n 0.5n 24.5n 100n 8)
vcomplement complement_drive 0 pulse({vdd} 0 4.55u 0.5n 0.5n 24.5n 100n 8)
rbl0 true_drive bl0 2k
cbl0 bl0 0 6f
xdrain_bl0 bl0 0 bl0 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl1 true_drive bl1 2k
cbl1 bl1 0 6f
xdrain_bl1 bl1 0 bl1 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl2 true_drive bl2 2k
cbl2 bl2 0 6f
xdrain_bl2 bl2 0 bl2 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl3 true_drive bl3 2k
cbl3 bl3 0 6f
xdrain_bl3 bl3 0 bl3 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl4 true_drive bl4 2k
cbl4 bl4 0 6f
xdrain_bl4 bl4 0 bl4 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl5 true_drive bl5 2k
cbl5 bl5 0 6f
xdrain_bl5 bl5 0 bl5 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl6 true_drive bl6 2k
cbl6 bl6 0 6f
xdrain_bl6 bl6 0 bl6 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl7 true_drive bl7 2k
cbl7 bl7 0 6f
xdrain_bl7 bl7 0 bl7 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl8 true_drive bl8 2k
cbl8 bl8 0 6f
xdrain_bl8 bl8 0 bl8 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl9 true_drive bl9 2k
cbl9 bl9 0 6f
xdrain_bl9 bl9 0 bl9 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl10 true_drive bl10 2k
cbl10 bl10 0 6f
xdrain_bl10 bl10 0 bl10 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl11 true_drive bl11 2k
cbl11 bl11 0 6f
xdrain_bl11 bl11 0 bl11 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl12 true_drive bl12 2k
cbl12 bl12 0 6f
xdrain_bl12 bl12 0 bl12 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl13 true_drive bl13 2k
cbl13 bl13 0 6f
xdrain_bl13 bl13 0 bl13 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl14 true_drive bl14 2k
cbl14 bl14 0 6f
xdrain_bl14 bl14 0 bl14 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rbl15 true_drive bl15 2k
cbl15 bl15 0 6f
xdrain_bl15 bl15 0 bl15 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb0 complement_drive blb0 2k
cblb0 blb0 0 6f
xdrain_blb0 blb0 0 blb0 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb1 complement_drive blb1 2k
cblb1 blb1 0 6f
xdrain_blb1 blb1 0 blb1 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb2 complement_drive blb2 2k
cblb2 blb2 0 6f
xdrain_blb2 blb2 0 blb2 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb3 complement_drive blb3 2k
cblb3 blb3 0 6f
xdrain_blb3 blb3 0 blb3 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb4 complement_drive blb4 2k
cblb4 blb4 0 6f
xdrain_blb4 blb4 0 blb4 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb5 complement_drive blb5 2k
cblb5 blb5 0 6f
xdrain_blb5 blb5 0 blb5 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb6 complement_drive blb6 2k
cblb6 blb6 0 6f
xdrain_blb6 blb6 0 blb6 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb7 complement_drive blb7 2k
cblb7 blb7 0 6f
xdrain_blb7 blb7 0 blb7 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb8 complement_drive blb8 2k
cblb8 blb8 0 6f
xdrain_blb8 blb8 0 blb8 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb9 complement_drive blb9 2k
cblb9 blb9 0 6f
xdrain_blb9 blb9 0 blb9 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb10 complement_drive blb10 2k
cblb10 blb10 0 6f
xdrain_blb10 blb10 0 blb10 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb11 complement_drive blb11 2k
cblb11 blb11 0 6f
xdrain_blb11 blb11 0 blb11 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb12 complement_drive blb12 2k
cblb12 blb12 0 6f
xdrain_blb12 blb12 0 blb12 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb13 complement_drive blb13 2k
cblb13 blb13 0 6f
xdrain_blb13 blb13 0 blb13 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb14 complement_drive blb14 2k
cblb14 blb14 0 6f
xdrain_blb14 blb14 0 blb14 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1
rblb15 complement_drive blb15 2k
cblb15 blb15 0 6f
xdrain_blb15 blb15 0 blb15 vpw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=1.435 ad=1.435 ps=15.1 pd=15.1

.control
save v(vpw) v(enable) v(vdd) i(vgenerator)
tran 2n 6.5u 0 10n

* CHECKS
* A figure is printed only when the run and every measure completed and the enabled bias
* is at least 50 mV, so that a generator that never starts cannot pass.
let complete = time[length(time) - 1] ge 6.49u
let half = v(vdd)[0] / 2
meas tran edge when v(enable)=$&half rise=1
meas tran settled avg v(vpw) from=4.0u to=4.5u
meas tran supply_current avg i(vgenerator) from=4.0u to=4.5u
meas tran highest max v(vpw) from=0 to=6.5u
meas tran peak max v(vpw) from=0.2u to=4.5u
meas tran released find v(vpw) at=6.5u
let measured = 0
if complete
  let measured = (edge gt 0.19u) * (edge lt 0.25u) * (settled ge 0.05) * (released lt 0.02)
end

* START-UP
* Start-up ends at the last sample outside 8 mV of the settled bias.
let window = (time gt edge) * (time lt 4.5u)
let outside = window * (abs(v(vpw) - settled) gt 0.008)
let entered = vecmax(time * outside)
let start_us = (entered - edge) * 1e6
let overshoot_mv = (peak - settled) * 1000
let overshoot_mv = overshoot_mv * (overshoot_mv gt 0)
let fbb_max_mv = highest * 1000
let fbb_settled_mv = settled * 1000
let i_bias_ua = -supply_current * 1e6

if measured * (entered gt edge)
  echo "fbb_max_mv = $&fbb_max_mv"
  echo "t_start_us = $&start_us"
  echo "overshoot_mv = $&overshoot_mv"
  echo "fbb_settled_mv = $&fbb_settled_mv"
  echo "i_bias_ua = $&i_bias_ua"
else
  echo "wellbias: run void, a measure failed or the enabled bias is under 50 mV"
end
rusage totcputime
.endc
.end
