* Junction geometry: as = ad = 0.29*W, ps = pd = 2*(W + 0.29)
.subckt replica WLD_FAR PCH_N TRIP VDD VSS VPW

* RWL DRIVER
* Only the rising RWL is timed, so both stages are skewed towards it.
XMPW1 rwl_n WLD_FAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; no wider than the NMOS, switches below VDD/2
XMNW1 rwl_n WLD_FAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; fires early on the slow far end of WLD
XMPW2 RWL rwl_n VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 30 fF of strap, rails and 2k pass gates
XMNW2 RWL rwl_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; the falling edge, 0.5 ns to 10% at ss

* TRIP GATE
* RBL falls about 10 mV/ps once the on cells conduct, so the trip time is mostly the PMOS
* pulling TRIP up. The wide PMOS lifts the switching point only a little, to 0.71 V at ss
* and 1.4 V.
XMPT TRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; three timing gates on TRIP
XMNT TRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; resets TRIP only after precharge

* PRECHARGE
Xpre RBL RBLB PCH_N VDD precharge

* CELLS
* Row 0 is drawn next to the periphery. The first four rows are on cells, which RWL selects.
* Four gave the earliest trip on the extracted column: fewer cells slow RBL, and more load RWL.
Xdummy_top RBL RBLB VDD VSS VPW bitcell_dummy
Xcell0 RBL RBLB RWL VDD VSS VPW replica_cell_on
Xcell1 RBL RBLB RWL VDD VSS VPW replica_cell_on
Xcell2 RBL RBLB RWL VDD VSS VPW replica_cell_on
Xcell3 RBL RBLB RWL VDD VSS VPW replica_cell_on
Xcell4 RBL RBLB VDD VSS VPW replica_cell_off
Xcell5 RBL RBLB VDD VSS VPW replica_cell_off
Xcell6 RBL RBLB VDD VSS VPW replica_cell_off
Xcell7 RBL RBLB VDD VSS VPW replica_cell_off
Xcell8 RBL RBLB VDD VSS VPW replica_cell_off
Xcell9 RBL RBLB VDD VSS VPW replica_cell_off
Xcell10 RBL RBLB VDD VSS VPW replica_cell_off
Xcell11 RBL RBLB VDD VSS VPW replica_cell_off
Xcell12 RBL RBLB VDD VSS VPW replica_cell_off
Xcell13 RBL RBLB VDD VSS VPW replica_cell_off
Xcell14 RBL RBLB VDD VSS VPW replica_cell_off
Xcell15 RBL RBLB VDD VSS VPW replica_cell_off
Xdummy_bottom RBL RBLB VDD VSS VPW bitcell_dummy
.ends replica

* The bitcell with its BL-side node tied to VSS, so the cell pulls BL down whenever WL is up.
.subckt replica_cell_on BL BLB WL VDD VSS VPW

* TRUE SIDE
Xpulldown_q VSS qb VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_q VSS qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_q BL WL VSS VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell

* COMPLEMENT SIDE
Xpulldown_qb qb VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_qb qb VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_qb BLB WL qb VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell
.ends replica_cell_on

* The bitcell with its wordline on VSS and its BL-side node tied to VDD, so its pass gate
* sees no drain voltage while BL is high.
.subckt replica_cell_off BL BLB VDD VSS VPW

* TRUE SIDE
Xpulldown_q VDD qb VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_q VDD qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_q BL VSS VDD VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell

* COMPLEMENT SIDE
Xpulldown_qb qb VDD VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_qb qb VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_qb BLB VSS qb VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell
.ends replica_cell_off
