* sickle: the auto-zeroed stage, VOUT = VREF + g (VIN - VREF), g = 4, 2 or 1
* The leaf cells come from signoff/sickle.toml, schematic or extracted.
* Phases (rtl/sickle_seq.sv): AZE closes S3; AZ closes S4 and AMP S5 (Cf's
* plate F onto VREF, then onto VOUT); for gain group k (1: unit 1, 2: unit
* 2, 3: units 3 and 4) AZGk closes its S1 (VIN onto Bk) and RFGk its S2
* (VREF onto Bk): an active group's lines are AZ and AMP, an idle group's
* S2 stays closed. PD (mode 11) powers the core down; AZ, AZE and AMP are
* then all high, so S4 and S5 hold VOUT, F and X at VREF.
.subckt sickle VDD VSS VREF IBIAS VIN VOUT ATB AZ AZE AMP FOL TE1 TE2 TE3
+ PD AZG1 AZG2 AZG3 RFG1 RFG2 RFG3
* OUT and OUTS joined (R7), and VCM and its feedback input VCMS
XCORE VDD VSS IBIAS VIN X VOUT VOUT NB INP VCM VCM AZE FOL PD sickle_core
XCAP  X B1 B2 B3 F sickle_caps
* bottom-plate switches: S1 and S2 of each gain group onto B1, B2, B3
* (sized for their unit count); S4, S5 onto F
XS1A  VIN  B1 AZG1 VDD VSS sickle_sw1
XS2A  VREF B1 RFG1 VDD VSS sickle_sw1
XS1B  VIN  B2 AZG2 VDD VSS sickle_sw1
XS2B  VREF B2 RFG2 VDD VSS sickle_sw1
XS1C  VIN  B3 AZG3 VDD VSS sickle_sw2
XS2C  VREF B3 RFG3 VDD VSS sickle_sw2
XS4   VREF F AZ  VDD VSS sickle_sw
XS5   VOUT F AMP VDD VSS sickle_sw
XTM   VDD VSS ATB VOUT NB INP TE1 TE2 TE3 sickle_tmux
* routing estimates between the cells (to VSS): X shielded; the plates and
* the phase lines across the switches (B's 15 fF shared by unit count)
CW_X   X    VSS 8f
CW_B1  B1   VSS 4f
CW_B2  B2   VSS 4f
CW_B3  B3   VSS 7f
CW_F   F    VSS 8f
CW_VO  VOUT VSS 30f
CW_VIN VIN  VSS 15f
CW_VR  VREF VSS 20f
CW_AZ  AZ   VSS 20f
CW_AZE AZE  VSS 15f
CW_AMP AMP  VSS 20f
CW_G1  AZG1 VSS 20f
CW_G2  AZG2 VSS 20f
CW_G3  AZG3 VSS 20f
CW_R1  RFG1 VSS 20f
CW_R2  RFG2 VSS 20f
CW_R3  RFG3 VSS 20f
CW_PD  PD   VSS 15f
.ends sickle
