* sickle: the auto-zeroed gain-of-4 stage, VOUT = VREF + 4 (VIN - VREF)
* The leaf cells come from signoff/sickle.toml, schematic or extracted.
.subckt sickle VDD VSS VREF IBIAS VIN VOUT ATB AZ AZE AMP FOL TE1 TE2 TE3
* OUT and OUTS joined (R7), and VCM and its feedback input VCMS
XCORE VDD VSS IBIAS VIN X VOUT VOUT NB INP VCM VCM AZE FOL sickle_core
XCAP  X B F sickle_caps
* bottom-plate switches: S1, S2 onto B; S4, S5 onto F
XS1   VIN  B AZ  VDD VSS sickle_sw
XS2   VREF B AMP VDD VSS sickle_sw
XS4   VREF F AZ  VDD VSS sickle_sw
XS5   VOUT F AMP VDD VSS sickle_sw
XTM   VDD VSS ATB VOUT NB INP TE1 TE2 TE3 sickle_tmux
* routing estimates between the cells (to VSS): X shielded, the phase lines
* across the four switches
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
