* One undrawn column's sense amplifier gates and wiring on the three sense enable lines
.subckt enable_load ISO_N KEEP_N TAIL_N VDD VSS

* WIRING
* One column's wiring on each line in its extraction (build/extracted/column.spice from
* `signoff extract signoff/column.toml column`, every capacitor on the net summed)
Ciso ISO_N VSS 2.20f
Ckeep KEEP_N VSS 1.97f
Ctail TAIL_N VSS 1.64f

* TAIL DRIVE
XMPTD tail_en TAIL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNTD tail_en TAIL_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNT VSS tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* ISOLATION
* An idle column holds its bitlines and sense nodes at VDD.
XMPIL VDD ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMPIR VDD ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* KEEPERS
XMPKL VDD KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPKR VDD KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends enable_load

* The three lines from the decode across 16 columns, 2.5 ohm a column (10 um of metal1), for a
* bench that draws only the last one or two columns. Columns 0 to 13 hang their gates and
* wiring on their own taps; taps 14 and 15 are ports for the bench's columns.
.subckt enable_lines REN SAE ISO_N14 KEEP_N14 TAIL_N14 ISO_N15 KEEP_N15 TAIL_N15 VDD VSS
Xenable REN SAE iso_n keep_n tail_n VDD VSS sense_enable

Riso_n_0 iso_n iso_n_0 2.5
Riso_n_1 iso_n_0 iso_n_1 2.5
Riso_n_2 iso_n_1 iso_n_2 2.5
Riso_n_3 iso_n_2 iso_n_3 2.5
Riso_n_4 iso_n_3 iso_n_4 2.5
Riso_n_5 iso_n_4 iso_n_5 2.5
Riso_n_6 iso_n_5 iso_n_6 2.5
Riso_n_7 iso_n_6 iso_n_7 2.5
Riso_n_8 iso_n_7 iso_n_8 2.5
Riso_n_9 iso_n_8 iso_n_9 2.5
Riso_n_10 iso_n_9 iso_n_10 2.5
Riso_n_11 iso_n_10 iso_n_11 2.5
Riso_n_12 iso_n_11 iso_n_12 2.5
Riso_n_13 iso_n_12 iso_n_13 2.5
Riso_n_14 iso_n_13 ISO_N14 2.5
Riso_n_15 ISO_N14 ISO_N15 2.5
Rkeep_n_0 keep_n keep_n_0 2.5
Rkeep_n_1 keep_n_0 keep_n_1 2.5
Rkeep_n_2 keep_n_1 keep_n_2 2.5
Rkeep_n_3 keep_n_2 keep_n_3 2.5
Rkeep_n_4 keep_n_3 keep_n_4 2.5
Rkeep_n_5 keep_n_4 keep_n_5 2.5
Rkeep_n_6 keep_n_5 keep_n_6 2.5
Rkeep_n_7 keep_n_6 keep_n_7 2.5
Rkeep_n_8 keep_n_7 keep_n_8 2.5
Rkeep_n_9 keep_n_8 keep_n_9 2.5
Rkeep_n_10 keep_n_9 keep_n_10 2.5
Rkeep_n_11 keep_n_10 keep_n_11 2.5
Rkeep_n_12 keep_n_11 keep_n_12 2.5
Rkeep_n_13 keep_n_12 keep_n_13 2.5
Rkeep_n_14 keep_n_13 KEEP_N14 2.5
Rkeep_n_15 KEEP_N14 KEEP_N15 2.5
Rtail_n_0 tail_n tail_n_0 2.5
Rtail_n_1 tail_n_0 tail_n_1 2.5
Rtail_n_2 tail_n_1 tail_n_2 2.5
Rtail_n_3 tail_n_2 tail_n_3 2.5
Rtail_n_4 tail_n_3 tail_n_4 2.5
Rtail_n_5 tail_n_4 tail_n_5 2.5
Rtail_n_6 tail_n_5 tail_n_6 2.5
Rtail_n_7 tail_n_6 tail_n_7 2.5
Rtail_n_8 tail_n_7 tail_n_8 2.5
Rtail_n_9 tail_n_8 tail_n_9 2.5
Rtail_n_10 tail_n_9 tail_n_10 2.5
Rtail_n_11 tail_n_10 tail_n_11 2.5
Rtail_n_12 tail_n_11 tail_n_12 2.5
Rtail_n_13 tail_n_12 tail_n_13 2.5
Rtail_n_14 tail_n_13 TAIL_N14 2.5
Rtail_n_15 TAIL_N14 TAIL_N15 2.5

Xload0 iso_n_0 keep_n_0 tail_n_0 VDD VSS enable_load
Xload1 iso_n_1 keep_n_1 tail_n_1 VDD VSS enable_load
Xload2 iso_n_2 keep_n_2 tail_n_2 VDD VSS enable_load
Xload3 iso_n_3 keep_n_3 tail_n_3 VDD VSS enable_load
Xload4 iso_n_4 keep_n_4 tail_n_4 VDD VSS enable_load
Xload5 iso_n_5 keep_n_5 tail_n_5 VDD VSS enable_load
Xload6 iso_n_6 keep_n_6 tail_n_6 VDD VSS enable_load
Xload7 iso_n_7 keep_n_7 tail_n_7 VDD VSS enable_load
Xload8 iso_n_8 keep_n_8 tail_n_8 VDD VSS enable_load
Xload9 iso_n_9 keep_n_9 tail_n_9 VDD VSS enable_load
Xload10 iso_n_10 keep_n_10 tail_n_10 VDD VSS enable_load
Xload11 iso_n_11 keep_n_11 tail_n_11 VDD VSS enable_load
Xload12 iso_n_12 keep_n_12 tail_n_12 VDD VSS enable_load
Xload13 iso_n_13 keep_n_13 tail_n_13 VDD VSS enable_load
.ends enable_lines
