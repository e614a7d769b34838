.subckt dorwell_sram CLK RST_N CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE SAE_EXT BIAS_EN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* CONTROL
Xctrl A0 A1 A2 A3 CLK RST_N CS WE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE SAE_EXT done a_q0 a_q1 a_q2 a_q3 d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 active wen ren trip_en sa_ext VDD VSS sram_ctrl

* ENABLE BUFFERS
* wen drives 32 write-driver gates of 2 um
Xbuf_wen wen VSS VSS VDD VDD wen_b sky130_fd_sc_hd__buf_4

* TIMING
Xtiming active wen trip_en sa_ext trip row_en sense done VDD VSS timing

* SENSE ENABLES
Xenable ren sense iso_n keep_n tail_n VDD VSS sense_enable

* DECODER
Xdec a_q0 a_q1 a_q2 a_q3 active row_en pch_far wld_far wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wld pch_n VDD VSS rowdec

* ARRAY
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wld pch_n wen_b iso_n keep_n tail_n d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 pch_far wld_far trip VDD VSS vpw array

* WELL BIAS
* The extracted columns carry the p-well's own junctions and capacitance.
Xbias BIAS_EN vpw VDD VSS wellbias
.ends dorwell_sram
