sense_split: bitline split of the far column at the buffered sense enable, self-timed read

.include $ROOT/build/rtl/sram_ctrl.spice
* The deck instantiates the decoder's gates but not rowdec itself, which is the only name that
* brings the cell's file in, so the file is included here.
.include $ROOT/cells/rowdec.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/timing.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/enable_load.spice
.include $ROOT/netlist/pwell_load.spice

.csparam supply = {vdd}
.csparam sampled = {MC_MM_SWITCH}

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROL AND TIMING
Xctrl a0 a1 a2 a3 clk rst_n cs we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae sae_ext done
+ a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ active wen ren trip_en sa_ext vdd 0 sram_ctrl
Xbuf_wen wen 0 0 vdd vdd wen_b sky130_fd_sc_hd__buf_4
Xtiming active wen trip_en sa_ext trip row_en sense done vdd 0 timing

* ROW ENABLE
Xen_nand row_en pch_far en_n vdd 0 rowdec_nand2 wn=1.26 wp=1.26
Xen_inv en_n en vdd 0 rowdec_inv wn=2.5 wp=5.0

* PRECHARGE RELEASE
Xpch_nor active wld_far pch_on vdd 0 rowdec_nor2 wn=0.65 wp=2.0
Xpch_inv pch_on pch_n vdd 0 rowdec_inv wn=2.0 wp=8.0

* DRIVER SUPPLY
Xheader_inv active header_n vdd 0 rowdec_inv wn=1.0 wp=2.0
XMheader vwl header_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* SELECTED AND DUMMY ROWS
Xrow15 vdd vdd en wl15 vwl vdd 0 rowdec_row
Xrowd vdd vdd en wld vwl vdd 0 rowdec_row

* OTHER ROWS
* Only their loads on the decoder's shared nets: a row NAND3 input on the enable, with the
* predecoded lines of address 15 on the other two, and an output stage on VWL holding its
* wordline low. Rows 3, 7 and 11 share the selected A line, rows 12 to 14 the selected B line.
Xen_load0 0 0 en sel_n0 vdd 0 rowdec_nand3
Xen_load1 0 0 en sel_n1 vdd 0 rowdec_nand3
Xen_load2 0 0 en sel_n2 vdd 0 rowdec_nand3
Xen_load3 vdd 0 en sel_n3 vdd 0 rowdec_nand3
Xen_load4 0 0 en sel_n4 vdd 0 rowdec_nand3
Xen_load5 0 0 en sel_n5 vdd 0 rowdec_nand3
Xen_load6 0 0 en sel_n6 vdd 0 rowdec_nand3
Xen_load7 vdd 0 en sel_n7 vdd 0 rowdec_nand3
Xen_load8 0 0 en sel_n8 vdd 0 rowdec_nand3
Xen_load9 0 0 en sel_n9 vdd 0 rowdec_nand3
Xen_load10 0 0 en sel_n10 vdd 0 rowdec_nand3
Xen_load11 vdd 0 en sel_n11 vdd 0 rowdec_nand3
Xen_load12 0 vdd en sel_n12 vdd 0 rowdec_nand3
Xen_load13 0 vdd en sel_n13 vdd 0 rowdec_nand3
Xen_load14 0 vdd en sel_n14 vdd 0 rowdec_nand3
Xidle_driver0 vdd wl0 vwl vdd 0 rowdec_driver
Xidle_driver1 vdd wl1 vwl vdd 0 rowdec_driver
Xidle_driver2 vdd wl2 vwl vdd 0 rowdec_driver
Xidle_driver3 vdd wl3 vwl vdd 0 rowdec_driver
Xidle_driver4 vdd wl4 vwl vdd 0 rowdec_driver
Xidle_driver5 vdd wl5 vwl vdd 0 rowdec_driver
Xidle_driver6 vdd wl6 vwl vdd 0 rowdec_driver
Xidle_driver7 vdd wl7 vwl vdd 0 rowdec_driver
Xidle_driver8 vdd wl8 vwl vdd 0 rowdec_driver
Xidle_driver9 vdd wl9 vwl vdd 0 rowdec_driver
Xidle_driver10 vdd wl10 vwl vdd 0 rowdec_driver
Xidle_driver11 vdd wl11 vwl vdd 0 rowdec_driver
Xidle_driver12 vdd wl12 vwl vdd 0 rowdec_driver
Xidle_driver13 vdd wl13 vwl vdd 0 rowdec_driver
Xidle_driver14 vdd wl14 vwl vdd 0 rowdec_driver

* REPLICA
* Beyond the drawn column, at the far ends of the dummy wordline and the precharge line
Xreplica wld_far pch_far trip vdd 0 vpw replica

* FAR COLUMN
xcolumn wl0_end wl1_end wl2_end wl3_end wl4_end wl5_end wl6_end wl7_end wl8_end wl9_end wl10_end
+ wl11_end wl12_end wl13_end wl14_end wl15_15 pch_far d_q15 wen_b iso_n_15 keep_n_15 tail_n_15 q bl blb
+ vdd 0 vpw column
Xload q 0 0 vdd vdd q_n sky130_fd_sc_hd__inv_1

* WELL BIAS
* pwell_load carries the junctions of all 288 cells, so the drawn column's 18 cells count twice
* and the bias sits slightly low.
Xbias bias_en vpw vdd 0 wellbias
Xwell vpw vdd 0 pwell_load

* SELECTED WORDLINE
* Row 15 crosses 16 columns at 2.5 ohm each (10 um of 0.5 um metal1). Columns 0 to 14 each hang
* two pass-gate gates and 2.45 fF of wiring on their tap: the wiring of WL15 in the column's
* extraction (build/extracted/column.spice from `signoff extract signoff/column.toml column`,
* every capacitor on the net summed). The side storing 0 has its channel on VSS and the side
* storing 1 both terminals on VDD. The drawn column carries its own wiring.
Rwl15_0 wl15 wl15_0 2.5
Cwl15_0 wl15_0 0 2.45f
Rwl15_1 wl15_0 wl15_1 2.5
Cwl15_1 wl15_1 0 2.45f
Rwl15_2 wl15_1 wl15_2 2.5
Cwl15_2 wl15_2 0 2.45f
Rwl15_3 wl15_2 wl15_3 2.5
Cwl15_3 wl15_3 0 2.45f
Rwl15_4 wl15_3 wl15_4 2.5
Cwl15_4 wl15_4 0 2.45f
Rwl15_5 wl15_4 wl15_5 2.5
Cwl15_5 wl15_5 0 2.45f
Rwl15_6 wl15_5 wl15_6 2.5
Cwl15_6 wl15_6 0 2.45f
Rwl15_7 wl15_6 wl15_7 2.5
Cwl15_7 wl15_7 0 2.45f
Rwl15_8 wl15_7 wl15_8 2.5
Cwl15_8 wl15_8 0 2.45f
Rwl15_9 wl15_8 wl15_9 2.5
Cwl15_9 wl15_9 0 2.45f
Rwl15_10 wl15_9 wl15_10 2.5
Cwl15_10 wl15_10 0 2.45f
Rwl15_11 wl15_10 wl15_11 2.5
Cwl15_11 wl15_11 0 2.45f
Rwl15_12 wl15_11 wl15_12 2.5
Cwl15_12 wl15_12 0 2.45f
Rwl15_13 wl15_12 wl15_13 2.5
Cwl15_13 wl15_13 0 2.45f
Rwl15_14 wl15_13 wl15_14 2.5
Cwl15_14 wl15_14 0 2.45f
Rwl15_15 wl15_14 wl15_15 2.5
Xpass0_low 0 wl15_0 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass0_high vdd wl15_0 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass1_low 0 wl15_1 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass1_high vdd wl15_1 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass2_low 0 wl15_2 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass2_high vdd wl15_2 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass3_low 0 wl15_3 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass3_high vdd wl15_3 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass4_low 0 wl15_4 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass4_high vdd wl15_4 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass5_low 0 wl15_5 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass5_high vdd wl15_5 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass6_low 0 wl15_6 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass6_high vdd wl15_6 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass7_low 0 wl15_7 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass7_high vdd wl15_7 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass8_low 0 wl15_8 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass8_high vdd wl15_8 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass9_low 0 wl15_9 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass9_high vdd wl15_9 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass10_low 0 wl15_10 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass10_high vdd wl15_10 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass11_low 0 wl15_11 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass11_high vdd wl15_11 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass12_low 0 wl15_12 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass12_high vdd wl15_12 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass13_low 0 wl15_13 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass13_high vdd wl15_13 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass14_low 0 wl15_14 0 vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
Xpass14_high vdd wl15_14 vdd vpw sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* IDLE WORDLINES
* Rows that stay low carry only the other 15 columns' wiring, 15 x 2.45 fF, lumped at the far end.
Rwl0 wl0 wl0_end 40
Cwl0 wl0_end 0 36.75f
Rwl1 wl1 wl1_end 40
Cwl1 wl1_end 0 36.75f
Rwl2 wl2 wl2_end 40
Cwl2 wl2_end 0 36.75f
Rwl3 wl3 wl3_end 40
Cwl3 wl3_end 0 36.75f
Rwl4 wl4 wl4_end 40
Cwl4 wl4_end 0 36.75f
Rwl5 wl5 wl5_end 40
Cwl5 wl5_end 0 36.75f
Rwl6 wl6 wl6_end 40
Cwl6 wl6_end 0 36.75f
Rwl7 wl7 wl7_end 40
Cwl7 wl7_end 0 36.75f
Rwl8 wl8 wl8_end 40
Cwl8 wl8_end 0 36.75f
Rwl9 wl9 wl9_end 40
Cwl9 wl9_end 0 36.75f
Rwl10 wl10 wl10_end 40
Cwl10 wl10_end 0 36.75f
Rwl11 wl11 wl11_end 40
Cwl11 wl11_end 0 36.75f
Rwl12 wl12 wl12_end 40
Cwl12 wl12_end 0 36.75f
Rwl13 wl13 wl13_end 40
Cwl13 wl13_end 0 36.75f
Rwl14 wl14 wl14_end 40
Cwl14 wl14_end 0 36.75f

* DUMMY WORDLINE
* 32 pass-gate gates of the dummy row and 16 columns of wordline wiring (16 x 2.45 fF, as a
* drawn row), lumped at the far end of its wire
Rwld wld wld_far 40
Cwld wld_far 0 39.2f
Xwld_load 0 wld_far 0 vpw sky130_fd_pr__nfet_01v8 w=17.6 l=0.2 as=5.1 ad=5.1 ps=35.8 pd=35.8

* PRECHARGE LINE
* The other 15 columns' precharge devices, and their wiring of PCH_N in the column's
* extraction (2.13 fF each, 32.0 fF in all), lumped at the middle.
Rpch_near pch_n pch_middle 20
Cpch_near pch_middle 0 16.0f
Rpch_far pch_middle pch_far 20
Cpch_far pch_far 0 16.0f
Xpch_true vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
Xpch_complement vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
Xpch_equaliser vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58

* SENSE ENABLE LINES
* The decode and its lines across 16 columns (enable_lines), with the drawn column on the far
* tap and column 14's gates and wiring on the one before it
xlines ren sense iso_n_14 keep_n_14 tail_n_14 iso_n_15 keep_n_15 tail_n_15 vdd 0 enable_lines
xload14 iso_n_14 keep_n_14 tail_n_14 vdd 0 enable_load

* STIMULUS
* Every input through 1 kOhm with 200 ps edges. Reset is released at 0.6 ns and CLK rises at
* 2.1 ns (50 %) to register a read of row 15 over the reset address 0, self-timed. DONE clears
* ACTIVE about 6.4 ns after CLK at ss, and the run ends at 10 ns.
Vrst_n rst_n_src 0 pwl(0 0 0.5n 0 0.7n {vdd})
Rrst_n rst_n_src rst_n 1k
Vclk clk_src 0 pwl(0 0 2.0n 0 2.2n {vdd})
Rclk clk_src clk 1k
Vcs cs_src 0 {vdd}
Rcs cs_src cs 1k
Vwe we_src 0 0
Rwe we_src we 1k
Vaddress address_src 0 {vdd}
Ra0 address_src a0 1k
Ra1 address_src a1 1k
Ra2 address_src a2 1k
Ra3 address_src a3 1k
Vdata data_src 0 0
Rd0 data_src d0 1k
Rd1 data_src d1 1k
Rd2 data_src d2 1k
Rd3 data_src d3 1k
Rd4 data_src d4 1k
Rd5 data_src d5 1k
Rd6 data_src d6 1k
Rd7 data_src d7 1k
Rd8 data_src d8 1k
Rd9 data_src d9 1k
Rd10 data_src d10 1k
Rd11 data_src d11 1k
Rd12 data_src d12 1k
Rd13 data_src d13 1k
Rd14 data_src d14 1k
Rd15 data_src d15 1k
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en 1k
Vsae_ext sae_ext_src 0 0
Rsae_ext sae_ext_src sae_ext 1k
Vsae sae_src 0 0
Rsae sae_src sae 1k

* STORED PATTERN
* Row 15 holds 0 and every other cell, the edge dummies included, holds 1, so that 17 cells
* leak onto BLB, the bitline that must stay high. The output latch starts at 1. The replica's
* edge dummies hold 0 on the RBL side, the value that leaks from RBL.
.ic
+ v(xcolumn.xcell0.q)={vdd} v(xcolumn.xcell0.qb)=0
+ v(xcolumn.xcell1.q)={vdd} v(xcolumn.xcell1.qb)=0
+ v(xcolumn.xcell2.q)={vdd} v(xcolumn.xcell2.qb)=0
+ v(xcolumn.xcell3.q)={vdd} v(xcolumn.xcell3.qb)=0
+ v(xcolumn.xcell4.q)={vdd} v(xcolumn.xcell4.qb)=0
+ v(xcolumn.xcell5.q)={vdd} v(xcolumn.xcell5.qb)=0
+ v(xcolumn.xcell6.q)={vdd} v(xcolumn.xcell6.qb)=0
+ v(xcolumn.xcell7.q)={vdd} v(xcolumn.xcell7.qb)=0
+ v(xcolumn.xcell8.q)={vdd} v(xcolumn.xcell8.qb)=0
+ v(xcolumn.xcell9.q)={vdd} v(xcolumn.xcell9.qb)=0
+ v(xcolumn.xcell10.q)={vdd} v(xcolumn.xcell10.qb)=0
+ v(xcolumn.xcell11.q)={vdd} v(xcolumn.xcell11.qb)=0
+ v(xcolumn.xcell12.q)={vdd} v(xcolumn.xcell12.qb)=0
+ v(xcolumn.xcell13.q)={vdd} v(xcolumn.xcell13.qb)=0
+ v(xcolumn.xcell14.q)={vdd} v(xcolumn.xcell14.qb)=0
+ v(xcolumn.xdummy_top.q)={vdd} v(xcolumn.xdummy_top.qb)=0
+ v(xcolumn.xdummy_bottom.q)={vdd} v(xcolumn.xdummy_bottom.qb)=0
+ v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(q)={vdd} v(xcolumn.xsa.qb)=0
.ic v(xreplica.xdummy_top.q)=0 v(xreplica.xdummy_top.qb)={vdd}
+ v(xreplica.xdummy_bottom.q)=0 v(xreplica.xdummy_bottom.qb)={vdd}

.control
set num_threads=1
option klu
save v(clk) v(active) v(done) v(q) v(bl) v(blb) v(xlines.xenable.sae_b)

* A mismatch sample judges the split alone, so it stops at 8 ns, 2 ns after the sense enable at fs.
* A nominal run goes on until the cycle has ended at every corner.
if sampled
  tran 20p 8n
else
  tran 20p 12n
end

* FIGURES
* Every measure starts from a sentinel, so one that did not run voids the run.
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply
let sentinel = -1e9
let t_clock = sentinel
let t_sense = sentinel
let bl_sense = sentinel
let blb_sense = sentinel
let q_end = sentinel
let active_end = sentinel
let done_peak = sentinel
meas tran t_clock when v(clk)=$&half rise=1
meas tran t_sense when v(xlines.xenable.sae_b)=$&half rise=1
meas tran bl_sense find v(bl) when v(xlines.xenable.sae_b)=$&half rise=1
meas tran blb_sense find v(blb) when v(xlines.xenable.sae_b)=$&half rise=1
let missing = (t_clock lt -1e8) + (t_sense lt -1e8) + (bl_sense lt -1e8) + (blb_sense lt -1e8)
if sampled eq 0
  meas tran q_end find v(q) at=11.9n
  meas tran active_end find v(active) at=11.9n
  meas tran done_peak max v(done) from=2n to=11.9n
  let missing = missing + (q_end lt -1e8) + (active_end lt -1e8) + (done_peak lt -1e8)
end
if missing gt 0
  echo "error: run void, $&missing measures did not run"
else
  let split_mv = 1000 * (blb_sense - bl_sense)
  let t_split_ns = 1e9 * (t_sense - t_clock)
  echo "split_mv = $&split_mv"
  echo "t_split_ns = $&t_split_ns"
  if sampled eq 0
    let read_errors = 1 - (q_end lt low) * (active_end lt low) * (done_peak gt high)
    echo "read_errors = $&read_errors"
  end
end
.endc

.end
