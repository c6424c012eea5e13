* sickle_sw2: bottom-plate switch of gain group 3 (input units 3 and 4,
* 500 fF): its S1 and S2, half of sickle_sw, so each unit's RC is as before
.subckt sickle_sw2 A B EN VDD VSS
* edge regenerator. Its PFETs are HVT at 1.4 x the regular width (the same
* drive): a regular L 0.15 PFET leaks 57 nA/um at ff_hot, and in power-down
* every off PFET of the chains would take the supply current past 1 uA
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I1, minimum: I2 is half of sickle_sw's
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2 drives the TG into GP (~ 65 fF) and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I3 drives GN (~ 45 fF), sized with the TG so that GN and GP edges coincide
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* always-on TG: one inverter's delay without the inversion (regular PFET:
* always on, it leaks nothing)
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* main PFET 2 x 7 um, NFET 2 x 4 um: Ron <= 1.7 kOhm over 0.5 to 1.3 V at
* ss_cold into 500 fF, the time constant of sickle_sw into 1 pF
XMP B GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XMN B GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* dummies on B: one finger of each unit, the opposite drives (R11)
XDP B GN B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XDN B GP B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_sw2
