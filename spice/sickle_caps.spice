* sickle_caps: the stage's capacitor array, five sky130_fd_pr__cap_mim_m3_1 units.
* Ports: X (top plates, the summing node), B (input units' bottom plate),
*        F (feedback unit's bottom plate).
* A MIM unit is 2 fF/um^2 over (w + 0.15 um)(l + 0.15 um) in the kit's model:
* 11.03 um square gives 250 fF. Five separate instances, not m=4, so each
* unit draws its own mismatch and the 4:1 ratio varies as drawn units do.
* The first terminal (c0) is the top plate, on X.
.subckt sickle_caps X B F
XCS1 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS3 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4 X B sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF  X F sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends sickle_caps
