* sickle_bias: bias of sickle-zero.
* Ports: VDD VSS IBIAS (10 uA bench current in) NB (NFET bias gate) VCM
* The bench current flows from IBIAS through RV into the diode MB:
*   NB0 = Vgs(MB) at 10 uA (~ 0.69 V);
*   VR  = NB0 + 10 uA x RV ~ 1.15 V (review R2: referred to VSS and set by
*         the bench current, not a divider of VDD, so VDD ripple does not
*         reach INP; R13).
* VR is a 50 kOhm node; MC1 filters it and a unity-gain buffer (MA1 to MA5)
* copies it to VCM, because INP must be stiff: at AZ's and AMP's start X
* jumps by 0.1 to 0.45 V and the pair's gate capacitance kicks INP. With VCM
* straight off the 50 kOhm / 7 pF node (time constant 0.35 us) INP was still
* 0.2 mV off at the sampler's hold: a frame-to-frame memory of 1.3 mV at
* VOUT (runs of the settle deck at tt; design failures 6 and 7).
* NB, the gate every op-amp NFET source copies, is a second diode MN fed
* from the buffer's PFET mirror (MA6), not MB itself: the op-amp's tail and
* sink kick NB through their drain overlaps when X and OUT swing, and with
* NB on the RV chain those kicks reached VR and left 0.8 mV of memory.
* ATB rule (second review, case 1): reading INP on the test bus draws the
* bus load's current from INP, which moves by its DC output resistance (the
* buffer through SP) times that current. The headroom bench measures that
* resistance (rout_inp_ohm): 10.6 kOhm at ff_cold to 14.5 kOhm at ss_hot
* (signoff sim of the headroom bench at each corner, 2026-12-25). So a read
* good to 0.1 mV wants a load under ~ 7 nA, a tester input above ~ 180 MOhm
* at VCM up to 1.24 V.
.subckt sickle_bias VDD VSS IBIAS NB VCM
* RF: the current enters through a short high-resistance poly (~ 325
* Ohm/sq, w = 0.69, 10 um: ~ 5 kOhm) that keeps the IBIAS pin's wiring and
* its capacitance off the filtered VR node.
XRF IBIAS VR VSS sky130_fd_pr__res_high_po w=0.69 l=10
* MB: the chain's diode, W = 8, L = 2 (the NFET unit; L = 2 for matching and
* output resistance in its copies); only MA5 copies it.
XMB NB0 NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* RV: high-resistance poly, ~ 325 Ohm/sq at w = 0.69 um (a drawable width of
* the device), four 24 um segments in series (~ 46 kOhm with their heads):
* 0.46 V at 10 uA lifts VR from NB0 (~ 0.69 V) to ~ 1.15 V. Its spread and
* NB0's move VCM from 1.08 V (ff_hot) to 1.24 V (ss_cold) (X in AZ, VCM plus
* the op-amp's offset, sickle_note vcm_v of the loop bench in the CI run at
* 7896aa9), which the NFET pair and S3's PFET both accept. Not res_xhigh_po: in ngspice that model makes no
* thermal noise and has no temperature coefficient, so the noise bench
* would miss RV's noise. Body on VSS.
XRV1 VR  RV1 VSS sky130_fd_pr__res_high_po w=0.69 l=24
XRV2 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.69 l=24
XRV3 RV2 RV3 VSS sky130_fd_pr__res_high_po w=0.69 l=24
XRV4 RV3 NB0 VSS sky130_fd_pr__res_high_po w=0.69 l=24
* MC1: VR filter, NMOS gate cap of 20 x 20 um (~ 3.5 pF, inversion at
* 1.15 V): with 50 kOhm a 0.9 MHz corner on the resistor's noise (R14).
XMC1 VSS VR VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VCM buffer: a five-transistor OTA in unity gain, 10 uA. Budget (bias,
* VCM and replica <= 40 uA): 10 chain + 10 buffer + 10 MN + the op-amp's
* replica 10 = 40 uA.
* MA1/MA2: LVT NFET pair, 4/1, weak inversion at 5 uA (gm ~ 0.15 mS);
* its sources at VCM - 0.45 V leave MA5 0.5 V and the pair 0.2 V above
* saturation at VCM = 1.25 V on 1.62 V.
XMA1 D1 VR TA VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 VCM VCM TA VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MA3/MA4: LVT PFET mirror, 4/1 (regular PFET |Vt| ~ 1 V at ss_cold would
* push D1 below the pair's drain headroom).
XMA3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 VCM D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MA5: tail, one unit copying MB (10 uA).
XMA5 TA NB0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MC2: VCM decoupling and the buffer's compensation, 20 x 20 um (~ 3.5 pF):
* unity-gain bandwidth gm/C ~ 7 MHz by hand (gm ~ 0.15 mS), one pole; the
* mirror pole is far above.
XMC2 VSS VCM VSS VSS sky130_fd_pr__nfet_01v8 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MA6: twice MA4, 10 uA from the buffer's mirror into MN.
XMA6 NB D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
* MN: the NB diode, one unit (W = 8, L = 2) at 10 uA: M5, M7 and MR9 copy it.
XMN NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sickle_bias
