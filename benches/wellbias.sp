wellbias: p-well bias start-up, write burst and shutdown

.include $ROOT/netlist/pwell_load.spice

* SUPPLIES
* The generator has its own source so that its current is read alone.
vsupply vdd 0 {vdd}
vgenerator vdd_generator 0 {vdd}

* ENABLE
* Rises at 1 us and falls at 11 us, through 1 kOhm with 2 ns edges.
venable enable_drive 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0)
renable enable_drive enable 1k

* GENERATOR AND ARRAY WELL
xgenerator enable vpw vdd_generator 0 wellbias
xwell vpw vdd 0 pwell_load

* COLUMN DIFFUSIONS
* Each bitline carries 18 access drains of 0.42 x 0.29 um (2.19 um2, perimeter 25.6 um)
* and 6 fF of wire, driven through 2 kOhm like a write driver or precharge device.
* Alternate words are written, so the true and complement bitlines fall in turn.
vtrue true_drive 0 pwl(0 {vdd} 9.0050u {vdd} 9.0055u 0 9.0300u 0 9.0305u {vdd} 9.1050u {vdd} 9.1055u 0 9.1300u 0 9.1305u {vdd} 9.2050u {vdd} 9.2055u 0 9.2300u 0 9.2305u {vdd} 9.3050u {vdd} 9.3055u 0 9.3300u 0 9.3305u {vdd} 9.4050u {vdd} 9.4055u 0 9.4300u 0 9.4305u {vdd} 9.5050u {vdd} 9.5055u 0 9.5300u 0 9.5305u {vdd} 9.6050u {vdd} 9.6055u 0 9.6300u 0 9.6305u {vdd} 9.7050u {vdd} 9.7055u 0 9.7300u 0 9.7305u {vdd})
vcomplement complement_drive 0 pwl(0 {vdd} 9.0550u {vdd} 9.0555u 0 9.0800u 0 9.0805u {vdd} 9.1550u {vdd} 9.1555u 0 9.1800u 0 9.1805u {vdd} 9.2550u {vdd} 9.2555u 0 9.2800u 0 9.2805u {vdd} 9.3550u {vdd} 9.3555u 0 9.3800u 0 9.3805u {vdd} 9.4550u {vdd} 9.4555u 0 9.4800u 0 9.4805u {vdd} 9.5550u {vdd} 9.5555u 0 9.5800u 0 9.5805u {vdd} 9.6550u {vdd} 9.6555u 0 9.6800u 0 9.6805u {vdd} 9.7550u {vdd} 9.7555u 0 9.7800u 0 9.7805u {vdd})
rbl0 true_drive bl0 2k
cbl0 bl0 0 6f
xdrain_bl0 vpw bl0 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl1 true_drive bl1 2k
cbl1 bl1 0 6f
xdrain_bl1 vpw bl1 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl2 true_drive bl2 2k
cbl2 bl2 0 6f
xdrain_bl2 vpw bl2 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl3 true_drive bl3 2k
cbl3 bl3 0 6f
xdrain_bl3 vpw bl3 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl4 true_drive bl4 2k
cbl4 bl4 0 6f
xdrain_bl4 vpw bl4 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl5 true_drive bl5 2k
cbl5 bl5 0 6f
xdrain_bl5 vpw bl5 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl6 true_drive bl6 2k
cbl6 bl6 0 6f
xdrain_bl6 vpw bl6 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl7 true_drive bl7 2k
cbl7 bl7 0 6f
xdrain_bl7 vpw bl7 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl8 true_drive bl8 2k
cbl8 bl8 0 6f
xdrain_bl8 vpw bl8 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl9 true_drive bl9 2k
cbl9 bl9 0 6f
xdrain_bl9 vpw bl9 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl10 true_drive bl10 2k
cbl10 bl10 0 6f
xdrain_bl10 vpw bl10 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl11 true_drive bl11 2k
cbl11 bl11 0 6f
xdrain_bl11 vpw bl11 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl12 true_drive bl12 2k
cbl12 bl12 0 6f
xdrain_bl12 vpw bl12 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl13 true_drive bl13 2k
cbl13 bl13 0 6f
xdrain_bl13 vpw bl13 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl14 true_drive bl14 2k
cbl14 bl14 0 6f
xdrain_bl14 vpw bl14 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rbl15 true_drive bl15 2k
cbl15 bl15 0 6f
xdrain_bl15 vpw bl15 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb0 complement_drive blb0 2k
cblb0 blb0 0 6f
xdrain_blb0 vpw blb0 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb1 complement_drive blb1 2k
cblb1 blb1 0 6f
xdrain_blb1 vpw blb1 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb2 complement_drive blb2 2k
cblb2 blb2 0 6f
xdrain_blb2 vpw blb2 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb3 complement_drive blb3 2k
cblb3 blb3 0 6f
xdrain_blb3 vpw blb3 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb4 complement_drive blb4 2k
cblb4 blb4 0 6f
xdrain_blb4 vpw blb4 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb5 complement_drive blb5 2k
cblb5 blb5 0 6f
xdrain_blb5 vpw blb5 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb6 complement_drive blb6 2k
cblb6 blb6 0 6f
xdrain_blb6 vpw blb6 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb7 complement_drive blb7 2k
cblb7 blb7 0 6f
xdrain_blb7 vpw blb7 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb8 complement_drive blb8 2k
cblb8 blb8 0 6f
xdrain_blb8 vpw blb8 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb9 complement_drive blb9 2k
cblb9 blb9 0 6f
xdrain_blb9 vpw blb9 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb10 complement_drive blb10 2k
cblb10 blb10 0 6f
xdrain_blb10 vpw blb10 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb11 complement_drive blb11 2k
cblb11 blb11 0 6f
xdrain_blb11 vpw blb11 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb12 complement_drive blb12 2k
cblb12 blb12 0 6f
xdrain_blb12 vpw blb12 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb13 complement_drive blb13 2k
cblb13 blb13 0 6f
xdrain_blb13 vpw blb13 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb14 complement_drive blb14 2k
cblb14 blb14 0 6f
xdrain_blb14 vpw blb14 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6
rblb15 complement_drive blb15 2k
cblb15 blb15 0 6f
xdrain_blb15 vpw blb15 sky130_fd_pr__diode_pw2nd_05v5 area=2.19 perim=25.6

.control
save v(vpw) v(enable) i(vgenerator)
tran 2n 12u 0 20n

* CHECKS
* Every figure starts invalid and is printed only if the run and each measure complete.
let complete = time[length(time) - 1] ge 11.99u
let edge = -1
meas tran edge when v(enable)=0.5*vdd rise=1
let edge_valid = (edge gt 0.99u) * (edge lt 1.1u)

* SETTLED BIAS
let window = (time ge 8.5u) * (time le 9u)
let samples = sum(window)
let settled = sum(v(vpw) * window) / max(samples, 1)
let current = -sum(i(vgenerator) * window) / max(samples, 1)
let step_valid = (samples ge 5) * (settled ge 0.05)

* START-UP
let startup = (time gt edge) * (time lt 9u)
let outside = startup * (abs(v(vpw) - settled) gt 0.008)
let entered = vecmax(time * outside)
let start_time = (entered - edge) * 1e6
let overshoot = vecmax(startup * (v(vpw) - settled)) * 1000
let overshoot = overshoot * (overshoot gt 0)
let highest = vecmax(v(vpw)) * 1000
let settled_mv = settled * 1000
let current_ua = current * 1e6

if complete * edge_valid * step_valid * (entered gt edge)
  echo "fbb_max_mv = $&highest"
  echo "t_start_us = $&start_time"
  echo "overshoot_mv = $&overshoot"
  echo "fbb_settled_mv = $&settled_mv"
  echo "i_bias_ua = $&current_ua"
end
rusage totcputime
.endc
.end
