access: read access time from CLK to latched Q at the earliest correct sense enable, SAE_EXT mode

.include $ROOT/build/rtl/sram_ctrl.spice
.include $ROOT/netlist/column.spice
.include $ROOT/netlist/timing.spice
.include $ROOT/netlist/sense_enable.spice
.include $ROOT/netlist/enable_load.spice
.include $ROOT/netlist/pwell_load.spice

.csparam supply = {vdd}

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROL AND TIMING
Xctrl a0 a1 a2 a3 clk rst_n cs we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae sae_ext done
+ a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15
+ active wen ren trip_en sa_ext vdd 0 sram_ctrl
Xbuf_wen wen 0 0 vdd vdd wen_b sky130_fd_sc_hd__buf_4
Xtiming active wen trip_en sa_ext trip row_en sense done vdd 0 timing

* DECODER
Xdecoder a_q0 a_q1 a_q2 a_q3 active row_en pch_far wld_far wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 wld pch_n vdd 0 rowdec

* REPLICA
* Beyond the two drawn columns, at the far ends of the dummy wordline and the precharge line
Xreplica wld_far pch_far trip vdd 0 vpw replica

* CRITICAL COLUMNS
* The last two columns on every line, so that one transient reads 0 and 1. The .ic pattern
* cannot change inside one process without a reset, which re-expands the whole netlist, so the
* complementary pattern sits in the neighbouring column instead.
Xzero wl0_end wl1_end wl2_end wl3_end wl4_end wl5_end wl6_end wl7_end wl8_end wl9_end wl10_end
+ wl11_end wl12_end wl13_end wl14_end wl15_15 pch_far d_q15 wen_b iso_n_15 keep_n_15 tail_n_15 q_zero zero_bl zero_blb
+ vdd 0 vpw column
Xone wl0_end wl1_end wl2_end wl3_end wl4_end wl5_end wl6_end wl7_end wl8_end wl9_end wl10_end
+ wl11_end wl12_end wl13_end wl14_end wl15_14 pch_far d_q14 wen_b iso_n_14 keep_n_14 tail_n_14 q_one one_bl one_blb
+ vdd 0 vpw column
Xload_zero q_zero 0 0 vdd vdd q_zero_n sky130_fd_sc_hd__inv_1
Xload_one q_one 0 0 vdd vdd q_one_n sky130_fd_sc_hd__inv_1

* WELL BIAS
* pwell_load carries the junctions of all 288 cells, so the 36 cells drawn here count twice and
* the bias sits slightly low.
Xbias bias_en vpw vdd 0 wellbias
Xwell vpw vdd 0 pwell_load

* SELECTED WORDLINE
* Row 15 crosses 16 columns at 2.5 ohm each (10 um of 0.5 um metal1). Every other column hangs
* two pass-gate gates and 2.45 fF of wiring on its tap: the wiring of WL15 in the column's
* extraction (build/extracted/column.spice from `signoff extract signoff/column.toml column`,
* every capacitor on the net summed). The side storing 0 has its channel on VSS and the side
* storing 1 both terminals on VDD. The two drawn columns carry their own wiring.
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

* IDLE WORDLINES
* Rows that stay low carry only the other 14 columns' wiring, 14 x 2.45 fF, lumped at the far end.
Rwl0 wl0 wl0_end 40
Cwl0 wl0_end 0 34.3f
Rwl1 wl1 wl1_end 40
Cwl1 wl1_end 0 34.3f
Rwl2 wl2 wl2_end 40
Cwl2 wl2_end 0 34.3f
Rwl3 wl3 wl3_end 40
Cwl3 wl3_end 0 34.3f
Rwl4 wl4 wl4_end 40
Cwl4 wl4_end 0 34.3f
Rwl5 wl5 wl5_end 40
Cwl5 wl5_end 0 34.3f
Rwl6 wl6 wl6_end 40
Cwl6 wl6_end 0 34.3f
Rwl7 wl7 wl7_end 40
Cwl7 wl7_end 0 34.3f
Rwl8 wl8 wl8_end 40
Cwl8 wl8_end 0 34.3f
Rwl9 wl9 wl9_end 40
Cwl9 wl9_end 0 34.3f
Rwl10 wl10 wl10_end 40
Cwl10 wl10_end 0 34.3f
Rwl11 wl11 wl11_end 40
Cwl11 wl11_end 0 34.3f
Rwl12 wl12 wl12_end 40
Cwl12 wl12_end 0 34.3f
Rwl13 wl13 wl13_end 40
Cwl13 wl13_end 0 34.3f
Rwl14 wl14 wl14_end 40
Cwl14 wl14_end 0 34.3f

* DUMMY WORDLINE
* 32 pass-gate gates of the dummy row and 16 columns of wordline wiring (16 x 2.45 fF, as a
* drawn row), lumped at the far end of its wire
Rwld wld wld_far 40
Cwld wld_far 0 39.2f
Xwld_load 0 wld_far 0 vpw sky130_fd_pr__nfet_01v8 w=17.6 l=0.2 as=5.1 ad=5.1 ps=35.8 pd=35.8

* PRECHARGE LINE
* The other 14 columns' precharge devices, and their wiring of PCH_N in the column's
* extraction (2.13 fF each, 29.8 fF in all), lumped at the middle.
Rpch_near pch_n pch_middle 20
Cpch_near pch_middle 0 14.9f
Rpch_far pch_middle pch_far 20
Cpch_far pch_far 0 14.9f
Xpch_true vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 as=4.06 ad=4.06 ps=28.6 pd=28.6
Xpch_complement vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 as=4.06 ad=4.06 ps=28.6 pd=28.6
Xpch_equaliser vdd pch_middle vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.6 pd=14.6

* SENSE ENABLE LINES
* The decode and its lines across 16 columns (enable_lines), with the two drawn columns on the
* last two taps
xlines ren sense iso_n_14 keep_n_14 tail_n_14 iso_n_15 keep_n_15 tail_n_15 vdd 0 enable_lines

* STIMULUS
* Every input through 1 kOhm with 200 ps edges. Reset is released at 0.6 ns and CLK rises at
* 2.1 ns (50 %) to register a read of row 15 over the reset address 0, then every 12 ns.
* SAE_EXT is high, so the wordline timing is the macro's own and the search moves the SAE pin,
* which stays up 1.8 ns. The read chain ends the cycle after the pin's sense enable, and the
* time-out after the replica trip must not come first.
Vrst_n rst_n_src 0 pwl(0 0 0.5n 0 0.7n {vdd})
Rrst_n rst_n_src rst_n 1k
Vclk clk_src 0 pulse(0 {vdd} 2.0n 200p 200p 5.8n 12n)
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
Vsae_ext sae_ext_src 0 {vdd}
Rsae_ext sae_ext_src sae_ext 1k
Vsae sae_src 0 pulse(0 {vdd} 7.8n 200p 200p 1.8n 12n)
Rsae sae_src sae 1k

* STORED PATTERN
* Row 15 reads 0 in one column and 1 in the other. Every other cell, the edge dummies
* included, holds the complement, so that 17 cells leak onto the bitline that must stay high.
* Each output latch starts from the opposite value.
.ic
+ v(xzero.xcell0.q)={vdd} v(xzero.xcell0.qb)=0
+ v(xzero.xcell1.q)={vdd} v(xzero.xcell1.qb)=0
+ v(xzero.xcell2.q)={vdd} v(xzero.xcell2.qb)=0
+ v(xzero.xcell3.q)={vdd} v(xzero.xcell3.qb)=0
+ v(xzero.xcell4.q)={vdd} v(xzero.xcell4.qb)=0
+ v(xzero.xcell5.q)={vdd} v(xzero.xcell5.qb)=0
+ v(xzero.xcell6.q)={vdd} v(xzero.xcell6.qb)=0
+ v(xzero.xcell7.q)={vdd} v(xzero.xcell7.qb)=0
+ v(xzero.xcell8.q)={vdd} v(xzero.xcell8.qb)=0
+ v(xzero.xcell9.q)={vdd} v(xzero.xcell9.qb)=0
+ v(xzero.xcell10.q)={vdd} v(xzero.xcell10.qb)=0
+ v(xzero.xcell11.q)={vdd} v(xzero.xcell11.qb)=0
+ v(xzero.xcell12.q)={vdd} v(xzero.xcell12.qb)=0
+ v(xzero.xcell13.q)={vdd} v(xzero.xcell13.qb)=0
+ v(xzero.xcell14.q)={vdd} v(xzero.xcell14.qb)=0
+ v(xzero.xdummy_top.q)={vdd} v(xzero.xdummy_top.qb)=0
+ v(xzero.xdummy_bottom.q)={vdd} v(xzero.xdummy_bottom.qb)=0
+ v(xzero.xcell15.q)=0 v(xzero.xcell15.qb)={vdd}
.ic
+ v(xone.xcell0.q)=0 v(xone.xcell0.qb)={vdd}
+ v(xone.xcell1.q)=0 v(xone.xcell1.qb)={vdd}
+ v(xone.xcell2.q)=0 v(xone.xcell2.qb)={vdd}
+ v(xone.xcell3.q)=0 v(xone.xcell3.qb)={vdd}
+ v(xone.xcell4.q)=0 v(xone.xcell4.qb)={vdd}
+ v(xone.xcell5.q)=0 v(xone.xcell5.qb)={vdd}
+ v(xone.xcell6.q)=0 v(xone.xcell6.qb)={vdd}
+ v(xone.xcell7.q)=0 v(xone.xcell7.qb)={vdd}
+ v(xone.xcell8.q)=0 v(xone.xcell8.qb)={vdd}
+ v(xone.xcell9.q)=0 v(xone.xcell9.qb)={vdd}
+ v(xone.xcell10.q)=0 v(xone.xcell10.qb)={vdd}
+ v(xone.xcell11.q)=0 v(xone.xcell11.qb)={vdd}
+ v(xone.xcell12.q)=0 v(xone.xcell12.qb)={vdd}
+ v(xone.xcell13.q)=0 v(xone.xcell13.qb)={vdd}
+ v(xone.xcell14.q)=0 v(xone.xcell14.qb)={vdd}
+ v(xone.xdummy_top.q)=0 v(xone.xdummy_top.qb)={vdd}
+ v(xone.xdummy_bottom.q)=0 v(xone.xdummy_bottom.qb)={vdd}
+ v(xone.xcell15.q)={vdd} v(xone.xcell15.qb)=0

.ic v(q_zero)={vdd} v(xzero.xsa.qb)=0 v(q_one)=0 v(xone.xsa.qb)={vdd}

.control
set num_threads=1
option klu
save v(clk) v(sae) v(xlines.xenable.sae_b) v(vpw) v(q_zero) v(q_one)
save v(row_en) v(wl15_15) v(wld_far) v(trip) v(sense) v(done) v(active)
save v(zero_bl) v(zero_blb) v(one_bl) v(one_blb)
save v(xzero.xsa.sn) v(xzero.xsa.snb) v(xone.xsa.sn) v(xone.xsa.snb)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14)

* SEARCH
* Steps 0 to 5 bisect the SAE edge between 0.9 ns and 3.9 ns after CLK, to 47 ps. Step 6 reads
* 0, 0, 1, 1 with SAE 200 ps after the earliest correct edge.
* Loop state lives in shell variables, which outlast the plots destroyed after each run. Every
* measure starts from a sentinel, so one that did not run is counted and voids the figure.
set lower = 3.0e-9
set upper = 6.0e-9
set passed = 0
set missing = 0
set late_right = 0
let step = 0
while step lt 7

  * EDGES
  if step lt 6
    let edge = ($lower + $upper) / 2
    let cycles = 1
  end
  if step eq 6
    let edge = $upper + 200e-12
    let cycles = 2
  end
  let sae_start = edge - 100e-12
  alter @vsae[pulse] = [ 0 $&supply $&sae_start 200e-12 200e-12 1.8e-9 12e-9 ]
  let first_check = edge + 7.0e-9
  let last_check = first_check + (cycles - 1) * 12e-9
  let stop = last_check + 100e-12
  set tried = "$&edge"
  set first = "$&first_check"
  set last = "$&last_check"
  tran 100p $&stop

  * FIRST READS
  * Q is judged 7 ns after the SAE edge, once both sense nodes are back at VDD. The sense enable
  * is SAE after the decode's input buffer (xlines.xenable.sae_b), which starts ISO_N and TAIL_N: t_sense
  * and the bitline splits are taken where it rises through half supply.
  let half = 0.5 * supply
  let high = 0.8 * supply
  let low = 0.2 * supply
  let sentinel = -1e9
  let t_sense = sentinel
  let bl_zero = sentinel
  let blb_zero = sentinel
  let bl_one = sentinel
  let blb_one = sentinel
  let q_zero_end = sentinel
  let q_one_end = sentinel
  let sn_zero = sentinel
  let snb_zero = sentinel
  let sn_one = sentinel
  let snb_one = sentinel
  meas tran t_sense when v(xlines.xenable.sae_b)=$&half rise=1
  meas tran bl_zero find v(zero_bl) when v(xlines.xenable.sae_b)=$&half rise=1
  meas tran blb_zero find v(zero_blb) when v(xlines.xenable.sae_b)=$&half rise=1
  meas tran bl_one find v(one_bl) when v(xlines.xenable.sae_b)=$&half rise=1
  meas tran blb_one find v(one_blb) when v(xlines.xenable.sae_b)=$&half rise=1
  meas tran q_zero_end find v(q_zero) at=$first
  meas tran q_one_end find v(q_one) at=$first
  meas tran sn_zero find v(xzero.xsa.sn) at=$first
  meas tran snb_zero find v(xzero.xsa.snb) at=$first
  meas tran sn_one find v(xone.xsa.sn) at=$first
  meas tran snb_one find v(xone.xsa.snb) at=$first
  let results = vector(11)
  let results[0] = t_sense
  let results[1] = bl_zero
  let results[2] = blb_zero
  let results[3] = bl_one
  let results[4] = blb_one
  let results[5] = q_zero_end
  let results[6] = q_one_end
  let results[7] = sn_zero
  let results[8] = snb_zero
  let results[9] = sn_one
  let results[10] = snb_one
  let absent = vecmin(results) lt -1e8
  let split_zero = blb_zero - bl_zero
  let split_one = bl_one - blb_one
  let reset_done = (sn_zero gt high) * (snb_zero gt high) * (sn_one gt high) * (snb_one gt high)
  let right = (q_zero_end lt low) * (q_one_end gt high) * reset_done

  * SECOND READS
  * The same row again, so each latch must hold its value through a whole second read.
  if cycles gt 1
    let q_zero_peak = sentinel
    let q_one_dip = sentinel
    let q_zero_last = sentinel
    let q_one_last = sentinel
    meas tran q_zero_peak max v(q_zero) from=$first to=$last
    meas tran q_one_dip min v(q_one) from=$first to=$last
    meas tran q_zero_last find v(q_zero) at=$last
    meas tran q_one_last find v(q_one) at=$last
    let absent = absent + (q_zero_peak lt -1e8) + (q_one_dip lt -1e8) + (q_zero_last lt -1e8) + (q_one_last lt -1e8)
    let right = right * (q_zero_peak lt half) * (q_one_dip gt half) * (q_zero_last lt low) * (q_one_last gt high)
  end

  * EARLIEST CORRECT EDGE
  if step lt 6
    let correct = right * (split_zero ge 0.045) * (split_one ge 0.045)
    if correct
      let t_clock = sentinel
      let t_enable = sentinel
      let t_q_zero = sentinel
      let t_q_one = sentinel
      let vpw_start = sentinel
      meas tran t_clock when v(clk)=$&half rise=1
      meas tran t_enable when v(sae)=$&half rise=1
      meas tran t_q_zero when v(q_zero)=$&half fall=last
      meas tran t_q_one when v(q_one)=$&half rise=last
      meas tran vpw_start find v(vpw) at=0
      let absent = absent + (t_clock lt 0) + (t_enable lt 0) + (t_q_zero lt 0) + (t_q_one lt 0) + (vpw_start lt -1e8)
      let t_row = sentinel
      let t_far = sentinel
      let t_pin_sense = sentinel
      let t_trip = sentinel
      meas tran t_row when v(row_en)=$&half rise=1
      meas tran t_far when v(wl15_15)=$&half rise=1
      meas tran t_pin_sense when v(sense)=$&half rise=1
      meas tran t_trip when v(trip)=$&half rise=1
      let absent = absent + (t_row lt 0) + (t_far lt 0) + (t_pin_sense lt 0) + (t_trip lt 0)
      let row_ns = 1e9 * (t_row - t_clock)
      let far_ns = 1e9 * (t_far - t_clock)
      let sense_ns = 1e9 * (t_pin_sense - t_clock)
      let sae_b_ns = 1e9 * (t_sense - t_clock)
      let trip_ns = 1e9 * (t_trip - t_clock)
      set row_time = "$&row_ns"
      set far_time = "$&far_ns"
      set sense_time = "$&sense_ns"
      set sae_b_time = "$&sae_b_ns"
      set trip_time = "$&trip_ns"
      let slowest = t_q_zero
      if t_q_one gt t_q_zero
        let slowest = t_q_one
      end
      let access_ns = 1e9 * (slowest - t_clock)
      let sae_ns = 1e9 * (t_enable - t_clock)
      let split_mv = 1000 * split_zero
      if split_one lt split_zero
        let split_mv = 1000 * split_one
      end
      let vpw_mv = 1000 * vpw_start
      set access = "$&access_ns"
      set enable = "$&sae_ns"
      set split = "$&split_mv"
      set bias = "$&vpw_mv"
      set passed = 1
      set upper = "$tried"
    else
      set lower = "$tried"
    end
  end

  * REPEATED READS
  if step eq 6
    set late_right = "$&right"
    let unselected_peak = 0
    let peak = vecmax(v(wl0))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl1))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl2))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl3))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl4))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl5))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl6))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl7))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl8))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl9))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl10))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl11))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl12))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl13))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let peak = vecmax(v(wl14))
    if peak gt unselected_peak
      let unselected_peak = peak
    end
    let unselected_mv = 1000 * unselected_peak
    set unselected = "$&unselected_mv"
  end

  * NEXT STEP
  * A search that never read right has no edge to repeat.
  let total = $missing + absent
  set missing = "$&total"
  let next = step + 1
  if (step eq 5) and ($passed eq 0)
    let next = 7
  end
  set count = "$&next"
  destroy all
  let step = $count
end

* SELF-TIMED READ
* SAE_EXT low and the SAE pin still: the replica trip fires the sense amplifiers. One read of
* row 15, judged as the search's reads are, and the same events timed from CLK.
alter @vsae_ext[dc] = 0
alter @vsae[pulse] = [ 0 0 2e-9 200e-12 200e-12 1.8e-9 12e-9 ]
tran 100p 13.5e-9
let half = 0.5 * supply
let high = 0.8 * supply
let low = 0.2 * supply
let sentinel = -1e9
foreach name st_clock st_row st_far st_trip st_sense st_sae_b st_q_zero st_q_one st_zero_end st_one_end st_sn_zero st_snb_one st_active_end
  let $name = sentinel
end
let results = vector(14)
meas tran st_clock when v(clk)=$&half rise=1
meas tran st_row when v(row_en)=$&half rise=1
meas tran st_far when v(wl15_15)=$&half rise=1
meas tran st_trip when v(trip)=$&half rise=1
meas tran st_sense when v(sense)=$&half rise=1
meas tran st_sae_b when v(xlines.xenable.sae_b)=$&half rise=1
meas tran st_q_zero when v(q_zero)=$&half fall=1
meas tran st_q_one when v(q_one)=$&half rise=1
meas tran st_zero_end find v(q_zero) at=13.4e-9
meas tran st_one_end find v(q_one) at=13.4e-9
meas tran st_sn_zero find v(xzero.xsa.sn) at=13.4e-9
meas tran st_snb_one find v(xone.xsa.snb) at=13.4e-9
meas tran st_active_end find v(active) at=13.4e-9
let results[0] = st_clock
let results[1] = st_row
let results[2] = st_far
let results[3] = st_trip
let results[4] = st_sense
let results[5] = st_sae_b
let results[6] = st_q_zero
let results[7] = st_q_one
let results[8] = st_zero_end
let results[9] = st_one_end
let results[10] = st_sn_zero
let results[11] = st_snb_one
let results[12] = st_active_end
let results[13] = 0
let self_timed_complete = vecmin(results) gt -1e8
let self_timed_right = (st_zero_end lt low) * (st_one_end gt high) * (st_sn_zero gt high) * (st_snb_one gt high) * (st_active_end lt low)
let slowest = st_q_zero
if st_q_one gt st_q_zero
  let slowest = st_q_one
end
let t_self_timed_ns = 1e9 * (slowest - st_clock)
let t_st_row_en_ns = 1e9 * (st_row - st_clock)
let t_st_wl_far_ns = 1e9 * (st_far - st_clock)
let t_st_trip_ns = 1e9 * (st_trip - st_clock)
let t_st_sense_ns = 1e9 * (st_sense - st_clock)
let t_st_sae_b_ns = 1e9 * (st_sae_b - st_clock)

* FIGURES
if $passed and ($missing eq 0)
  echo "vpw_mv = $bias"
  echo "t_sae_ns = $enable"
  echo "t_row_en_ns = $row_time"
  echo "t_wl_far_ns = $far_time"
  echo "t_sense_ns = $sense_time"
  echo "t_sae_b_ns = $sae_b_time"
  echo "t_trip_ns = $trip_time"
  echo "split_mv = $split"
  echo "unselected_wl_mv = $unselected"
  echo "late_reads_right = $late_right"
  if $late_right
    echo "t_access_ns = $access"
  end
end
let self_timed_errors = 1 - self_timed_right
echo "self_timed_errors = $&self_timed_errors"
if self_timed_complete and self_timed_right
  echo "t_self_timed_ns = $&t_self_timed_ns"
  echo "t_st_row_en_ns = $&t_st_row_en_ns"
  echo "t_st_wl_far_ns = $&t_st_wl_far_ns"
  echo "t_st_trip_ns = $&t_st_trip_ns"
  echo "t_st_sense_ns = $&t_st_sense_ns"
  echo "t_st_sae_b_ns = $&t_st_sae_b_ns"
else
  echo "error: self-timed read void or wrong, complete $&self_timed_complete, right $&self_timed_right"
end
.endc

.end
