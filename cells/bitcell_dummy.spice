.subckt bitcell_dummy BL BLB VDD VSS VPW
* The bitcell drawn again with its wordline on VSS, so the row only loads the bitlines and the well.
* Junctions: every diffusion as a single finger, area W x 0.29 and perimeter 2 x (W + 0.29).

* TRUE SIDE
Xpulldown_q q qb VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_q q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_q BL VSS q VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell

* COMPLEMENT SIDE
Xpulldown_qb qb q VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the bitcell
Xpullup_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as the bitcell
Xpass_qb BLB VSS qb VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; as the bitcell
.ends bitcell_dummy
