.subckt bitcell BL BLB WL VDD VSS VPW
* Junctions: every diffusion as a single finger, area W x 0.29 and perimeter 2 x (W + 0.29).

* TRUE SIDE
Xpulldown_q q qb VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; beta ratio 3.2 to the pass gate
Xpullup_q q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width, weakest against the pass gate
Xpass_q BL WL q VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; long channel for read stability

* COMPLEMENT SIDE
Xpulldown_qb qb q VSS VPW sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; beta ratio 3.2 to the pass gate
Xpullup_qb qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum width, weakest against the pass gate
Xpass_qb BLB WL qb VPW sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 ; long channel for read stability
.ends bitcell
