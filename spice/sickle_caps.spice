* sickle_caps: four 250 fF input units and a 250 fF feedback unit
.subckt sickle_caps X B1 B2 B3 F
* cap_mim_m3_1, 2 fF/um^2 over (w + 0.15)(l + 0.15): 11.03 um square is
* 250 fF. Five instances, not m=4: each unit draws its own mismatch. Top
* plates (first terminal) on X. Cf is 2.5 fF short of 250 fF (10.975 um):
* the drawn core's X-to-OUT capacitance (cxo bench, 2.08 fF, mostly across
* S3's PFET) is in parallel with it, and 0.45 fF more centres the gain,
* which finite loop gain and settling leave 0.1 to 0.3 % low over the
* corners (fresh review G5; notes, entry 36)
* Gain groups (bottom plates): B1 unit 1 (every gain), B2 unit 2 (gains 2
* and 4), B3 units 3 and 4 (gain 4). An idle group's plate sits on VREF in
* both phases, so X's capacitance and the feedback factor, and with them
* the share of Cf that centres the gain, are the same at every gain
XCS1 X B1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2 X B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS3 X B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS4 X B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF  X F sky130_fd_pr__cap_mim_m3_1 w=10.975 l=10.975
.ends sickle_caps
