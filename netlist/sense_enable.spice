* Sense enables of the 16 columns, decoded once from the registered read window and sense enable
.subckt sense_enable REN SAE ISO_N KEEP_N TAIL_N VDD VSS

* INPUT BUFFERS
* Each input feeds three decode gates of about 15 fF in all, and keeps the synthesised logic
* off that load.
Xbuf_ren REN VSS VSS VDD VDD ren_b sky130_fd_sc_hd__buf_2
Xbuf_sae SAE VSS VSS VDD VDD sae_b sky130_fd_sc_hd__buf_2

* DECODE
* ISO_N = not (REN and not SAE): 32 isolation gates and the line, about 100 fF, so x4
Xiso sae_b ren_b VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__nand2b_4
* KEEP_N = REN or SAE: 32 keeper gates and the line, about 90 fF, so x4
Xkeep ren_b sae_b VSS VSS VDD VDD KEEP_N sky130_fd_sc_hd__or2_4
* TAIL_N = not (SAE and REN): 16 local inverters and the line, about 60 fF. SAE sits next to
* the output, so the tails start one gate after sae_b. Half the isolation driver's strength
* keeps the tails behind ISO_N at every column.
Xtail sae_b ren_b VSS VSS VDD VDD TAIL_N sky130_fd_sc_hd__nand2_2
.ends sense_enable
