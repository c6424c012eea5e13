* sickle_sw: bottom-plate switch S4, S5 on Cf: wide for settling, as it was
* when S1 and S2 switched all four input units
.subckt sickle_sw A B EN VDD VSS
* edge regenerator. Its PFETs are HVT at 1.4 x the regular width (the same
* drive): a regular L 0.15 PFET leaks 57 nA/um at ff_hot, and in power-down
* every off PFET of the chains would take the supply current past 1 uA
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I1: fan-out of ~ 4 into I2
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I2 drives the TG into GP (~ 130 fF) and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=11.2 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* I3 drives GN (~ 90 fF), sized with the TG so that GN and GP edges coincide
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=8.4 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* always-on TG: one inverter's delay without the inversion (regular PFET:
* always on, it leaks nothing)
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* main PFET 4 x 7 um, NFET 4 x 4 um, L at the LVT minima: Ron <= 0.85 kOhm
* over 0.5 to 1.3 V at ss_cold
XMP B GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
XMN B GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* dummies on B: two fingers of each unit, the opposite drives (R11)
XDP B GN B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XDN B GP B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends sickle_sw
