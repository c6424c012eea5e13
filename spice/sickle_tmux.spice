* sickle_tmux: analog test mux onto ATB (VOUT, NB, INP)
.subckt sickle_tmux VDD VSS ATB VOUT NB INP TE1 TE2 TE3
XG1 VOUT ATB TE1 VDD VSS sickle_tmux_tg
XG2 NB   ATB TE2 VDD VSS sickle_tmux_tg
XG3 INP  ATB TE3 VDD VSS sickle_tmux_tg
.ends sickle_tmux

.subckt sickle_tmux_tg A B EN VDD VSS
* select inverter, minimum size: switches only at a mode change. HVT PFET:
* with the gate closed (readable in power-down) it would leak 48 nA at ff_hot
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* LVT pass devices reach 0.5 to 1.3 V at ss_cold; L 0.5 for low off leakage
* from the read nodes at the hot corners
XMN A EN  B VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_tmux_tg
