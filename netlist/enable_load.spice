* One undrawn column's sense amplifier gates and wiring on the three sense enable lines
.subckt enable_load ISO_N KEEP_N TAIL_N VDD VSS

* WIRING
* One column's wiring on each line in its extraction (build/extracted/column.spice from
* `signoff extract signoff/column.toml column`, every capacitor on the net summed)
Ciso ISO_N VSS 2.20f
Ckeep KEEP_N VSS 1.97f
Ctail TAIL_N VSS 1.64f

* TAIL DRIVE
XMPTD tail_en TAIL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNTD tail_en TAIL_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNT VSS tail_en VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* ISOLATION
* An idle column holds its bitlines and sense nodes at VDD.
XMPIL VDD ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
XMPIR VDD ISO_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* KEEPERS
XMPKL VDD KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMPKR VDD KEEP_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
.ends enable_load
