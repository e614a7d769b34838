* P-well load of the 16 x 18 array, bitline drains excluded
.subckt pwell_load VPW VDD VSS

* CELL N+ AT VSS
* Per cell: two pull-down sources (1.0 x 0.29 um each) and the low storage node, whose
* n+ (pull-down drain 1.0 x 0.29 plus pass-gate inner 0.55 x 0.29) the on pull-down holds
* at VSS. 288 cells x 1.03 um2 = 296 um2, perimeter 288 x 9.42 um = 2713 um, in 18 rows.
* Each row is the source and drain junction of an off NMOS with the row's area split
* between them. The kit's diode_pw2nd_05v5 is not used here: its series resistance of
* about 1 nOhm leaves a current error near 0.5 uA a diode at this node, which is more
* than the well draws and made the transient chatter.
Xsource0 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource1 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource2 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource3 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource4 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource5 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource6 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource7 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource8 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource9 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource10 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource11 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource12 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource13 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource14 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource15 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; row of 16 cells
Xsource16 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; dummy row
Xsource17 VSS VSS VSS VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=8.24 ad=8.24 ps=75.4 pd=75.4 ; dummy row

* CELL N+ AT VDD
* High storage node of each cell, reverse biased: 288 x 0.45 um2, perimeter 288 x 4.26 um.
Xhigh VDD VSS VDD VPW sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=64.7 ad=64.7 ps=613 pd=613

* WELL JUNCTION
Xwells VPW VDD VSS pwell_wells

* VERTICAL NPN
* Left out on purpose. The kit's sky130_fd_pr__npn_05v5_W1p00L1p00 is a 1 um2 emitter in
* its own isolated p-well, so 288 copies would add about 5 pF of base-collector and 9 pF of
* collector-substrate capacitance that the shared array well does not have, and would
* flatter the write kick. From its model (is 4.56e-18 A per um2, nf 1.04), 296 um2 of
* emitter at ff, 70 C carries about 1.5 nA at 280 mV and 70 nA at 400 mV of bias, under
* 7% of 1% of the 200 uW read budget (1.1 uA at 1.8 V).
.ends pwell_load

* Well junctions of the whole array, for benches that hold one cell or one column.
* The p-well to deep n-well junction is a capacitor at its bias near 1.5 V reverse. Each drawn
* column extracts 80.6 fF between VPW and VDD (build/extracted/column.spice from
* `signoff extract signoff/column.toml column`), so 16 columns give 1.29 pF. The kit's
* parasitic__diode_pw2dn is not used: in ngspice it put a current near 0.1 mA/V into this
* node, which the generator cannot hold against. Its reverse leakage, a few pA, is left out,
* as is the deep n-well to substrate junction, which only loads VDD.
.subckt pwell_wells VPW VDD VSS
Cwell VPW VDD 1.29p
.ends pwell_wells
