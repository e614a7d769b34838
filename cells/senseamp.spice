* Junction geometry: as = ad = 0.29*W, ps = pd = 2*(W + 0.29); stack nodes 0.15*W and W + 0.3
.subckt senseamp BL BLB ISO_N KEEP_N TAIL_N Q VDD VSS

* TAIL DRIVE
* One local inverter, so the tail gate stays off the shared line and turns on one stage after
* this column sees TAIL_N fall. Its NMOS is as wide as its PMOS, so the tail gate stays below
* Vtn until TAIL_N is well down: at ff, 1.95 V the isolation needs three quarters of the
* supply on ISO_N before it is off, and the tail only a quarter.
XMPTD tail_en TAIL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNTD tail_en TAIL_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ISOLATION
* Matched pair at 0.7 um rather than 1.0, which lightens ISO_N and put the isolation 16 ps
* further ahead of the tails at ff, 1.95 V.
XMPIL BL ISO_N sn VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMPIR BLB ISO_N snb VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* KEEPERS
* hold both sense nodes at VDD outside the read window, against a bitline at 0 V
XMPKL sn KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPKR snb KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* LATCH
* NMOS pair 1.0 um2 and PMOS pair 0.5 um2 for 26 mV of offset at 3 sigma on the extracted
* column (ss, 30 samples). Three quarters of that area gave 34 mV.
XMNL sn snb tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNR snb sn tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPL sn snb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR snb sn VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Tail at three quarters of a pair device. Its gate swings on every read, and a full-width
* tail gained no access time at ss for 2.8 uW more read power.
XMNT tail tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* OUTPUT BUFFERS
* Each sense node drives one matched inverter, and only that, so the latch behind them loads
* both nodes alike whatever it holds. Strong NMOS put the trip near 0.4 x VDD, so a node must
* fall well below the common-mode dip of the firing before its latch input rises.
XMPRS q_reset sn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNRS q_reset sn VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPST q_set snb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMNST q_set snb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT LATCH
* Q = NOR(q_reset, qb), qb = NOR(q_set, Q): set when snb falls, reset when sn falls, and held
* while both sense nodes rest high. Q and qb both swing on every read that changes the data,
* so the PMOS stacks are 1.0 um, 2 uW of read power less than 1.5 um for 0.03 ns of access.
XMPQA q_s q_reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=1.3
XMPQB Q qb q_s VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.15 ad=0.29 ps=1.3 pd=2.58
XMNQA Q q_reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMNQB Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMPBA qb_s q_set VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=1.3
XMPBB qb Q qb_s VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.15 ad=0.29 ps=1.3 pd=2.58
XMNBA qb q_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMNBB qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
.ends senseamp
