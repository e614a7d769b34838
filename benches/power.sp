power: read power at 20 MHz, alternate words of complementary data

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

* CLOCK
* Every input goes through 1 kOhm with 200 ps edges. CLK rises at 10 ns and every 50 ns after,
* and the macro times each read itself.
vclk clk_drive 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclk clk_drive clk 1k

* ADDRESS
* Words 5 and 10 in turn, so every address bit toggles. The address changes with the falling
* clock edge, and word 5 is set from the start.
va0 a0_drive 0 pulse({vdd} 0 35n 200p 200p 49.8n 100n)
ra0 a0_drive a0 1k
va1 a1_drive 0 pulse(0 {vdd} 35n 200p 200p 49.8n 100n)
ra1 a1_drive a1 1k
va2 a2_drive 0 pulse({vdd} 0 35n 200p 200p 49.8n 100n)
ra2 a2_drive a2 1k
va3 a3_drive 0 pulse(0 {vdd} 35n 200p 200p 49.8n 100n)
ra3 a3_drive a3 1k

* STATIC INPUTS
* Reset holds the control flops through the operating point and is released at 3 ns.
vreset reset_drive 0 pwl(0 0 3n 0 3.2n {vdd})
rreset reset_drive rst_n 1k
vselect select_drive 0 {vdd}
rselect select_drive cs 1k
vwrite write_drive 0 0
rwrite write_drive we 1k
vbias bias_drive 0 {vdd}
rbias bias_drive bias_en 1k
vself_timed self_timed_drive 0 0
rsae self_timed_drive sae 1k
rsae_ext self_timed_drive sae_ext 1k
vdata data_drive 0 0
rdata0 data_drive d0 1k
rdata1 data_drive d1 1k
rdata2 data_drive d2 1k
rdata3 data_drive d3 1k
rdata4 data_drive d4 1k
rdata5 data_drive d5 1k
rdata6 data_drive d6 1k
rdata7 data_drive d7 1k
rdata8 data_drive d8 1k
rdata9 data_drive d9 1k
rdata10 data_drive d10 1k
rdata11 data_drive d11 1k
rdata12 data_drive d12 1k
rdata13 data_drive d13 1k
rdata14 data_drive d14 1k
rdata15 data_drive d15 1k

* OUTPUT LATCHES
* Q starts at 0x5A5A, as if word 10 had just been read, so the first read toggles every output.
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)={vdd} v(q5)=0 v(q6)={vdd} v(q7)=0
+ v(q8)=0 v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)={vdd} v(q13)=0 v(q14)={vdd} v(q15)=0

* CELLS
* Odd rows hold 0xA5A5 and even rows 0x5A5A, so words 5 and 10 are complements. VPW has no
* initial condition because the operating point with the bias on is the generator's settled state.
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
save v(vdd) v(xdut.vpw) i(vsupply)
save i(vclk) i(va0) i(va1) i(va2) i(va3) i(vreset) i(vselect) i(vwrite) i(vbias) i(vdata)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* READS
* KLU solves the whole macro several times faster than the default sparse solver.
option klu
tran 0.1n 300n 0 1n

* SUPPLY AND INPUT POWER
* Two warm-up reads, then four measured from 10 ns before the third clock edge. Each input
* driver is counted by the net charge that flows into its pin while it drives high, which a
* CMOS driver would draw from its own supply. Net charge over whole windows is used because
* the sign of the pin current rings from step to step after an edge. Each window opens and
* closes within 1 ns of the pin's edges, while the pin is still.
let complete = time[length(time) - 1] ge 299.9n
let supply = 1
let supply_first = 1
let supply_second = 1
let drive = -1
let well_begin = -1
let well_end = -1
meas tran supply avg i(vsupply) from=100n to=300n
meas tran supply_first avg i(vsupply) from=100n to=200n
meas tran supply_second avg i(vsupply) from=200n to=300n
let phase = time - 9n - 50n * floor((time - 9n) / 50n)
let pair = time - 84n - 100n * floor((time - 84n) / 100n)
let clock_high = phase lt 25.5n
let word5 = pair lt 50.5n
let word10 = pair ge 50n
let drive_current = -i(vclk) * clock_high
let drive_current = drive_current - (i(va0) + i(va2)) * word5 - (i(va1) + i(va3)) * word10
let drive_current = drive_current - i(vreset) - i(vselect) - i(vbias)
meas tran drive avg drive_current from=100n to=300n
meas tran well_begin find v(xdut.vpw) at=100n
meas tran well_end find v(xdut.vpw) at=300n

* SETTLING
* The two halves of the window each hold one read of both words. They must agree within 3%,
* and the well may move by at most 5 mV over the window.
let spread = abs(supply_first - supply_second) / abs(supply)
let settled = (supply lt 0) * (spread lt 0.03) * (well_begin ge 0) * (well_end ge 0)
let settled = settled * (abs(well_end - well_begin) lt 0.005)

* READ DATA
* Q is sampled 30 ns after each rising edge. Bits of 0xA5A5 from bit 0, inverted on odd reads.
compose pattern values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1
let half = 0.5 * v(vdd)[0]
let errors = 0
let read = 0
while read lt 6
  let sample = (time ge (39n + read * 50n)) * (time le (41n + read * 50n))
  let odd = read - 2 * floor(read / 2)
  let errors = errors + (vecmax(sample) lt 1)
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let lowest = vecmin(v(q$bit) + 10 * (1 - sample))
    let highest = vecmax(v(q$bit) * sample)
    let want = abs(pattern[$bit] - odd)
    let errors = errors + want * (lowest lt half) + (1 - want) * (highest gt half)
  end
  let read = read + 1
end

let p_read_uw = v(vdd)[0] * (drive - supply) * 1e6
let p_inputs_uw = v(vdd)[0] * drive * 1e6
let vpw_mv = well_end * 1000
echo "read_errors = $&errors"
echo "supply_spread = $&spread"
if complete * settled * (drive ge 0) * (errors eq 0)
  echo "p_read_uw = $&p_read_uw"
  echo "p_inputs_uw = $&p_inputs_uw"
  echo "vpw_mv = $&vpw_mv"
else
  echo "error: run void, complete $&complete, settled $&settled, read errors $&errors"
end
rusage totcputime
.endc
.end
