* Sense enables of the 16 columns, decoded once from the registered read window and sense enable
.subckt sense_enable REN SAE ISO_N KEEP_N TAIL_N VDD VSS

* INPUT BUFFERS
* sae_b starts every tail, so its buffer is a 4x: 0.19 ns less access at ss than a 2x
Xbuf_ren REN VSS VSS VDD VDD ren_b sky130_fd_sc_hd__buf_2
Xbuf_sae SAE VSS VSS VDD VDD sae_b sky130_fd_sc_hd__buf_4

* ISOLATION
* ISO_N = not (REN and not SAE), on 32 isolation gates and the line, about 75 fF. It is taken
* from SAE ahead of the buffer, two stages in all against four to each tail, because the
* isolation is off only at VDD - |Vtp| while a tail is on at Vtn.
Xsae_n SAE VSS VSS VDD VDD sae_n sky130_fd_sc_hd__inv_2
Xiso sae_n ren_b VSS VSS VDD VDD ISO_N sky130_fd_sc_hd__nand2_8

* KEEPERS
* KEEP_N = REN or SAE, on 32 keeper gates and the line
Xkeep ren_b sae_b VSS VSS VDD VDD KEEP_N sky130_fd_sc_hd__or2_4

* TAILS
* TAIL_N = not (SAE and REN), on 16 local inverters and the line, about 80 fF. SAE sits next
* to the output, so the tails start one gate after sae_b.
Xtail sae_b ren_b VSS VSS VDD VDD TAIL_N sky130_fd_sc_hd__nand2_4
.ends sense_enable
