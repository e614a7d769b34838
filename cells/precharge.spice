* Junction geometry: as = ad = 0.29*W, ps = pd = 2*(W + 0.29)
.subckt precharge BL BLB PCH_N VDD
* restores a 1.4 V swing on about 60 fF in under 2 ns at ss
XMPL BL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPR BLB PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* equaliser, half the pull-ups
XMPE BL PCH_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends precharge
