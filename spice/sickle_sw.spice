* sickle_sw: bottom-plate switch (S1, S2, S4, S5).
* Ports: A   source side (S1: VIN; S2, S4: VREF; S5: VOUT), low impedance
*        B   capacitor side (S1, S2: bottom plate B; S4, S5: bottom plate F);
*            the half-size dummies sit here
*        EN  logic-level enable, 1 = closed (0 / VDD)
*        VDD VSS
* A wide LVT transmission gate. The signal spans 0.5 to 1.3 V (S5) and the
* worst point is near 0.875 V, where at ss_cold (1.62 V, -40 C) the NFET has
* ~ 0.1 V of overdrive and the PFET ~ 0.05 V with body effect (R2). Sized from
* unit sweeps (Ohm um at ss_cold, 0.875 V: NFET L 0.15 ~ 0.5 M, PFET L 0.35
* ~ 40 k): PFET 4 x 7 um and NFET 4 x 4 um give Ron ~ 0.85 kOhm worst at
* ss_cold and ~ 0.46 kOhm at ss_hot over 0.5 to 1.3 V, under the 1 kOhm
* target. L at each LVT minimum, since channel charge goes as L^2 / (mu Ron).
* Each main device is four fingers of one unit; its dummy is two fingers of
* the same unit (half the channel, and with both diffusions on B the same
* overlap as the main's B side) in the same bin. B takes the two inner
* diffusions of each main, A the three others.
* Gate drives as in sickle_swx: EN -> I0 -> I1 -> I2 regenerates the edge,
* then I2 -> always-on TG -> GP (PFET main) and I2 -> I3 -> GN (NFET main),
* the TG sized against I3 so GP and GN cross mid-rail together. The dummies
* take the opposite drives (PFET dummy on GN, NFET dummy on GP): both mains
* are off before either dummy conducts (R11). Each gate line carries one main
* and the other dummy: GP ~ 11 um^2 of gate, GN ~ 7 um^2.
.subckt sickle_sw A B EN VDD VSS
* edge regenerator: minimum inverters (about 2 fF of load on EN)
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I1: fan-out of ~ 4 into I2
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* I2 drives the TG into GP (~ 130 fF) and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* I3 drives GN (~ 90 fF): sized with the TG so GN and GP edges coincide
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6   nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3   nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* always-on TG: the delay of one inverter, without the inversion
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8   nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* main PFET: 4 x 7 um, carries 0.875 to 1.3 V; Ron <= 1 kOhm with the NFET
XMP B GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
* main NFET: 4 x 4 um, carries 0.5 to 0.875 V; minimum L for charge
XMN B GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* dummies: two fingers of each unit, all diffusions on B, opposite drives
XDP B GN B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
XDN B GP B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends sickle_sw
