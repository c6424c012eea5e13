* sickle_opamp: two-stage Miller op-amp
.subckt sickle_opamp VDD VSS INP INN OUT NB
* pair: LVT, 25 uA a side, L 3 for gain and matching; W 28 keeps Cgd onto X
* from N0 small (N0 follows VDD: supply rejection)
XM1 N0 INN TL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
XM2 N1 INP TL VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=28 nf=4 ad=4.06 as=6.09 pd=31.2 ps=46.7
* mirror: LVT PFET (regular |Vt| leaves the pair no drain room at ss_cold);
* L 2, W 32: mirror pole above 40 MHz
XM3 N0 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
XM4 N1 N0 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* tail: 5 NB units, 50 uA
XM5 TL NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=40 nf=5 ad=5.8 as=5.8 pd=44.32 ps=44.32
* output: LVT PFET, 200 uA, W/L 336 for a small Vdsat at OUT = 1.3 V on 1.62 V
XM6 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.25 W=420 nf=28 ad=60.9 as=65.3 pd=436 ps=467
* sink: 25 NB units, 200 uA
XM7 OUT NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=200 nf=25 ad=27.8 as=30.2 pd=207 ps=225
* Rz: triode LVT PFET on N1's side, well on its source (R6); its gate RG comes
* from a replica of M6 (MR6 at M6's density) and a diode at M8's length (MR8),
* so Rz tracks 1/gm6. W 88: PM >= 62 deg at every corner
XM8 CC RG N1 N1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=88 nf=11 ad=11.6 as=13.9 pd=94 ps=111
XMR6 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1.25 W=20 nf=2 ad=2.32 as=2.32 pd=18.58 ps=18.58
XMR8 RG RG R1 R1 sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=2 ad=2.32 as=2.32 pd=18.58 ps=18.58
* replica current: one NB unit, 10 uA
XMR9 RG NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cc = 2.5 pF, two 1.25 pF MIM units, bottom plates on OUT
XCC1 CC OUT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XCC2 CC OUT sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
.ends sickle_opamp
