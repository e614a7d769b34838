standby: supply current with the bias off, the clock stopped and the inputs static

.include $ROOT/build/rtl/sram_ctrl.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/pwell_load.spice
.include $ROOT/netlist/dorwell_sram.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The output loads have their own source, so vsupply carries the macro alone.
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* MACRO
xdut clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 wlen sae bias_en
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 dorwell_sram

* OUTPUT LOADS
xload0 q0 0 0 vdd_load vdd_load qload0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vdd_load vdd_load qload1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vdd_load vdd_load qload2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vdd_load vdd_load qload3 sky130_fd_sc_hd__inv_1
xload4 q4 0 0 vdd_load vdd_load qload4 sky130_fd_sc_hd__inv_1
xload5 q5 0 0 vdd_load vdd_load qload5 sky130_fd_sc_hd__inv_1
xload6 q6 0 0 vdd_load vdd_load qload6 sky130_fd_sc_hd__inv_1
xload7 q7 0 0 vdd_load vdd_load qload7 sky130_fd_sc_hd__inv_1
xload8 q8 0 0 vdd_load vdd_load qload8 sky130_fd_sc_hd__inv_1
xload9 q9 0 0 vdd_load vdd_load qload9 sky130_fd_sc_hd__inv_1
xload10 q10 0 0 vdd_load vdd_load qload10 sky130_fd_sc_hd__inv_1
xload11 q11 0 0 vdd_load vdd_load qload11 sky130_fd_sc_hd__inv_1
xload12 q12 0 0 vdd_load vdd_load qload12 sky130_fd_sc_hd__inv_1
xload13 q13 0 0 vdd_load vdd_load qload13 sky130_fd_sc_hd__inv_1
xload14 q14 0 0 vdd_load vdd_load qload14 sky130_fd_sc_hd__inv_1
xload15 q15 0 0 vdd_load vdd_load qload15 sky130_fd_sc_hd__inv_1

* INPUTS
* Every input goes through 1 kOhm. Reset holds the control flops through the operating point
* and is released at 3 ns, so no flop is left between states. All other inputs stay low.
vreset reset_drive 0 pwl(0 0 3n 0 3.2n {vdd})
rreset reset_drive rst_n 1k
vlow low 0 0
rclk low clk 1k
rwlen low wlen 1k
rsae low sae 1k
rselect low cs 1k
rwrite low we 1k
rbias low bias_en 1k
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
rdata0 low d0 1k
rdata1 low d1 1k
rdata2 low d2 1k
rdata3 low d3 1k
rdata4 low d4 1k
rdata5 low d5 1k
rdata6 low d6 1k
rdata7 low d7 1k
rdata8 low d8 1k
rdata9 low d9 1k
rdata10 low d10 1k
rdata11 low d11 1k
rdata12 low d12 1k
rdata13 low d13 1k
rdata14 low d14 1k
rdata15 low d15 1k

* OUTPUT LATCHES
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)={vdd} v(q5)=0 v(q6)={vdd} v(q7)=0
+ v(q8)=0 v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)={vdd} v(q13)=0 v(q14)={vdd} v(q15)=0

* CELLS
* Odd rows hold 0xA5A5 and even rows 0x5A5A. With the bias off the generator's clamp holds VPW
* at VSS, which the operating point finds without an initial condition.
.ic v(xdut.xarray.xcol0.xdummy_top.q)=0 v(xdut.xarray.xcol1.xdummy_top.q)=0 v(xdut.xarray.xcol2.xdummy_top.q)=0 v(xdut.xarray.xcol3.xdummy_top.q)=0
+ v(xdut.xarray.xcol4.xdummy_top.q)=0 v(xdut.xarray.xcol5.xdummy_top.q)=0 v(xdut.xarray.xcol6.xdummy_top.q)=0 v(xdut.xarray.xcol7.xdummy_top.q)=0
+ v(xdut.xarray.xcol8.xdummy_top.q)=0 v(xdut.xarray.xcol9.xdummy_top.q)=0 v(xdut.xarray.xcol10.xdummy_top.q)=0 v(xdut.xarray.xcol11.xdummy_top.q)=0
+ v(xdut.xarray.xcol12.xdummy_top.q)=0 v(xdut.xarray.xcol13.xdummy_top.q)=0 v(xdut.xarray.xcol14.xdummy_top.q)=0 v(xdut.xarray.xcol15.xdummy_top.q)=0
.ic v(xdut.xarray.xcol0.xcell0.q)=0 v(xdut.xarray.xcol1.xcell0.q)={vdd} v(xdut.xarray.xcol2.xcell0.q)=0 v(xdut.xarray.xcol3.xcell0.q)={vdd}
+ v(xdut.xarray.xcol4.xcell0.q)={vdd} v(xdut.xarray.xcol5.xcell0.q)=0 v(xdut.xarray.xcol6.xcell0.q)={vdd} v(xdut.xarray.xcol7.xcell0.q)=0
+ v(xdut.xarray.xcol8.xcell0.q)=0 v(xdut.xarray.xcol9.xcell0.q)={vdd} v(xdut.xarray.xcol10.xcell0.q)=0 v(xdut.xarray.xcol11.xcell0.q)={vdd}
+ v(xdut.xarray.xcol12.xcell0.q)={vdd} v(xdut.xarray.xcol13.xcell0.q)=0 v(xdut.xarray.xcol14.xcell0.q)={vdd} v(xdut.xarray.xcol15.xcell0.q)=0
.ic v(xdut.xarray.xcol0.xcell1.q)={vdd} v(xdut.xarray.xcol1.xcell1.q)=0 v(xdut.xarray.xcol2.xcell1.q)={vdd} v(xdut.xarray.xcol3.xcell1.q)=0
+ v(xdut.xarray.xcol4.xcell1.q)=0 v(xdut.xarray.xcol5.xcell1.q)={vdd} v(xdut.xarray.xcol6.xcell1.q)=0 v(xdut.xarray.xcol7.xcell1.q)={vdd}
+ v(xdut.xarray.xcol8.xcell1.q)={vdd} v(xdut.xarray.xcol9.xcell1.q)=0 v(xdut.xarray.xcol10.xcell1.q)={vdd} v(xdut.xarray.xcol11.xcell1.q)=0
+ v(xdut.xarray.xcol12.xcell1.q)=0 v(xdut.xarray.xcol13.xcell1.q)={vdd} v(xdut.xarray.xcol14.xcell1.q)=0 v(xdut.xarray.xcol15.xcell1.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell2.q)=0 v(xdut.xarray.xcol1.xcell2.q)={vdd} v(xdut.xarray.xcol2.xcell2.q)=0 v(xdut.xarray.xcol3.xcell2.q)={vdd}
+ v(xdut.xarray.xcol4.xcell2.q)={vdd} v(xdut.xarray.xcol5.xcell2.q)=0 v(xdut.xarray.xcol6.xcell2.q)={vdd} v(xdut.xarray.xcol7.xcell2.q)=0
+ v(xdut.xarray.xcol8.xcell2.q)=0 v(xdut.xarray.xcol9.xcell2.q)={vdd} v(xdut.xarray.xcol10.xcell2.q)=0 v(xdut.xarray.xcol11.xcell2.q)={vdd}
+ v(xdut.xarray.xcol12.xcell2.q)={vdd} v(xdut.xarray.xcol13.xcell2.q)=0 v(xdut.xarray.xcol14.xcell2.q)={vdd} v(xdut.xarray.xcol15.xcell2.q)=0
.ic v(xdut.xarray.xcol0.xcell3.q)={vdd} v(xdut.xarray.xcol1.xcell3.q)=0 v(xdut.xarray.xcol2.xcell3.q)={vdd} v(xdut.xarray.xcol3.xcell3.q)=0
+ v(xdut.xarray.xcol4.xcell3.q)=0 v(xdut.xarray.xcol5.xcell3.q)={vdd} v(xdut.xarray.xcol6.xcell3.q)=0 v(xdut.xarray.xcol7.xcell3.q)={vdd}
+ v(xdut.xarray.xcol8.xcell3.q)={vdd} v(xdut.xarray.xcol9.xcell3.q)=0 v(xdut.xarray.xcol10.xcell3.q)={vdd} v(xdut.xarray.xcol11.xcell3.q)=0
+ v(xdut.xarray.xcol12.xcell3.q)=0 v(xdut.xarray.xcol13.xcell3.q)={vdd} v(xdut.xarray.xcol14.xcell3.q)=0 v(xdut.xarray.xcol15.xcell3.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell4.q)=0 v(xdut.xarray.xcol1.xcell4.q)={vdd} v(xdut.xarray.xcol2.xcell4.q)=0 v(xdut.xarray.xcol3.xcell4.q)={vdd}
+ v(xdut.xarray.xcol4.xcell4.q)={vdd} v(xdut.xarray.xcol5.xcell4.q)=0 v(xdut.xarray.xcol6.xcell4.q)={vdd} v(xdut.xarray.xcol7.xcell4.q)=0
+ v(xdut.xarray.xcol8.xcell4.q)=0 v(xdut.xarray.xcol9.xcell4.q)={vdd} v(xdut.xarray.xcol10.xcell4.q)=0 v(xdut.xarray.xcol11.xcell4.q)={vdd}
+ v(xdut.xarray.xcol12.xcell4.q)={vdd} v(xdut.xarray.xcol13.xcell4.q)=0 v(xdut.xarray.xcol14.xcell4.q)={vdd} v(xdut.xarray.xcol15.xcell4.q)=0
.ic v(xdut.xarray.xcol0.xcell5.q)={vdd} v(xdut.xarray.xcol1.xcell5.q)=0 v(xdut.xarray.xcol2.xcell5.q)={vdd} v(xdut.xarray.xcol3.xcell5.q)=0
+ v(xdut.xarray.xcol4.xcell5.q)=0 v(xdut.xarray.xcol5.xcell5.q)={vdd} v(xdut.xarray.xcol6.xcell5.q)=0 v(xdut.xarray.xcol7.xcell5.q)={vdd}
+ v(xdut.xarray.xcol8.xcell5.q)={vdd} v(xdut.xarray.xcol9.xcell5.q)=0 v(xdut.xarray.xcol10.xcell5.q)={vdd} v(xdut.xarray.xcol11.xcell5.q)=0
+ v(xdut.xarray.xcol12.xcell5.q)=0 v(xdut.xarray.xcol13.xcell5.q)={vdd} v(xdut.xarray.xcol14.xcell5.q)=0 v(xdut.xarray.xcol15.xcell5.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell6.q)=0 v(xdut.xarray.xcol1.xcell6.q)={vdd} v(xdut.xarray.xcol2.xcell6.q)=0 v(xdut.xarray.xcol3.xcell6.q)={vdd}
+ v(xdut.xarray.xcol4.xcell6.q)={vdd} v(xdut.xarray.xcol5.xcell6.q)=0 v(xdut.xarray.xcol6.xcell6.q)={vdd} v(xdut.xarray.xcol7.xcell6.q)=0
+ v(xdut.xarray.xcol8.xcell6.q)=0 v(xdut.xarray.xcol9.xcell6.q)={vdd} v(xdut.xarray.xcol10.xcell6.q)=0 v(xdut.xarray.xcol11.xcell6.q)={vdd}
+ v(xdut.xarray.xcol12.xcell6.q)={vdd} v(xdut.xarray.xcol13.xcell6.q)=0 v(xdut.xarray.xcol14.xcell6.q)={vdd} v(xdut.xarray.xcol15.xcell6.q)=0
.ic v(xdut.xarray.xcol0.xcell7.q)={vdd} v(xdut.xarray.xcol1.xcell7.q)=0 v(xdut.xarray.xcol2.xcell7.q)={vdd} v(xdut.xarray.xcol3.xcell7.q)=0
+ v(xdut.xarray.xcol4.xcell7.q)=0 v(xdut.xarray.xcol5.xcell7.q)={vdd} v(xdut.xarray.xcol6.xcell7.q)=0 v(xdut.xarray.xcol7.xcell7.q)={vdd}
+ v(xdut.xarray.xcol8.xcell7.q)={vdd} v(xdut.xarray.xcol9.xcell7.q)=0 v(xdut.xarray.xcol10.xcell7.q)={vdd} v(xdut.xarray.xcol11.xcell7.q)=0
+ v(xdut.xarray.xcol12.xcell7.q)=0 v(xdut.xarray.xcol13.xcell7.q)={vdd} v(xdut.xarray.xcol14.xcell7.q)=0 v(xdut.xarray.xcol15.xcell7.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell8.q)=0 v(xdut.xarray.xcol1.xcell8.q)={vdd} v(xdut.xarray.xcol2.xcell8.q)=0 v(xdut.xarray.xcol3.xcell8.q)={vdd}
+ v(xdut.xarray.xcol4.xcell8.q)={vdd} v(xdut.xarray.xcol5.xcell8.q)=0 v(xdut.xarray.xcol6.xcell8.q)={vdd} v(xdut.xarray.xcol7.xcell8.q)=0
+ v(xdut.xarray.xcol8.xcell8.q)=0 v(xdut.xarray.xcol9.xcell8.q)={vdd} v(xdut.xarray.xcol10.xcell8.q)=0 v(xdut.xarray.xcol11.xcell8.q)={vdd}
+ v(xdut.xarray.xcol12.xcell8.q)={vdd} v(xdut.xarray.xcol13.xcell8.q)=0 v(xdut.xarray.xcol14.xcell8.q)={vdd} v(xdut.xarray.xcol15.xcell8.q)=0
.ic v(xdut.xarray.xcol0.xcell9.q)={vdd} v(xdut.xarray.xcol1.xcell9.q)=0 v(xdut.xarray.xcol2.xcell9.q)={vdd} v(xdut.xarray.xcol3.xcell9.q)=0
+ v(xdut.xarray.xcol4.xcell9.q)=0 v(xdut.xarray.xcol5.xcell9.q)={vdd} v(xdut.xarray.xcol6.xcell9.q)=0 v(xdut.xarray.xcol7.xcell9.q)={vdd}
+ v(xdut.xarray.xcol8.xcell9.q)={vdd} v(xdut.xarray.xcol9.xcell9.q)=0 v(xdut.xarray.xcol10.xcell9.q)={vdd} v(xdut.xarray.xcol11.xcell9.q)=0
+ v(xdut.xarray.xcol12.xcell9.q)=0 v(xdut.xarray.xcol13.xcell9.q)={vdd} v(xdut.xarray.xcol14.xcell9.q)=0 v(xdut.xarray.xcol15.xcell9.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell10.q)=0 v(xdut.xarray.xcol1.xcell10.q)={vdd} v(xdut.xarray.xcol2.xcell10.q)=0 v(xdut.xarray.xcol3.xcell10.q)={vdd}
+ v(xdut.xarray.xcol4.xcell10.q)={vdd} v(xdut.xarray.xcol5.xcell10.q)=0 v(xdut.xarray.xcol6.xcell10.q)={vdd} v(xdut.xarray.xcol7.xcell10.q)=0
+ v(xdut.xarray.xcol8.xcell10.q)=0 v(xdut.xarray.xcol9.xcell10.q)={vdd} v(xdut.xarray.xcol10.xcell10.q)=0 v(xdut.xarray.xcol11.xcell10.q)={vdd}
+ v(xdut.xarray.xcol12.xcell10.q)={vdd} v(xdut.xarray.xcol13.xcell10.q)=0 v(xdut.xarray.xcol14.xcell10.q)={vdd} v(xdut.xarray.xcol15.xcell10.q)=0
.ic v(xdut.xarray.xcol0.xcell11.q)={vdd} v(xdut.xarray.xcol1.xcell11.q)=0 v(xdut.xarray.xcol2.xcell11.q)={vdd} v(xdut.xarray.xcol3.xcell11.q)=0
+ v(xdut.xarray.xcol4.xcell11.q)=0 v(xdut.xarray.xcol5.xcell11.q)={vdd} v(xdut.xarray.xcol6.xcell11.q)=0 v(xdut.xarray.xcol7.xcell11.q)={vdd}
+ v(xdut.xarray.xcol8.xcell11.q)={vdd} v(xdut.xarray.xcol9.xcell11.q)=0 v(xdut.xarray.xcol10.xcell11.q)={vdd} v(xdut.xarray.xcol11.xcell11.q)=0
+ v(xdut.xarray.xcol12.xcell11.q)=0 v(xdut.xarray.xcol13.xcell11.q)={vdd} v(xdut.xarray.xcol14.xcell11.q)=0 v(xdut.xarray.xcol15.xcell11.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell12.q)=0 v(xdut.xarray.xcol1.xcell12.q)={vdd} v(xdut.xarray.xcol2.xcell12.q)=0 v(xdut.xarray.xcol3.xcell12.q)={vdd}
+ v(xdut.xarray.xcol4.xcell12.q)={vdd} v(xdut.xarray.xcol5.xcell12.q)=0 v(xdut.xarray.xcol6.xcell12.q)={vdd} v(xdut.xarray.xcol7.xcell12.q)=0
+ v(xdut.xarray.xcol8.xcell12.q)=0 v(xdut.xarray.xcol9.xcell12.q)={vdd} v(xdut.xarray.xcol10.xcell12.q)=0 v(xdut.xarray.xcol11.xcell12.q)={vdd}
+ v(xdut.xarray.xcol12.xcell12.q)={vdd} v(xdut.xarray.xcol13.xcell12.q)=0 v(xdut.xarray.xcol14.xcell12.q)={vdd} v(xdut.xarray.xcol15.xcell12.q)=0
.ic v(xdut.xarray.xcol0.xcell13.q)={vdd} v(xdut.xarray.xcol1.xcell13.q)=0 v(xdut.xarray.xcol2.xcell13.q)={vdd} v(xdut.xarray.xcol3.xcell13.q)=0
+ v(xdut.xarray.xcol4.xcell13.q)=0 v(xdut.xarray.xcol5.xcell13.q)={vdd} v(xdut.xarray.xcol6.xcell13.q)=0 v(xdut.xarray.xcol7.xcell13.q)={vdd}
+ v(xdut.xarray.xcol8.xcell13.q)={vdd} v(xdut.xarray.xcol9.xcell13.q)=0 v(xdut.xarray.xcol10.xcell13.q)={vdd} v(xdut.xarray.xcol11.xcell13.q)=0
+ v(xdut.xarray.xcol12.xcell13.q)=0 v(xdut.xarray.xcol13.xcell13.q)={vdd} v(xdut.xarray.xcol14.xcell13.q)=0 v(xdut.xarray.xcol15.xcell13.q)={vdd}
.ic v(xdut.xarray.xcol0.xcell14.q)=0 v(xdut.xarray.xcol1.xcell14.q)={vdd} v(xdut.xarray.xcol2.xcell14.q)=0 v(xdut.xarray.xcol3.xcell14.q)={vdd}
+ v(xdut.xarray.xcol4.xcell14.q)={vdd} v(xdut.xarray.xcol5.xcell14.q)=0 v(xdut.xarray.xcol6.xcell14.q)={vdd} v(xdut.xarray.xcol7.xcell14.q)=0
+ v(xdut.xarray.xcol8.xcell14.q)=0 v(xdut.xarray.xcol9.xcell14.q)={vdd} v(xdut.xarray.xcol10.xcell14.q)=0 v(xdut.xarray.xcol11.xcell14.q)={vdd}
+ v(xdut.xarray.xcol12.xcell14.q)={vdd} v(xdut.xarray.xcol13.xcell14.q)=0 v(xdut.xarray.xcol14.xcell14.q)={vdd} v(xdut.xarray.xcol15.xcell14.q)=0
.ic v(xdut.xarray.xcol0.xcell15.q)={vdd} v(xdut.xarray.xcol1.xcell15.q)=0 v(xdut.xarray.xcol2.xcell15.q)={vdd} v(xdut.xarray.xcol3.xcell15.q)=0
+ v(xdut.xarray.xcol4.xcell15.q)=0 v(xdut.xarray.xcol5.xcell15.q)={vdd} v(xdut.xarray.xcol6.xcell15.q)=0 v(xdut.xarray.xcol7.xcell15.q)={vdd}
+ v(xdut.xarray.xcol8.xcell15.q)={vdd} v(xdut.xarray.xcol9.xcell15.q)=0 v(xdut.xarray.xcol10.xcell15.q)={vdd} v(xdut.xarray.xcol11.xcell15.q)=0
+ v(xdut.xarray.xcol12.xcell15.q)=0 v(xdut.xarray.xcol13.xcell15.q)={vdd} v(xdut.xarray.xcol14.xcell15.q)=0 v(xdut.xarray.xcol15.xcell15.q)={vdd}
.ic v(xdut.xarray.xcol0.xdummy_bottom.q)=0 v(xdut.xarray.xcol1.xdummy_bottom.q)=0 v(xdut.xarray.xcol2.xdummy_bottom.q)=0 v(xdut.xarray.xcol3.xdummy_bottom.q)=0
+ v(xdut.xarray.xcol4.xdummy_bottom.q)=0 v(xdut.xarray.xcol5.xdummy_bottom.q)=0 v(xdut.xarray.xcol6.xdummy_bottom.q)=0 v(xdut.xarray.xcol7.xdummy_bottom.q)=0
+ v(xdut.xarray.xcol8.xdummy_bottom.q)=0 v(xdut.xarray.xcol9.xdummy_bottom.q)=0 v(xdut.xarray.xcol10.xdummy_bottom.q)=0 v(xdut.xarray.xcol11.xdummy_bottom.q)=0
+ v(xdut.xarray.xcol12.xdummy_bottom.q)=0 v(xdut.xarray.xcol13.xdummy_bottom.q)=0 v(xdut.xarray.xcol14.xdummy_bottom.q)=0 v(xdut.xarray.xcol15.xdummy_bottom.q)=0

.control
save v(vdd) v(xdut.vpw) i(vsupply) i(vreset)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.xarray.xcol0.xcell5.q) v(xdut.xarray.xcol1.xcell5.q) v(xdut.xarray.xcol2.xcell5.q) v(xdut.xarray.xcol3.xcell5.q) v(xdut.xarray.xcol4.xcell5.q) v(xdut.xarray.xcol5.xcell5.q) v(xdut.xarray.xcol6.xcell5.q) v(xdut.xarray.xcol7.xcell5.q) v(xdut.xarray.xcol8.xcell5.q) v(xdut.xarray.xcol9.xcell5.q) v(xdut.xarray.xcol10.xcell5.q) v(xdut.xarray.xcol11.xcell5.q) v(xdut.xarray.xcol12.xcell5.q) v(xdut.xarray.xcol13.xcell5.q) v(xdut.xarray.xcol14.xcell5.q) v(xdut.xarray.xcol15.xcell5.q)

* STANDBY
* KLU solves the whole macro several times faster than the default sparse solver.
option klu
tran 10n 2u 0 10n

* CURRENT
* Averaged over the second microsecond. Its two halves must agree within 3%, or the current
* has not settled. The reset input is the only one held high, and its driver's current into
* the pin is counted when it flows that way.
let complete = time[length(time) - 1] ge 1.999u
let supply = 1
let supply_first = 1
let supply_second = 1
let reset_pin = 1
meas tran supply avg i(vsupply) from=1u to=2u
meas tran supply_first avg i(vsupply) from=1u to=1.5u
meas tran supply_second avg i(vsupply) from=1.5u to=2u
meas tran reset_pin avg i(vreset) from=1u to=2u
let spread = abs(supply_first - supply_second) / abs(supply)
let settled = (supply lt 0) * (spread lt 0.03) * (reset_pin lt 0.5)

* HELD DATA
* At the end, Q still holds 0x5A5A and row 5 still holds 0xA5A5, bits from bit 0.
compose held values 0 1 0 1 1 0 1 0 0 1 0 1 1 0 1 0
let last = length(time) - 1
let half = 0.5 * v(vdd)[0]
let errors = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let output = v(q$bit)[last]
  let errors = errors + held[$bit] * (output lt half) + (1 - held[$bit]) * (output gt half)
end
let bit = 0
foreach node xdut.xarray.xcol0.xcell5.q xdut.xarray.xcol1.xcell5.q xdut.xarray.xcol2.xcell5.q xdut.xarray.xcol3.xcell5.q xdut.xarray.xcol4.xcell5.q xdut.xarray.xcol5.xcell5.q xdut.xarray.xcol6.xcell5.q xdut.xarray.xcol7.xcell5.q xdut.xarray.xcol8.xcell5.q xdut.xarray.xcol9.xcell5.q xdut.xarray.xcol10.xcell5.q xdut.xarray.xcol11.xcell5.q xdut.xarray.xcol12.xcell5.q xdut.xarray.xcol13.xcell5.q xdut.xarray.xcol14.xcell5.q xdut.xarray.xcol15.xcell5.q
  let stored = v($node)[last]
  let errors = errors + (1 - held[bit]) * (stored lt half) + held[bit] * (stored gt half)
  let bit = bit + 1
end

let i_standby_ua = (supply + reset_pin * (reset_pin lt 0)) * -1e6
let vpw_mv = v(xdut.vpw)[last] * 1000
echo "hold_errors = $&errors"
echo "current_spread = $&spread"
if complete * settled * (errors eq 0)
  echo "i_standby_ua = $&i_standby_ua"
  echo "vpw_mv = $&vpw_mv"
else
  echo "error: run void, complete $&complete, settled $&settled, hold errors $&errors"
end
rusage totcputime
.endc
.end
