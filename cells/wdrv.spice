* Junction geometry: as = ad = 0.29*W, ps = pd = 2*(W + 0.29), the stack nodes too, since each
* stack is drawn as two contacted devices joined on li1
.subckt wdrv BL BLB D WEN VDD VSS

* DATA COMPLEMENT
XMPD d_n D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMND d_n D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PULL-DOWN STACKS
* D = 1 pulls BLB low, D = 0 pulls BL low. 2 um stacks take 60 fF below 10% of VDD in 1 ns and
* overpower the pass gate and pull-up of the cell being written. WEN sits on the bitline, so
* a read discharges one off drain and not the data device's channel and stack node.
XMWBL BL WEN sbl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBL sbl d_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMWBR BLB WEN sbr VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNBR sbr D VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* HIGH-SIDE KEEPERS
* Cross-coupled and long, so they hold the undriven bitline against leakage without
* fighting a read split.
XMKL BL BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKR BLB BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends wdrv
