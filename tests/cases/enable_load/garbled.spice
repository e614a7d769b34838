* cut off in the middle of a device
.subckt enable_load ISO_N KEEP_N TAIL_N VDD VSS
XMPTD tail_en TAIL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNTD tail_en TAIL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=
