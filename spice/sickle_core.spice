* sickle_core: the drawn core of sickle-zero -- bias, op-amp, the summing-node
* switch S3 and the input-common-mode selector SP.
* Ports:
*   VDD VSS  supply
*   IBIAS    10 uA bench current in
*   VIN      stage input (SP routes it to INP in follower mode)
*   X        summing node (op-amp inverting input, MIM top plates)
*   OUT      op-amp output
*   OUTS     S3's far side; the stage joins OUT and OUTS, the loop bench opens
*            the auto-zero loop between them (review R7)
*   NB       NFET bias gate, brought out for the test bus
*   INP      op-amp non-inverting input: VCM, or VIN in follower mode
*   AZE      S3's phase (early auto-zero end), logic level
*   FOL      follower select, logic level (1: INP = VIN)
* Children: sickle_bias, sickle_opamp, sickle_swx (S3 and the two halves of SP).
.include sickle_bias.spice
.include sickle_opamp.spice
.include sickle_s3.spice
.include sickle_swx.spice
.subckt sickle_core VDD VSS IBIAS VIN X OUT OUTS NB INP VCM VCMS AZE FOL
XB   VDD VSS IBIAS NB VCM VCMS sickle_bias
XA   VDD VSS INP X OUT NB sickle_opamp
* S3: closes the auto-zero loop OUT -> X; opens half a clock before S1/S4.
XS3  OUTS X AZE FOL VDD VSS sickle_s3
* SP: INP from VCM (normal, azhold) or from VIN (follower). Same cell as S3:
* INP only drives gates, so charge and Ron matter little here.
XSPC VCM INP FOLB VDD VSS sickle_swx
XSPI VIN INP FOL VDD VSS sickle_swx
* FOL inverter for SP's VCM half: minimum-size logic, it switches only on a
* mode change at a frame boundary.
XIFP FOLB FOL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFN FOLB FOL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimates (to VSS), dropped with the drawn core's extraction
CW_INP INP VSS 5f
CW_X   X   VSS 2f
.ends sickle_core
