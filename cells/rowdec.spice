* Junction geometry for every MOS: as = ad = 0.29*W (0.29 um contacted diffusion), ps = pd = 2*(W + 0.29)

.subckt rowdec_inv A Y VDD VSS wn=0.42 wp=0.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends rowdec_inv

.subckt rowdec_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMNA Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.15*wn} ad={0.29*wn} ps={wn+0.3} pd={2*(wn+0.29)}
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.15*wn} ps={2*(wn+0.29)} pd={wn+0.3}
.ends rowdec_nand2

.subckt rowdec_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMNA Y A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.15*wn} ad={0.29*wn} ps={wn+0.3} pd={2*(wn+0.29)}
XMNB mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.15*wn} ad={0.15*wn} ps={wn+0.3} pd={wn+0.3}
XMNC mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.15*wn} ps={2*(wn+0.29)} pd={wn+0.3}
.ends rowdec_nand3

.subckt rowdec_nor2 A B Y VDD VSS wn=0.65 wp=2.0
XMPA mid A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.15*wp} ps={2*(wp+0.29)} pd={wp+0.3}
XMPB Y B mid VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.15*wp} ad={0.29*wp} ps={wp+0.3} pd={2*(wp+0.29)}
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends rowdec_nor2

* Output stage on the switched supply VWL. Its n-well stays on VDD, so an idle stage's PMOS
* sees its source fall below its gate and body.
.subckt rowdec_driver A Y VWL VDD VSS wn=2.0 wp=6.0
XMP Y A VWL VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends rowdec_driver

* ROW: NAND3 of the two predecoded lines and the enable, then three inverters onto the
* wordline, whose load is 32 pass gates plus 16 columns of drawn wire (about 75 fF).
.subckt rowdec_row PA PB EN WL VWL VDD VSS
Xnand PA PB EN sel_n VDD VSS rowdec_nand3 wn=1.26 wp=0.84
Xinv1 sel_n s1 VDD VSS rowdec_inv wn=0.42 wp=0.84
Xinv2 s1 s2_n VDD VSS rowdec_inv wn=1.0 wp=2.0
Xinv3 s2_n WL VWL VDD VSS rowdec_driver wn=2.0 wp=6.0
.ends rowdec_row

.subckt rowdec A0 A1 A2 A3 ACTIVE ROW_EN PCH_FAR WLD_FAR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 WLD PCH_N VDD VSS

* ADDRESS COMPLEMENTS
Xia0 A0 a0_n VDD VSS rowdec_inv wn=0.42 wp=0.84
Xia1 A1 a1_n VDD VSS rowdec_inv wn=0.42 wp=0.84
Xia2 A2 a2_n VDD VSS rowdec_inv wn=0.42 wp=0.84
Xia3 A3 a3_n VDD VSS rowdec_inv wn=0.42 wp=0.84

* PREDECODERS
* each line drives four row NAND3 gates (about 10 fF)
Xpa0 a1_n a0_n pa0_n VDD VSS rowdec_nand2
Xpa1 a1_n A0 pa1_n VDD VSS rowdec_nand2
Xpa2 A1 a0_n pa2_n VDD VSS rowdec_nand2
Xpa3 A1 A0 pa3_n VDD VSS rowdec_nand2
Xqa0 pa0_n pa0 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqa1 pa1_n pa1 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqa2 pa2_n pa2 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqa3 pa3_n pa3 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xpb0 a3_n a2_n pb0_n VDD VSS rowdec_nand2
Xpb1 a3_n A2 pb1_n VDD VSS rowdec_nand2
Xpb2 A3 a2_n pb2_n VDD VSS rowdec_nand2
Xpb3 A3 A2 pb3_n VDD VSS rowdec_nand2
Xqb0 pb0_n pb0 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqb1 pb1_n pb1 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqb2 pb2_n pb2 VDD VSS rowdec_inv wn=0.65 wp=1.3
Xqb3 pb3_n pb3 VDD VSS rowdec_inv wn=0.65 wp=1.3

* ROW ENABLE
* The rows open only once the far end of the precharge line is high, so no wordline rises
* while a precharge device still conducts.
* en drives 17 row NAND3 gates (about 55 fF)
Xen_nand ROW_EN PCH_FAR en_n VDD VSS rowdec_nand2 wn=1.26 wp=1.26
Xen_inv en_n en VDD VSS rowdec_inv wn=2.5 wp=5.0

* ROW DRIVERS
Xrow0 pa0 pb0 en WL0 vwl VDD VSS rowdec_row
Xrow1 pa1 pb0 en WL1 vwl VDD VSS rowdec_row
Xrow2 pa2 pb0 en WL2 vwl VDD VSS rowdec_row
Xrow3 pa3 pb0 en WL3 vwl VDD VSS rowdec_row
Xrow4 pa0 pb1 en WL4 vwl VDD VSS rowdec_row
Xrow5 pa1 pb1 en WL5 vwl VDD VSS rowdec_row
Xrow6 pa2 pb1 en WL6 vwl VDD VSS rowdec_row
Xrow7 pa3 pb1 en WL7 vwl VDD VSS rowdec_row
Xrow8 pa0 pb2 en WL8 vwl VDD VSS rowdec_row
Xrow9 pa1 pb2 en WL9 vwl VDD VSS rowdec_row
Xrow10 pa2 pb2 en WL10 vwl VDD VSS rowdec_row
Xrow11 pa3 pb2 en WL11 vwl VDD VSS rowdec_row
Xrow12 pa0 pb3 en WL12 vwl VDD VSS rowdec_row
Xrow13 pa1 pb3 en WL13 vwl VDD VSS rowdec_row
Xrow14 pa2 pb3 en WL14 vwl VDD VSS rowdec_row
Xrow15 pa3 pb3 en WL15 vwl VDD VSS rowdec_row

* DUMMY ROW
* Same NAND3, chain and load as a real row, always selected, so WLD falls with the slowest
* wordline and precharge returns only after it (break before make).
Xrowd VDD VDD en WLD vwl VDD VSS rowdec_row

* DRIVER SUPPLY
* The 17 output stages share VWL, switched on through one header for the cycle, so their 102 um
* of output PMOS leak through 12 um between cycles. The header is sized for the two stages that
* switch in a cycle, the selected row's and the dummy row's.
Xheader_inv ACTIVE header_n VDD VSS rowdec_inv wn=1.0 wp=2.0
XMheader vwl header_n VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* PRECHARGE RELEASE
* PCH_N is high (precharge off) from the start of the cycle, in parallel with the decode, until
* the far end of the dummy wordline has fallen after it.
Xpch_nor ACTIVE WLD_FAR pch_on VDD VSS rowdec_nor2 wn=0.65 wp=2.0
* drives 48 precharge PMOS gates and 16 columns of drawn line (about 110 fF); its rising edge
* releases the rows, so the PMOS is the wide one
Xpch_inv pch_on PCH_N VDD VSS rowdec_inv wn=2.0 wp=8.0

.ends rowdec
