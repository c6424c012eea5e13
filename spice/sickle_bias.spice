* sickle_bias: bias and VCM of sickle-zero
.subckt sickle_bias VDD VSS IBIAS NB PB VCM VCMS PD PDB
* chain: VR = Vgs(MB) + 10 uA x RV ~ 1.04 V, referred to VSS, not to VDD (R2, R13)
* RF keeps the IBIAS wiring off the filtered VR node
XRF IBIAS VR VSS sky130_fd_pr__res_high_po w=0.69 l=10
* RV: three 24 um res_high_po segments (~ 35 kOhm). Not res_xhigh_po: noiseless in ngspice
XRV1 VR  RV1 VSS sky130_fd_pr__res_high_po w=0.69 l=24
XRV2 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.69 l=24
XRV3 RV2 NB0 VSS sky130_fd_pr__res_high_po w=0.69 l=24
* MB: the chain's diode, the NFET unit (W 8, L 2 at 10 uA)
XMB NB0 NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MC1: VR filter, 20 x 20 um gate (~ 3.5 pF): 1 MHz corner on RV's noise
XMC1 VSS VR VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VCM buffer: folded cascode in unity gain, mirror referred to VSS, so that
* VDD ripple reaches both halves alike and cancels (VDD to VCM <= -50 dB)
* pair: LVT, 5 uA a side, weak inversion; drains at the folding nodes FA, FB
XMA1 FA VR   TA VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMA2 FB VCMS TA VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* tail: one NFET unit, 10 uA
XMA5 TA NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* current sources, 10 uA each: regular PFET, Vdsat ~ 0.12 V
XMP1 FA PB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMP2 FB PB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* cascodes: LVT PFET, 5 uA, weak inversion
XMC3 DM PC FA VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XMC4 VCM PC FB VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
* mirror, referred to VSS: diode on the VR side
XMN1 DM DM VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 VCM DM VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PB: PFET diode as MP1, fed 10 uA by an NFET unit copying MB
XMB1 PB NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* PC: narrow LVT PFET diode at 5 uA, Vsg ~ Vsg(MC3) + 0.25 V: folding nodes ~ 0.25 V under VDD
XMB2 PC NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC PC PC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
* MC2: VCM decoupling and the buffer's dominant pole, 20 x 20 um (~ 3.5 pF)
XMC2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NB: PFET copy of MP1 into the diode MN (one unit, 10 uA); M5, M7 and MR9 copy
* it. Kept off the RV chain: tail and sink kicks on NB left 0.8 mV of memory
XMP3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Power-down (mode 11, PD high, PDB low): the gates of every current path
* pulled to the rail that turns it off, and the buffer's output to VSS. IBIAS
* is then held by RF and RV (about 45 kOhm) to NB0 at VSS. Minimum devices:
* each only discharges its node (NB 4 pF, VCM 3.5 pF, PB 2.2 pF: under
* 0.2 us at ss_cold) against sources that are off. PFETs are HVT: a regular
* PFET leaks 57 nA/um at ff_hot into its node, 86 pA/um as HVT
XPD0 NB0 PD  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 NB  PD  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 VCM PD  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD3 PB  PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 PC  PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sickle_bias
