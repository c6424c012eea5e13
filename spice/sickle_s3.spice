* sickle_s3: summing-node switch S3, PFET only
.subckt sickle_s3 A X EN FOL VDD VSS
* edge regenerator. Its PFETs are HVT at 1.4 x the regular width (the same
* drive): a regular L 0.15 PFET leaks 57 nA/um at ff_hot, and in power-down
* every off PFET of the chains would take the supply current past 1 uA
XI0P E1 EN  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI0N E1 EN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P E2 E1  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XI1N E2 E1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* I2 drives the TG into GP and I3's input
XI2P E3 E2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4.2 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
XI2N E3 E2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* I3 drives GN, the dummy's gate
XI3P GN E3  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XI3N GN E3  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on TG into GP: one inverter's delay without the inversion
XTGN E3 VDD GP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGP E3 VSS GP  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* main PFET, 2 x 8 um: Ron <= 0.7 kOhm at VCM at every corner (R1)
XMP X GP A VW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* dummy: one finger, both diffusions on X, opposite drive
XDP X GN X VW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VW: the n-well of MP and DP, held in AMP. X floats in AMP, and its
* junctions to this well coupled VDD's 100 kHz tone onto it (extracted core:
* 45.0 dB of PSRR at ss_cold, 52.0 dB with the well on a quiet source). MWS
* ties the well to VDD while AZE is high (E1 low) and lets go as S3 opens, so
* the well keeps the supply's value of the instant X's charge is fixed: in
* AMP neither moves. Power-up and the held modes keep AZE high. CW (a
* 20 x 20 um gate, about 3.4 pF) holds VW: MWS's own charge moves it by
* well under a millivolt. In AMP the held well joins X to OUTS through the
* junctions (about 20 and 23 fF with the drawn wiring) in series with CW:
* about 0.1 fF beside Cf, an estimate; the extracted gain rows include it
XMWS VW E1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCW VSS VW VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* follower NFET: X follows VIN down to 0.8 V in follower mode, where the PFET
* alone barely conducts at ss_cold; gated by FOL only, so static in normal mode
XMF X FOL A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_s3
