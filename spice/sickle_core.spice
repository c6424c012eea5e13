* sickle_core: bias, op-amp, S3 and SP, the drawn core
.include sickle_bias.spice
.include sickle_opamp.spice
.include sickle_s3.spice
.include sickle_swx.spice
.subckt sickle_core VDD VSS IBIAS VIN X OUT OUTS NB INP VCM VCMS AZE FOL PD
XB   VDD VSS IBIAS NB PB VCM VCMS PD PDB sickle_bias
XA   VDD VSS INP X OUT NB PB PD PDB sickle_opamp
* S3: OUTS to X on AZE; its follower NFET on FOL
XS3  OUTS X AZE FOL VDD VSS sickle_s3
* SP: INP from VCM, or from VIN in follower mode
XSPC VCM INP FOLB VDD VSS sickle_swx
XSPI VIN INP FOL VDD VSS sickle_swx
* FOL inverter, minimum size: switches only at a mode change
XIFP FOLB FOL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIFN FOLB FOL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PD inverter, minimum size (HVT PFET: off in power-down, where it would
* leak 48 nA at ff_hot as a regular one): PDB for the PFET pulls
XIDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sickle_core
