standby: supply current with the bias off, the clock stopped and the inputs static

.include $ROOT/build/rtl/sram_ctrl.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/timing.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/dorwell_sram.spice

* SUPPLIES
* The output loads have their own source, so vsupply carries the macro alone.
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}

* MACRO
xdut clk rst_n cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae sae_ext bias_en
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
rsae low sae 1k
rsae_ext low sae_ext 1k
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
* The columns are extracted and flat, so a cell's node is xcolN.xcellR_q.
.ic v(xdut.xarray.xcol0.xdummy_top_q)=0 v(xdut.xarray.xcol1.xdummy_top_q)=0 v(xdut.xarray.xcol2.xdummy_top_q)=0 v(xdut.xarray.xcol3.xdummy_top_q)=0
+ v(xdut.xarray.xcol4.xdummy_top_q)=0 v(xdut.xarray.xcol5.xdummy_top_q)=0 v(xdut.xarray.xcol6.xdummy_top_q)=0 v(xdut.xarray.xcol7.xdummy_top_q)=0
+ v(xdut.xarray.xcol8.xdummy_top_q)=0 v(xdut.xarray.xcol9.xdummy_top_q)=0 v(xdut.xarray.xcol10.xdummy_top_q)=0 v(xdut.xarray.xcol11.xdummy_top_q)=0
+ v(xdut.xarray.xcol12.xdummy_top_q)=0 v(xdut.xarray.xcol13.xdummy_top_q)=0 v(xdut.xarray.xcol14.xdummy_top_q)=0 v(xdut.xarray.xcol15.xdummy_top_q)=0
.ic v(xdut.xarray.xcol0.xcell0_q)=0 v(xdut.xarray.xcol1.xcell0_q)={vdd} v(xdut.xarray.xcol2.xcell0_q)=0 v(xdut.xarray.xcol3.xcell0_q)={vdd}
+ v(xdut.xarray.xcol4.xcell0_q)={vdd} v(xdut.xarray.xcol5.xcell0_q)=0 v(xdut.xarray.xcol6.xcell0_q)={vdd} v(xdut.xarray.xcol7.xcell0_q)=0
+ v(xdut.xarray.xcol8.xcell0_q)=0 v(xdut.xarray.xcol9.xcell0_q)={vdd} v(xdut.xarray.xcol10.xcell0_q)=0 v(xdut.xarray.xcol11.xcell0_q)={vdd}
+ v(xdut.xarray.xcol12.xcell0_q)={vdd} v(xdut.xarray.xcol13.xcell0_q)=0 v(xdut.xarray.xcol14.xcell0_q)={vdd} v(xdut.xarray.xcol15.xcell0_q)=0
.ic v(xdut.xarray.xcol0.xcell1_q)={vdd} v(xdut.xarray.xcol1.xcell1_q)=0 v(xdut.xarray.xcol2.xcell1_q)={vdd} v(xdut.xarray.xcol3.xcell1_q)=0
+ v(xdut.xarray.xcol4.xcell1_q)=0 v(xdut.xarray.xcol5.xcell1_q)={vdd} v(xdut.xarray.xcol6.xcell1_q)=0 v(xdut.xarray.xcol7.xcell1_q)={vdd}
+ v(xdut.xarray.xcol8.xcell1_q)={vdd} v(xdut.xarray.xcol9.xcell1_q)=0 v(xdut.xarray.xcol10.xcell1_q)={vdd} v(xdut.xarray.xcol11.xcell1_q)=0
+ v(xdut.xarray.xcol12.xcell1_q)=0 v(xdut.xarray.xcol13.xcell1_q)={vdd} v(xdut.xarray.xcol14.xcell1_q)=0 v(xdut.xarray.xcol15.xcell1_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell2_q)=0 v(xdut.xarray.xcol1.xcell2_q)={vdd} v(xdut.xarray.xcol2.xcell2_q)=0 v(xdut.xarray.xcol3.xcell2_q)={vdd}
+ v(xdut.xarray.xcol4.xcell2_q)={vdd} v(xdut.xarray.xcol5.xcell2_q)=0 v(xdut.xarray.xcol6.xcell2_q)={vdd} v(xdut.xarray.xcol7.xcell2_q)=0
+ v(xdut.xarray.xcol8.xcell2_q)=0 v(xdut.xarray.xcol9.xcell2_q)={vdd} v(xdut.xarray.xcol10.xcell2_q)=0 v(xdut.xarray.xcol11.xcell2_q)={vdd}
+ v(xdut.xarray.xcol12.xcell2_q)={vdd} v(xdut.xarray.xcol13.xcell2_q)=0 v(xdut.xarray.xcol14.xcell2_q)={vdd} v(xdut.xarray.xcol15.xcell2_q)=0
.ic v(xdut.xarray.xcol0.xcell3_q)={vdd} v(xdut.xarray.xcol1.xcell3_q)=0 v(xdut.xarray.xcol2.xcell3_q)={vdd} v(xdut.xarray.xcol3.xcell3_q)=0
+ v(xdut.xarray.xcol4.xcell3_q)=0 v(xdut.xarray.xcol5.xcell3_q)={vdd} v(xdut.xarray.xcol6.xcell3_q)=0 v(xdut.xarray.xcol7.xcell3_q)={vdd}
+ v(xdut.xarray.xcol8.xcell3_q)={vdd} v(xdut.xarray.xcol9.xcell3_q)=0 v(xdut.xarray.xcol10.xcell3_q)={vdd} v(xdut.xarray.xcol11.xcell3_q)=0
+ v(xdut.xarray.xcol12.xcell3_q)=0 v(xdut.xarray.xcol13.xcell3_q)={vdd} v(xdut.xarray.xcol14.xcell3_q)=0 v(xdut.xarray.xcol15.xcell3_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell4_q)=0 v(xdut.xarray.xcol1.xcell4_q)={vdd} v(xdut.xarray.xcol2.xcell4_q)=0 v(xdut.xarray.xcol3.xcell4_q)={vdd}
+ v(xdut.xarray.xcol4.xcell4_q)={vdd} v(xdut.xarray.xcol5.xcell4_q)=0 v(xdut.xarray.xcol6.xcell4_q)={vdd} v(xdut.xarray.xcol7.xcell4_q)=0
+ v(xdut.xarray.xcol8.xcell4_q)=0 v(xdut.xarray.xcol9.xcell4_q)={vdd} v(xdut.xarray.xcol10.xcell4_q)=0 v(xdut.xarray.xcol11.xcell4_q)={vdd}
+ v(xdut.xarray.xcol12.xcell4_q)={vdd} v(xdut.xarray.xcol13.xcell4_q)=0 v(xdut.xarray.xcol14.xcell4_q)={vdd} v(xdut.xarray.xcol15.xcell4_q)=0
.ic v(xdut.xarray.xcol0.xcell5_q)={vdd} v(xdut.xarray.xcol1.xcell5_q)=0 v(xdut.xarray.xcol2.xcell5_q)={vdd} v(xdut.xarray.xcol3.xcell5_q)=0
+ v(xdut.xarray.xcol4.xcell5_q)=0 v(xdut.xarray.xcol5.xcell5_q)={vdd} v(xdut.xarray.xcol6.xcell5_q)=0 v(xdut.xarray.xcol7.xcell5_q)={vdd}
+ v(xdut.xarray.xcol8.xcell5_q)={vdd} v(xdut.xarray.xcol9.xcell5_q)=0 v(xdut.xarray.xcol10.xcell5_q)={vdd} v(xdut.xarray.xcol11.xcell5_q)=0
+ v(xdut.xarray.xcol12.xcell5_q)=0 v(xdut.xarray.xcol13.xcell5_q)={vdd} v(xdut.xarray.xcol14.xcell5_q)=0 v(xdut.xarray.xcol15.xcell5_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell6_q)=0 v(xdut.xarray.xcol1.xcell6_q)={vdd} v(xdut.xarray.xcol2.xcell6_q)=0 v(xdut.xarray.xcol3.xcell6_q)={vdd}
+ v(xdut.xarray.xcol4.xcell6_q)={vdd} v(xdut.xarray.xcol5.xcell6_q)=0 v(xdut.xarray.xcol6.xcell6_q)={vdd} v(xdut.xarray.xcol7.xcell6_q)=0
+ v(xdut.xarray.xcol8.xcell6_q)=0 v(xdut.xarray.xcol9.xcell6_q)={vdd} v(xdut.xarray.xcol10.xcell6_q)=0 v(xdut.xarray.xcol11.xcell6_q)={vdd}
+ v(xdut.xarray.xcol12.xcell6_q)={vdd} v(xdut.xarray.xcol13.xcell6_q)=0 v(xdut.xarray.xcol14.xcell6_q)={vdd} v(xdut.xarray.xcol15.xcell6_q)=0
.ic v(xdut.xarray.xcol0.xcell7_q)={vdd} v(xdut.xarray.xcol1.xcell7_q)=0 v(xdut.xarray.xcol2.xcell7_q)={vdd} v(xdut.xarray.xcol3.xcell7_q)=0
+ v(xdut.xarray.xcol4.xcell7_q)=0 v(xdut.xarray.xcol5.xcell7_q)={vdd} v(xdut.xarray.xcol6.xcell7_q)=0 v(xdut.xarray.xcol7.xcell7_q)={vdd}
+ v(xdut.xarray.xcol8.xcell7_q)={vdd} v(xdut.xarray.xcol9.xcell7_q)=0 v(xdut.xarray.xcol10.xcell7_q)={vdd} v(xdut.xarray.xcol11.xcell7_q)=0
+ v(xdut.xarray.xcol12.xcell7_q)=0 v(xdut.xarray.xcol13.xcell7_q)={vdd} v(xdut.xarray.xcol14.xcell7_q)=0 v(xdut.xarray.xcol15.xcell7_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell8_q)=0 v(xdut.xarray.xcol1.xcell8_q)={vdd} v(xdut.xarray.xcol2.xcell8_q)=0 v(xdut.xarray.xcol3.xcell8_q)={vdd}
+ v(xdut.xarray.xcol4.xcell8_q)={vdd} v(xdut.xarray.xcol5.xcell8_q)=0 v(xdut.xarray.xcol6.xcell8_q)={vdd} v(xdut.xarray.xcol7.xcell8_q)=0
+ v(xdut.xarray.xcol8.xcell8_q)=0 v(xdut.xarray.xcol9.xcell8_q)={vdd} v(xdut.xarray.xcol10.xcell8_q)=0 v(xdut.xarray.xcol11.xcell8_q)={vdd}
+ v(xdut.xarray.xcol12.xcell8_q)={vdd} v(xdut.xarray.xcol13.xcell8_q)=0 v(xdut.xarray.xcol14.xcell8_q)={vdd} v(xdut.xarray.xcol15.xcell8_q)=0
.ic v(xdut.xarray.xcol0.xcell9_q)={vdd} v(xdut.xarray.xcol1.xcell9_q)=0 v(xdut.xarray.xcol2.xcell9_q)={vdd} v(xdut.xarray.xcol3.xcell9_q)=0
+ v(xdut.xarray.xcol4.xcell9_q)=0 v(xdut.xarray.xcol5.xcell9_q)={vdd} v(xdut.xarray.xcol6.xcell9_q)=0 v(xdut.xarray.xcol7.xcell9_q)={vdd}
+ v(xdut.xarray.xcol8.xcell9_q)={vdd} v(xdut.xarray.xcol9.xcell9_q)=0 v(xdut.xarray.xcol10.xcell9_q)={vdd} v(xdut.xarray.xcol11.xcell9_q)=0
+ v(xdut.xarray.xcol12.xcell9_q)=0 v(xdut.xarray.xcol13.xcell9_q)={vdd} v(xdut.xarray.xcol14.xcell9_q)=0 v(xdut.xarray.xcol15.xcell9_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell10_q)=0 v(xdut.xarray.xcol1.xcell10_q)={vdd} v(xdut.xarray.xcol2.xcell10_q)=0 v(xdut.xarray.xcol3.xcell10_q)={vdd}
+ v(xdut.xarray.xcol4.xcell10_q)={vdd} v(xdut.xarray.xcol5.xcell10_q)=0 v(xdut.xarray.xcol6.xcell10_q)={vdd} v(xdut.xarray.xcol7.xcell10_q)=0
+ v(xdut.xarray.xcol8.xcell10_q)=0 v(xdut.xarray.xcol9.xcell10_q)={vdd} v(xdut.xarray.xcol10.xcell10_q)=0 v(xdut.xarray.xcol11.xcell10_q)={vdd}
+ v(xdut.xarray.xcol12.xcell10_q)={vdd} v(xdut.xarray.xcol13.xcell10_q)=0 v(xdut.xarray.xcol14.xcell10_q)={vdd} v(xdut.xarray.xcol15.xcell10_q)=0
.ic v(xdut.xarray.xcol0.xcell11_q)={vdd} v(xdut.xarray.xcol1.xcell11_q)=0 v(xdut.xarray.xcol2.xcell11_q)={vdd} v(xdut.xarray.xcol3.xcell11_q)=0
+ v(xdut.xarray.xcol4.xcell11_q)=0 v(xdut.xarray.xcol5.xcell11_q)={vdd} v(xdut.xarray.xcol6.xcell11_q)=0 v(xdut.xarray.xcol7.xcell11_q)={vdd}
+ v(xdut.xarray.xcol8.xcell11_q)={vdd} v(xdut.xarray.xcol9.xcell11_q)=0 v(xdut.xarray.xcol10.xcell11_q)={vdd} v(xdut.xarray.xcol11.xcell11_q)=0
+ v(xdut.xarray.xcol12.xcell11_q)=0 v(xdut.xarray.xcol13.xcell11_q)={vdd} v(xdut.xarray.xcol14.xcell11_q)=0 v(xdut.xarray.xcol15.xcell11_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell12_q)=0 v(xdut.xarray.xcol1.xcell12_q)={vdd} v(xdut.xarray.xcol2.xcell12_q)=0 v(xdut.xarray.xcol3.xcell12_q)={vdd}
+ v(xdut.xarray.xcol4.xcell12_q)={vdd} v(xdut.xarray.xcol5.xcell12_q)=0 v(xdut.xarray.xcol6.xcell12_q)={vdd} v(xdut.xarray.xcol7.xcell12_q)=0
+ v(xdut.xarray.xcol8.xcell12_q)=0 v(xdut.xarray.xcol9.xcell12_q)={vdd} v(xdut.xarray.xcol10.xcell12_q)=0 v(xdut.xarray.xcol11.xcell12_q)={vdd}
+ v(xdut.xarray.xcol12.xcell12_q)={vdd} v(xdut.xarray.xcol13.xcell12_q)=0 v(xdut.xarray.xcol14.xcell12_q)={vdd} v(xdut.xarray.xcol15.xcell12_q)=0
.ic v(xdut.xarray.xcol0.xcell13_q)={vdd} v(xdut.xarray.xcol1.xcell13_q)=0 v(xdut.xarray.xcol2.xcell13_q)={vdd} v(xdut.xarray.xcol3.xcell13_q)=0
+ v(xdut.xarray.xcol4.xcell13_q)=0 v(xdut.xarray.xcol5.xcell13_q)={vdd} v(xdut.xarray.xcol6.xcell13_q)=0 v(xdut.xarray.xcol7.xcell13_q)={vdd}
+ v(xdut.xarray.xcol8.xcell13_q)={vdd} v(xdut.xarray.xcol9.xcell13_q)=0 v(xdut.xarray.xcol10.xcell13_q)={vdd} v(xdut.xarray.xcol11.xcell13_q)=0
+ v(xdut.xarray.xcol12.xcell13_q)=0 v(xdut.xarray.xcol13.xcell13_q)={vdd} v(xdut.xarray.xcol14.xcell13_q)=0 v(xdut.xarray.xcol15.xcell13_q)={vdd}
.ic v(xdut.xarray.xcol0.xcell14_q)=0 v(xdut.xarray.xcol1.xcell14_q)={vdd} v(xdut.xarray.xcol2.xcell14_q)=0 v(xdut.xarray.xcol3.xcell14_q)={vdd}
+ v(xdut.xarray.xcol4.xcell14_q)={vdd} v(xdut.xarray.xcol5.xcell14_q)=0 v(xdut.xarray.xcol6.xcell14_q)={vdd} v(xdut.xarray.xcol7.xcell14_q)=0
+ v(xdut.xarray.xcol8.xcell14_q)=0 v(xdut.xarray.xcol9.xcell14_q)={vdd} v(xdut.xarray.xcol10.xcell14_q)=0 v(xdut.xarray.xcol11.xcell14_q)={vdd}
+ v(xdut.xarray.xcol12.xcell14_q)={vdd} v(xdut.xarray.xcol13.xcell14_q)=0 v(xdut.xarray.xcol14.xcell14_q)={vdd} v(xdut.xarray.xcol15.xcell14_q)=0
.ic v(xdut.xarray.xcol0.xcell15_q)={vdd} v(xdut.xarray.xcol1.xcell15_q)=0 v(xdut.xarray.xcol2.xcell15_q)={vdd} v(xdut.xarray.xcol3.xcell15_q)=0
+ v(xdut.xarray.xcol4.xcell15_q)=0 v(xdut.xarray.xcol5.xcell15_q)={vdd} v(xdut.xarray.xcol6.xcell15_q)=0 v(xdut.xarray.xcol7.xcell15_q)={vdd}
+ v(xdut.xarray.xcol8.xcell15_q)={vdd} v(xdut.xarray.xcol9.xcell15_q)=0 v(xdut.xarray.xcol10.xcell15_q)={vdd} v(xdut.xarray.xcol11.xcell15_q)=0
+ v(xdut.xarray.xcol12.xcell15_q)=0 v(xdut.xarray.xcol13.xcell15_q)={vdd} v(xdut.xarray.xcol14.xcell15_q)=0 v(xdut.xarray.xcol15.xcell15_q)={vdd}
.ic v(xdut.xarray.xcol0.xdummy_bottom_q)=0 v(xdut.xarray.xcol1.xdummy_bottom_q)=0 v(xdut.xarray.xcol2.xdummy_bottom_q)=0 v(xdut.xarray.xcol3.xdummy_bottom_q)=0
+ v(xdut.xarray.xcol4.xdummy_bottom_q)=0 v(xdut.xarray.xcol5.xdummy_bottom_q)=0 v(xdut.xarray.xcol6.xdummy_bottom_q)=0 v(xdut.xarray.xcol7.xdummy_bottom_q)=0
+ v(xdut.xarray.xcol8.xdummy_bottom_q)=0 v(xdut.xarray.xcol9.xdummy_bottom_q)=0 v(xdut.xarray.xcol10.xdummy_bottom_q)=0 v(xdut.xarray.xcol11.xdummy_bottom_q)=0
+ v(xdut.xarray.xcol12.xdummy_bottom_q)=0 v(xdut.xarray.xcol13.xdummy_bottom_q)=0 v(xdut.xarray.xcol14.xdummy_bottom_q)=0 v(xdut.xarray.xcol15.xdummy_bottom_q)=0

.control
save v(vdd) v(xdut.vpw) i(vsupply) i(vreset)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xdut.xarray.xcol0.xcell5_q) v(xdut.xarray.xcol1.xcell5_q) v(xdut.xarray.xcol2.xcell5_q) v(xdut.xarray.xcol3.xcell5_q) v(xdut.xarray.xcol4.xcell5_q) v(xdut.xarray.xcol5.xcell5_q) v(xdut.xarray.xcol6.xcell5_q) v(xdut.xarray.xcol7.xcell5_q) v(xdut.xarray.xcol8.xcell5_q) v(xdut.xarray.xcol9.xcell5_q) v(xdut.xarray.xcol10.xcell5_q) v(xdut.xarray.xcol11.xcell5_q) v(xdut.xarray.xcol12.xcell5_q) v(xdut.xarray.xcol13.xcell5_q) v(xdut.xarray.xcol14.xcell5_q) v(xdut.xarray.xcol15.xcell5_q)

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
foreach node xdut.xarray.xcol0.xcell5_q xdut.xarray.xcol1.xcell5_q xdut.xarray.xcol2.xcell5_q xdut.xarray.xcol3.xcell5_q xdut.xarray.xcol4.xcell5_q xdut.xarray.xcol5.xcell5_q xdut.xarray.xcol6.xcell5_q xdut.xarray.xcol7.xcell5_q xdut.xarray.xcol8.xcell5_q xdut.xarray.xcol9.xcell5_q xdut.xarray.xcol10.xcell5_q xdut.xarray.xcol11.xcell5_q xdut.xarray.xcol12.xcell5_q xdut.xarray.xcol13.xcell5_q xdut.xarray.xcol14.xcell5_q xdut.xarray.xcol15.xcell5_q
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
