* sickle: the whole sickle-zero stage -- an auto-zeroed switched-capacitor
* gain-of-4 stage (offset memorization), VOUT = VREF + 4 (VIN - VREF).
* Ports:
*   VDD VSS      supply (1.62 to 1.98 V)
*   VREF         0.9 V reference from the bench
*   IBIAS        10 uA bench current in
*   VIN          input, 0.8 to 1.0 V
*   VOUT         output to the SAR ADC sampler, 0.5 to 1.3 V
*   ATB          analog test bus
*   AZ AZE AMP   phases from the sequencer (logic level): AZ closes S1, S4;
*                AZE closes S3 and opens half a clock before AZ; AMP closes
*                S2, S5 after one clock of non-overlap
*   FOL          follower select (mode 10)
*   TE1 TE2 TE3  test-bus selects: VOUT, NB, INP onto ATB
* Signal path (architecture, "Signal path"): B is the four input units'
* bottom plate, F the feedback unit's; top plates face X.
*   AZ : S1 VIN -> B, S4 VREF -> F, S3 OUT -> X  (X = INP + Vos stored)
*   AMP: S2 VREF -> B, S5 VOUT -> F              (gain Cs/Cf = 4, Vos gone)
* The leaf cells (sickle_core, sickle_caps, sickle_sw, sickle_tmux) are not
* included here: signoff supplies them from signoff/sickle.toml, schematic or
* extracted layout.
.subckt sickle VDD VSS VREF IBIAS VIN VOUT ATB AZ AZE AMP FOL TE1 TE2 TE3
* OUT and OUTS joined in the stage (R7).
XCORE VDD VSS IBIAS VIN X VOUT VOUT NB INP VCM VCM AZE FOL sickle_core
XCAP  X B F sickle_caps
* Bottom-plate switches; their dummies sit on the capacitor side (B, F).
XS1   VIN  B AZ  VDD VSS sickle_sw
XS2   VREF B AMP VDD VSS sickle_sw
XS4   VREF F AZ  VDD VSS sickle_sw
XS5   VOUT F AMP VDD VSS sickle_sw
XTM   VDD VSS ATB VOUT NB INP TE1 TE2 TE3 sickle_tmux
* routing estimates between the cells (to VSS): X shielded, the phase
* lines across the four switches
CW_X   X    VSS 8f
CW_B   B    VSS 15f
CW_F   F    VSS 8f
CW_VO  VOUT VSS 30f
CW_VIN VIN  VSS 15f
CW_VR  VREF VSS 20f
CW_AZ  AZ   VSS 40f
CW_AZE AZE  VSS 15f
CW_AMP AMP  VSS 40f
.ends sickle
