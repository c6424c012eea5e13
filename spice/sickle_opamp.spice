* sickle_opamp: two-stage Miller op-amp of sickle-zero.
* Ports: VDD VSS INP (non-inverting) INN (inverting) OUT NB (NFET bias gate
*        from sickle_bias; the unit is nfet_01v8 W=8 L=2 at 10 uA).
* Sized by the gm, slew-rate and systematic-offset procedure of "Design
* Procedure of CMOS OP AMPs and Practical Design Considerations on Noise and
* Offset" (section 7-1), for CL = 2 pF plus the ~ 1.3 pF that S3 hangs on OUT
* in auto-zero, then moved by simulation (notes, failures 3 and 4):
*   1. Cc = 3 pF (review R14 asks >= 2 pF: the op-amp noise sampled in AZ
*      goes as kT/Cc). 2 pF with the first sizes left the second-stage pole
*      and the mirror pole inside the loop (PM 40 deg).
*   2-3. fu ~ 20 MHz (tt): gm1 ~ 0.38 mS; gm6 ~ 1.5 mS, the zero of Rz set
*        on p2 (R6); p2 kept clear of fu by small gate areas on N1 and N0.
*   4. SR = I5/Cc = 50 uA / 3 pF = 17 V/us (a 0.8 V step slews in < 50 ns);
*      I7 = 150 uA >> SR CL.
*   5. systematic offset: N1 is set by M6 at I7; auto-zero stores what is
*      left, so M6 is sized for headroom and gain rather than an exact
*      density match with M4.
* Gain (R4, R5): by hand A1 ~ 42 dB (L = 3 in M1-M4), A2 ~ 30 dB at VOUT =
* 1.3 V on 1.62 V (M6 L = 1, wide for a small Vdsat). Loop gain, the lowest
* of OUT at 0.5 V, VCM and 1.3 V: 67.6 dB at ff_hot to 75.6 dB at ff_cold
* (loop bench, a0_db, in the CI run at 7896aa9).
* Inputs: INP on M2 (output side of the mirror), INN on M1.
.subckt sickle_opamp VDD VSS INP INN OUT NB
* M1/M2: LVT pair, 25 uA each, moderate inversion (gm/Id ~ 15): LVT keeps
* the tail above Vdsat with INP at VCM (and in follower mode down to VIN
* = 0.8 V) at ss_cold (R3). L = 3 for A1 and for matching; W = 40 keeps the
* pair's gate load on X (and so beta) moderate.
XM1 N0 INN TL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=28 nf=4 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM2 N1 INP TL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=28 nf=4 ad=5.8 as=5.8 pd=42.9 ps=42.9
* M3/M4: LVT PFET mirror: regular-Vt PFETs (|Vt| ~ 1 V) leave the pair no
* drain headroom at 1.62 V. L = 3 for A1; W = 48 keeps N0's pole (gm3 / 2
* Cgs3) above 100 MHz.
XM3 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XM4 N1 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* M5: tail, 5 units of the NB diode (50 uA, the plan's tail budget).
XM5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=5 ad=5.8 as=5.8 pd=44.32 ps=44.32
* M6: LVT PFET common source, 150 uA. W/L = 320 for gm/Id ~ 10 and Vdsat
* ~ 0.17 V, so Vsd = 0.32 V at VOUT = 1.3 V on 1.62 V still leaves gain (R4).
XM6 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.25 W=420 nf=28 ad=60.9 as=65.3 pd=436 ps=467
* M7: sink, 15 units of the NB diode (150 uA); L = 2 as the unit.
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=200 nf=25 ad=29 as=29 pd=217 ps=217
* Rz: triode LVT PFET M8 on the first-stage side (N1 to CC), well on its
* source N1 (R6). Its gate RG comes from a replica: MR6 (M6 at 1/20 of its
* width, 10 uA) puts R1 near N1, and the diode MR8 (at the same L as M8)
* sets Vsg8 = Vsg(MR8), so 1/Rz = k (W/L)8 Vov(MR8) tracks gm6 = sqrt(2 k
* (W/L)6 I6) through mobility and Vt. W8 = 64 puts the zero near p2 at tt
* (Rz ~ 1.5 kOhm); MR8 is wide (W = 16) so RG keeps ~ 0.15 V above VSS at
* ss_cold, where the two stacked PFET diodes leave the least room.
XM8 CC RG N1 N1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=88 nf=11 ad=12.8 as=12.8 pd=95 ps=95
XMR6 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.25 W=20 nf=2 ad=2.32 as=2.32 pd=18.58 ps=18.58
XMR8 RG RG R1 R1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=2.32 pd=18.58 ps=18.58
* MR9: one NB unit, 10 uA through the replica.
XMR9 RG NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc = 3 pF as two 1.5 pF MIM units (27.24 um square: 2 fF/um^2 over
* (w + 0.15)(l + 0.15)); bottom plates on OUT, the low-impedance side.
XCC1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCC2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
* wire estimates (to VSS), dropped with the drawn core's extraction
CW_N0  N0  VSS 5f
CW_N1  N1  VSS 8f
CW_TL  TL  VSS 3f
CW_CC  CC  VSS 3f
CW_INN INN VSS 3f
CW_OUT OUT VSS 10f
.ends sickle_opamp
