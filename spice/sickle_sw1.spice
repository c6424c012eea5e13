* sickle_sw1: bottom-plate switch of one input unit (250 fF): S1 and S2 of
* gain groups 1 and 2, a quarter of sickle_sw, so the unit's RC is as before
.subckt sickle_sw1 A B EN VDD VSS
* edge regenerator. Its PFETs are HVT at 1.4 x the regular width (the same
* drive): a regular L 0.15 PFET leaks 57 nA/um at ff_hot, and in power-down
* every off PFET of the chains would take the supply current past 1 uA
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I1, minimum
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2 drives the TG into GP (~ 33 fF) and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I3 drives GN (~ 23 fF), sized with the TG so that GN and GP edges coincide
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* always-on TG: one inverter's delay without the inversion (regular PFET:
* always on, it leaks nothing)
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* main PFET 7 um, NFET 4 um, one finger each: Ron <= 3.4 kOhm over 0.5 to
* 1.3 V at ss_cold into 250 fF, the time constant of sickle_sw into 1 pF
XMP B GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN B GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies on B: half-size single fingers, the opposite drives (R11)
XDP B GN B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XDN B GP B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sickle_sw1
