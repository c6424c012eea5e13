* sickle_opamp: two-stage Miller op-amp, NMOS cascodes on the pair
* Sized by the procedure (references, section 7-1): Cc against the 2 pF load,
* p2 = gm6/CL above the unity-gain frequency, I5 from the slew rate, and the
* systematic-offset ratio (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 2 x 30/6 = 10.
* Figures: signoff sim, schematic, 2026-12-25 (notes, entry 29).
.subckt sickle_opamp VDD VSS INP INN OUT NB PB PD PDB
* pair: LVT, 30 uA a side, L 2 (its drains are cascoded, so L buys no gain);
* W 28 keeps Cgs at X small (feedback factor) and Vdsat ~ 0.1 V at ss_cold
XM1 D1 INN TL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
XM2 D2 INP TL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
* cascodes: LVT, weak inversion, L 0.5 for little capacitance on N0 and N1;
* D1 stays off VDD, so M1's Cgd no longer couples supply ripple onto X
XMC1 N0 VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
XMC2 N1 VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
* mirror: LVT PFET, L 2 for the first stage's gain (its ro alone loads N1);
* W/L 36 centres Vsg3 - Vsg6 (-8 to +14 mV over the corners; the rule's 33.6
* leaves +24 mV at ff_cold, M6 being shorter)
XM3 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=72 nf=8 ad=10.44 as=13.05 pd=76 ps=95
XM4 N1 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=72 nf=8 ad=10.44 as=13.05 pd=76 ps=95
* tail: 6 NB units, 60 uA; slew rate I5/Cc ~ 20 V/us
XM5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=48 nf=6 ad=6.96 as=6.96 pd=53.16 ps=53.16
* cascode bias, referred to the tail (not to VDD): VCAS = V(TL) + Vgs(MCB).
* MCB runs far denser than MC1, so M1's Vds = Vgs(MCB) - Vgs(MC1) ~ 0.25 V,
* and it tracks INP in normal (VCM) and follower (VIN 0.8 to 1.0 V) modes;
* W 1 L 6 splits the room between TL and N0 evenly at ss_cold (M1, MC1
* >= 100 mV above Vdsat). MCP: 2.5 uA from the bias block's PB
XMCB VCAS VCAS TL VSS sky130_fd_pr__nfet_01v8_lvt L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP VCAS PB VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output: LVT PFET, 300 uA, W/L 336: Vdsat small enough for OUT = 1.3 V on
* 1.62 V; L 1 keeps its gate (N1's capacitance, which sets the Rz pole) small
XM6 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=336 nf=28 ad=48.7 as=52.2 pd=370 ps=396
* sink: 30 NB units, 300 uA
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=240 nf=30 ad=33.4 as=36.2 pd=248 ps=270
* Rz: triode LVT PFET on N1's side, well on its source (R6); its gate RG comes
* from a replica of M6 (MR6 at M6's density, 10 uA) and a diode at M8's
* length (MR8), so Rz tracks 1/gm6. W 96: phase margin 65.8 deg at ff_hot;
* narrower raises Rz at ss_cold until its pole meets the unity-gain frequency
* there (the core's own loop: 63 deg at W 90, 74 deg at W 96)
XM8 CC RG N1 N1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=8 ad=11.6 as=13.9 pd=94 ps=111
XMR6 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=11.2 nf=2 ad=1.62 as=1.62 pd=13 ps=13
XMR8 RG RG R1 R1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=2.32 pd=18.58 ps=18.58
* replica current: one NB unit, 10 uA
XMR9 RG NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc = 2.9 pF, two 1.45 pF MIM units, bottom plates on OUT: with Rz, phase
* margin >= 65.8 deg and settling <= 334 ns at every corner (schematic)
XCC1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
XCC2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=26.78 l=26.78
* Power-down (PD high, PDB low; NB and PB are pulled in the bias block):
* N1 to VDD turns M6 off (its 336 um then leak 0.31 uA at ff_hot into OUT,
* which S4 and S5 hold at VREF); VCAS to VSS turns the cascodes off. W 1 on
* N1: M6's gate is 2.7 pF. HVT PFET: off in normal mode, it leaks pA into N1
XPD5 N1   PDB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 VCAS PD  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sickle_opamp
