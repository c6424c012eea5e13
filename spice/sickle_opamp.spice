* sickle_opamp: two-stage Miller op-amp of sickle-zero.
* Ports: VDD VSS INP (non-inverting) INN (inverting) OUT NB (NFET bias gate
*        from sickle_bias; one unit, nfet_01v8 W=8 L=2, carries 10 uA).
* Sized by the gm, slew-rate and systematic-offset procedure of "Design
* Procedure of CMOS OP AMPs and Practical Design Considerations on Noise and
* Offset" (section 7-1), for CL = 2 pF plus the ~ 1.3 pF that S3 hangs on OUT
* in auto-zero:
*   1. Cc = 2 pF (review R14: halves the op-amp noise sampled in AZ).
*   2-3. fu ~ 27 MHz: gm1 = 2 pi fu Cc ~ 0.34 mS; gm6 ~ 1.6 mS with Rz
*        cancelling p2 (R6).
*   4. SR = I5/Cc = 50 uA / 2 pF = 25 V/us; I7 = 150 uA (I7/CL >> SR).
*   5. systematic offset: M6 carries I7 at the Vsg that M4 has at I5/2
*      (M6's W set by simulation, since M6's L differs from M4's).
* Budgets (architecture, "Budgets"): A1 >= 40 dB (L = 2 in M1-M4),
* A2 >= 32 dB (L >= 1 in M6/M7, M6 gm/Id >= 10), 200 uA in the second stage.
* Inputs: INP on M2 (output side of the mirror), INN on M1.
.subckt sickle_opamp VDD VSS INP INN OUT NB
* M1/M2: LVT input pair, 25 uA each at gm/Id ~ 14 (moderate inversion):
* gm1 ~ 0.34 mS. LVT keeps the tail above Vdsat with INP at VCM 1.15 V and in
* follower mode down to VIN = 0.8 V at ss_cold (R3). L = 2 for A1 (R5).
XM1 N0 INN TL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XM2 N1 INP TL VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=24 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
* M3/M4: LVT PFET mirror: regular-Vt PFETs (|Vt| ~ 1 V) would leave the pair
* no drain headroom at 1.62 V. L = 2 for A1; W = 54 puts Vsg ~ 0.65 V at tt,
* ~ 0.84 V at ss_cold.
XM3 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=54 nf=6 ad=7.83 as=7.83 pd=57.48 ps=57.48
XM4 N1 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=54 nf=6 ad=7.83 as=7.83 pd=57.48 ps=57.48
* M5: tail, 5 units of the NB diode (50 uA); Vdsat ~ 0.15 V.
XM5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=5 ad=5.8 as=5.8 pd=44.32 ps=44.32
* M6: LVT PFET common source, 150 uA, gm/Id ~ 10 (gm6 ~ 1.5 mS): Vsd at
* VOUT = 1.3 V on 1.62 V is 0.32 V, >= 0.1 V above Vdsat (R4). L = 1 (R5).
XM6 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=16 ad=23.2 as=23.2 pd=172.32 ps=172.32
* M7: sink, 15 units of the NB diode (150 uA), L = 2 as the unit for the ratio.
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=120 nf=15 ad=17.4 as=17.4 pd=130.32 ps=130.32
* Rz: triode LVT PFET M8 on the first-stage side (N1 to CC), well on its
* source N1 (R6). Its gate comes from the replica MR6 (M6 at 1/15 of its
* current density times... 10 uA in W/15) and the diode MR8: Vsg8 = Vsg(MR8),
* so 1/Rz = k8 (W/L)8 Vov(MR8) tracks gm6 = sqrt(2 k6 (W/L)6 I6): Rz gm6 =
* sqrt((W/L)6 (W/L)R8 I6/IR) / (W/L)8, free of mobility and Vt to first
* order. Target Rz ~ (1 + CL/Cc)/gm6 ~ 1.6 kOhm: the zero sits on p2.
XM8 CC RG N1 N1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMR6 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=10.7 nf=1 ad=3.1 as=3.1 pd=22.0 ps=22.0
XMR8 RG RG R1 R1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR9 RG NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc = 2 pF as two 1 pF MIM units (22.21 um square: 2 fF/um^2 over
* (w + 0.15)(l + 0.15)); bottom plates on OUT, the low-impedance side.
XCC1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCC2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends sickle_opamp
