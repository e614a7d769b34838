* Junction geometry: as = ad = 0.29*W, ps = pd = 2*(W + 0.29); stack nodes 0.15*W and W + 0.3
.subckt senseamp BL BLB SAE REN Q VDD VSS

* ENABLE LOGIC
* iso_n = NOT(REN AND NOT SAE), keep_n = REN OR SAE
XMPSI sae_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMNSI sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 ; pulls sae_n down onto six gates
XMPRI ren_n REN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMNRI ren_n REN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMPIA iso_n REN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPIB iso_n sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 ; turns the isolation off against its long feed
XMNIA iso_n REN iso_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.13 ad=0.24 ps=1.14 pd=2.26
XMNIB iso_s sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.13 ps=2.26 pd=1.14
XMPKA keep_n ren_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPKB keep_n sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMNKA keep_n ren_n keep_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.13 ad=0.24 ps=1.14 pd=2.26
XMNKB keep_s sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.13 ps=2.26 pd=1.14

* TAIL DRIVE
* The tail gate goes through two inverters so that it turns on with the isolation turning off,
* one gate delay after sae_n falls, rather than while the bitlines still load the sense nodes.
XMPTD tail_en sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XMNTD tail_en sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* ISOLATION
* matched pair, wide enough to follow the bitline within 0.1 ns of the read window
XMPIL BL iso_n sn VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPIR BLB iso_n snb VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* KEEPERS
* hold both sense nodes at VDD outside the read window, against a bitline at 0 V
XMPKL sn keep_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPKR snb keep_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* LATCH
* NMOS pair 1.0 um2 and PMOS pair 0.5 um2 for about 6 mV of sigma with the isolation loads
XMNL sn snb tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNR snb sn tail VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPL sn snb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPR snb sn VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
* tail as wide as one pair device, so the common source falls fast
XMNT tail tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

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
* while both sense nodes rest high.
XMPQA q_s q_reset VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.3 ps=4.58 pd=2.3
XMPQB Q qb q_s VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.3 ad=0.58 ps=2.3 pd=4.58
XMNQA Q q_reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMNQB Q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMPBA qb_s q_set VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.3 ps=4.58 pd=2.3
XMPBB qb Q qb_s VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.3 ad=0.58 ps=2.3 pd=4.58
XMNBA qb q_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMNBB qb Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
.ends senseamp
