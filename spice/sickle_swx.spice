* sickle_swx: LVT transmission gate with half-size dummies (SP's two halves)
.subckt sickle_swx A X EN VDD VSS
* edge regenerator. Its PFETs are HVT at 1.4 x the regular width (the same
* drive): a regular L 0.15 PFET leaks 57 nA/um at ff_hot, and in power-down
* every off PFET of the chains would take the supply current past 1 uA;
* 0.1 to 1 ns phase edges arrive alike
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2 drives the TG into GP and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* I3 drives GN, sized with the TG so that GN and GP cross mid-rail together
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on TG: one inverter's delay without the inversion
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* main PFET, 2 x 6.5 um, L at the LVT minimum (charge goes as L^2 / mu Ron)
XMP X GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
* main NFET, 2 x 4 um: carries VIN 0.8 to 1.0 V, where the PFET alone is weak
XMN X GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* dummies: one finger each, both diffusions on X, the opposite drive, so both
* mains are off before either dummy conducts (R11)
XDP X GN X VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XDN X GP X VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_swx
