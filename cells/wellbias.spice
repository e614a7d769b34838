.subckt wellbias EN VPW VDD VSS
* Junctions: every diffusion as a single finger, area W x 0.29 and perimeter 2 x (W + 0.29).

* ENABLE
Xenable_p enable_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum inverter
Xenable_n enable_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum inverter
Xheader supply enable_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; under 5 mV drop at 15 uA
Xclamp VPW enable_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; holds VPW at VSS in standby

* DIVIDER
Xdivider0 supply top1 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider1 top1 top2 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider2 top2 top3 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider3 top3 top4 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider4 top4 top5 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider5 top5 top6 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider6 top6 top7 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider7 top7 top8 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider8 top8 top9 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider9 top9 top10 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider10 top10 top11 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider11 top11 top12 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider12 top12 top13 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider13 top13 tap VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider14 tap bottom1 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider15 bottom1 bottom2 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider16 bottom2 bottom3 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider17 bottom3 bottom4 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider18 bottom4 bottom5 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider19 bottom5 bottom6 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider20 bottom6 bottom7 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider21 bottom7 bottom8 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider22 bottom8 bottom9 VSS sky130_fd_pr__res_high_po_0p35 l=50
Xdivider23 bottom9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50

* REPLICA
Xload supply sense VSS sky130_fd_pr__res_high_po_0p35 l=70
Xreplica0_0 sense tap string0_1 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_1 string0_1 tap string0_2 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_2 string0_2 tap string0_3 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_3 string0_3 tap string0_4 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_4 string0_4 tap string0_5 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_5 string0_5 tap string0_6 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_6 string0_6 tap string0_7 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica0_7 string0_7 tap VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_0 sense tap string1_1 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_1 string1_1 tap string1_2 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_2 string1_2 tap string1_3 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_3 string1_3 tap string1_4 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_4 string1_4 tap string1_5 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_5 string1_5 tap string1_6 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_6 string1_6 tap string1_7 VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy
Xreplica1_7 string1_7 tap VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; bitcell pull-down copy

* FOLLOWER AND SINK
Xfollower supply sense VPW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; follower
Xsink VPW tap VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; sink

* DECOUPLING
Xdecouple0 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple1 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple2 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple3 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple4 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdecouple5 VPW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends wellbias
