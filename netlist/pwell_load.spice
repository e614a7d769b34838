* P-well load of the 16 x 18 array, bitline drains excluded
.subckt pwell_load VPW VDD VSS

* CELL N+ AT VSS
* Per cell: two pull-down sources (1.0 x 0.29 um each) and the low storage node, whose
* n+ (pull-down drain 1.0 x 0.29 plus pass-gate inner 0.42 x 0.29) the on pull-down holds
* at VSS. 288 cells x 0.99 um2 = 285 um2, perimeter 288 x 9.16 um = 2638 um, in 18 rows.
Xsource0 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource1 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource2 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource3 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource4 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource5 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource6 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource7 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource8 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource9 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource10 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource11 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource12 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource13 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource14 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource15 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; row of 16 cells
Xsource16 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; dummy row
Xsource17 VPW VSS sky130_fd_pr__diode_pw2nd_05v5 area=15.84 perim=146.6 ; dummy row

* CELL N+ AT VDD
* High storage node of each cell, reverse biased: 288 x 0.41 um2, perimeter 288 x 4.0 um.
Xhigh VPW VDD sky130_fd_pr__diode_pw2nd_05v5 area=118.1 perim=1152

* WELL DIODES
Xwells VPW VDD VSS pwell_wells

* VERTICAL NPN
* Left out on purpose. The kit's sky130_fd_pr__npn_05v5_W1p00L1p00 is a 1 um2 emitter in
* its own isolated p-well, so 288 copies would add about 5 pF of base-collector and 9 pF of
* collector-substrate capacitance that the shared array well does not have, and would
* flatter the write kick. From its model (is 4.56e-18 A per um2, nf 1.04), 285 um2 of
* emitter at ff, 70 C carries about 1.5 nA at 280 mV and 70 nA at 400 mV of bias, under
* 7% of 1% of the 200 uW read budget (1.1 uA at 1.8 V).
.ends pwell_load

* Well diodes alone, for the macro, whose array carries its own cell junctions.
* P-well 41 x 30 um over 16 columns of 2.5 um and 18 rows of 1.6 um with edge margin.
* Deep n-well 3 um wider on each side, 47 x 36 um.
.subckt pwell_wells VPW VDD VSS
Xwell VPW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1230 perim=142
Xdeep VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=1692 perim=166
.ends pwell_wells
