* Self-timed row enable, sense enable and end of cycle
.subckt timing ACTIVE WEN TRIP_EN SA_EXT TRIP ROW_EN SENSE DONE VDD VSS

* MATCHED DECODE DELAY
* One stage of margin, then a copy of the slowest address path: the address inverter, a
* predecode NAND2 and its inverter on a predecode line's load. Each edge has the direction of
* the selected line's own, so the copy tracks the decode at every corner.
Xmargin ACTIVE margin_n VDD VSS rowdec_inv wn=0.42 wp=0.84
Xcopy_address margin_n copy_a VDD VSS rowdec_inv wn=0.42 wp=0.84
Xcopy_nand copy_a VDD copy_n VDD VSS rowdec_nand2
Xcopy_line copy_n decoded VDD VSS rowdec_inv wn=0.65 wp=1.3

* A predecode line: four row NAND3 inputs that never switch their outputs, and 94 um of
* wire along the 16 rows
Xline_load0 decoded VSS VSS line_out0 VDD VSS rowdec_nand3
Xline_load1 decoded VSS VSS line_out1 VDD VSS rowdec_nand3
Xline_load2 decoded VSS VSS line_out2 VDD VSS rowdec_nand3
Xline_load3 decoded VSS VSS line_out3 VDD VSS rowdec_nand3
Cline decoded VSS 10f

* ROW ENABLE
* Rises once the decode has settled and falls with ACTIVE, or with the sense enable in a read,
* so that a read's wordline falls about a nanosecond after its sense enable, not after DONE.
* The bitline has fallen most of the way by then at every corner.
Xrow_enable SENSE decoded ACTIVE VSS VSS VDD VDD ROW_EN sky130_fd_sc_hd__and3b_2

* SENSE ENABLE SELECT
* The replica trip in a self-timed read, or the registered SAE pin with SAE_EXT. Writes enable
* neither, since both selects carry not WE.
Xselect TRIP TRIP_EN SA_EXT VSS VSS VDD VDD SENSE sky130_fd_sc_hd__a21o_2

* READ END
* The sense enable delayed past the output latch's set at every corner, through two
* long-channel inverters, which switch a third of the charge of a chain of delay cells. DONE
* falls as soon as the sense enable does, which happens only after ACTIVE has been cleared.
Xread_input SENSE sense_n VDD VSS timing_skewed_inv nl=0.15 pl=0.15
Xread_delay0 sense_n read_delay0 VDD VSS timing_skewed_inv nl=0.7 pl=0.7
Xread_delay1 read_delay0 read_delay1 VDD VSS timing_skewed_inv nl=0.7 pl=0.7
Xread_sharpen read_delay1 read_delayed VDD VSS timing_skewed_inv nl=0.25 pl=0.25
Xread_end read_delayed SENSE VSS VSS VDD VDD read_done sky130_fd_sc_hd__and2_1

* WRITE END
* The trip comes 0.5 ns or more after the far wordline, which covers the written cell's flip.
Xwrite_end TRIP WEN VSS VSS VDD VDD write_done sky130_fd_sc_hd__and2_1

* TIME-OUT
* Ends a cycle whose sense enable never came: an SAE_EXT read without an SAE pulse. Three
* inverters are long-channel only on the side that carries TRIP's rise, so the chain alone
* takes about 3.6 ns at ff, 1.95 V, 70 C and 12 ns at ss, 1.4 V, 0 C, and is clear again 0.5
* to 1.3 ns after TRIP falls. A read's TRIP pulse never reaches the end, and the
* next cycle cannot inherit a time-out. A minimum inverter keeps the long gates off TRIP.
Xtimeout_input TRIP trip_n VDD VSS timing_skewed_inv nl=0.15 pl=0.15
Xtimeout_delay0 trip_n timeout_delay0 VDD VSS timing_skewed_inv nl=0.15 pl=2.8
Xtimeout_delay1 timeout_delay0 timeout_delay1 VDD VSS timing_skewed_inv nl=2.8 pl=0.15
Xtimeout_delay2 timeout_delay1 timeout_delay2 VDD VSS timing_skewed_inv nl=0.15 pl=2.8
Xtimeout_sharpen timeout_delay2 timeout_n VDD VSS timing_skewed_inv nl=0.25 pl=0.25
Xtimeout_end timeout_n ACTIVE VSS VSS VDD VDD timeout_done sky130_fd_sc_hd__and2b_1

* DONE
Xdone read_done write_done timeout_done VSS VSS VDD VDD DONE sky130_fd_sc_hd__or3_1
.ends timing

* Minimum-width inverter with a channel length of its own on each side, for delay at little
* switched charge
.subckt timing_skewed_inv A Y VDD VSS nl=0.15 pl=0.15
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={pl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={nl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends timing_skewed_inv
