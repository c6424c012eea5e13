* sickle_tmux: analog test mux of sickle-zero -- three transmission gates
* of its own onto the analog test bus ATB; all open in normal operation.
* Ports: VDD VSS ATB (the bus pin) VOUT NB INP (the nodes read)
*        TE1 TE2 TE3 (logic-level selects, 1 = closed: VOUT, NB, INP)
* The bus is a DC test path read by the production tester (azhold mode:
* raw offset = ATB(VOUT) - ATB(INP)), so the gates are sized for leakage, not
* speed: Ron of a few kOhm is nothing against the tester's input, while an off
* gate's leakage is drawn from the node it isolates.
* Rule for the tester (second review, case 1): INP is VCM from the bias
* block's buffer, whose DC output resistance at INP is 10.6 to 14.5 kOhm
* over the corners (headroom bench, rout_inp_ohm); the current the ATB load
* draws moves INP by that times the current. For a raw-offset read good to
* 0.1 mV the ATB load must draw under ~ 7 nA, i.e. be above ~ 180 MOhm (not
* a 10 MOhm meter, which draws 115 nA and moves INP by ~ 1.7 mV). The
* datasheet will state this; the bench that takes both reads through this
* mux with that load comes with the azhold mode (signoff/pending).
* Each gate: LVT devices so the bus reaches VOUT's whole range 0.5 to 1.3 V
* at ss_cold on 1.62 V (regular PFET |Vt| ~ 1 V leaves no drive at 0.5 V);
* L = 0.5 um, above minimum, to keep the off gates' subthreshold leakage
* from the read nodes low at the hot corners. NFET 2 um, PFET 4 um: a few
* kOhm across the range.
.subckt sickle_tmux VDD VSS ATB VOUT NB INP TE1 TE2 TE3
XG1 VOUT ATB TE1 VDD VSS sickle_tmux_tg
XG2 NB   ATB TE2 VDD VSS sickle_tmux_tg
XG3 INP  ATB TE3 VDD VSS sickle_tmux_tg
.ends sickle_tmux

* One bus gate: A the node read, B the bus, EN the select.
.subckt sickle_tmux_tg A B EN VDD VSS
* select inverter, minimum size: it switches only on a mode change
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass devices: LVT, L = 0.5 for low leakage, NFET 2 um and PFET 4 um
XMN A EN  B VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sickle_tmux_tg
