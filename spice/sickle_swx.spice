* sickle_swx: summing-node switch (S3, and the two halves of SP).
* Ports: A   far side (S3: the op-amp output OUTS; SP: VCM or VIN)
*        X   the high-impedance side (S3: summing node X; SP: op-amp INP)
*        EN  logic-level enable, 1 = closed (0 / VDD)
*        VDD VSS
* An LVT transmission gate, PFET-led: X sits at VCM ~ 1.15 V, where the NFET
* has 0.47 V of gate drive at 1.62 V and barely conducts (R2). The PFET sets
* Ron: 2 x 6.5 um / 0.35 um (L at the pfet_01v8_lvt minimum, since channel
* charge goes as L^2 / (mu Ron)) gives 0.54 kOhm at ss_cold and 0.64 kOhm
* at ss_hot with both sides at the core's VCM (headroom bench, ron_s3_ohm,
* CI run at 7896aa9), under the 0.7 kOhm of R1 at both slow corners. The NFET (2 x 4 um / 0.15 um) carries the follower-mode range
* 0.8 to 1.0 V, where the PFET alone is several kOhm.
* Each main device is two fingers of one unit; its dummy is one finger of the
* same unit, so the dummy holds exactly half the channel and the same overlap
* (both of its diffusions on X) in the same model bin. The X diffusion of the
* mains is the shared centre one, to keep X's junctions to VDD small (R13).
* Gate drives: EN -> I0 -> I1 -> I2 regenerates the edge (so 0.1 to 1 ns bench
* edges all arrive alike); then I2 -> always-on TG -> GP (PFET main) and
* I2 -> I3 -> GN (NFET main). The TG is sized to match I3's delay, so GP and
* GN cross mid-rail together. The dummies take the opposite drives: the PFET
* dummy's gate is GN, the NFET dummy's gate is GP. With X at 1.15 V the PFET
* main stops conducting when GP rises past ~ 0.6 V and its dummy starts when
* GN falls past the same ~ 0.6 V, after the mid-rail crossing; likewise the
* NFET main stops at GN ~ 1.6 V, its dummy starts at GP ~ 1.6 V. So both mains
* are off before either dummy conducts (R11), and each gate line carries one
* main plus the other dummy, so GP and GN see similar loads.
.subckt sickle_swx A X EN VDD VSS
* edge regenerator: minimum inverters (about 2 fF of load on EN)
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2 drives the TG into GP (~ 50 fF) and I3's input: 3x the first stages
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* I3 drives GN (~ 40 fF): sized with the TG so GN and GP edges coincide
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on TG: the delay of one inverter, without the inversion
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* main PFET: 2 x 6.5 um, Ron <= 0.7 kOhm at both ss corners at 1.15 V (R1)
XMP X GP A VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=13 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
* main NFET: 2 x 4 um, for the follower range 0.8 to 1.0 V; minimum L for charge
XMN X GN A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* dummies: one finger of each unit, both diffusions on X, opposite drives
XDP X GN X VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6.5 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
XDN X GP X VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_swx
