sickle settle bench: settling of a 0.8 V output step to 0.1 %, both ways
* Normal mode, switched SAR sampler, one transient (the sequencer's Icarus
* image runs once). VIN is sampled in AZ and VOUT answers in AMP; by frame
* (frame n spans 1 + n to 2 + n us; the frame from reset is not framed):
*   frames 1, 2: VIN = 0.8 V (VOUT 0.5 V; the sampler holds 0.5 V)
*   frame 3:     VIN = 1.0 V -> the up step, 0.5 -> 1.3 V, measured
*   frame 4:     VIN = 1.0 V -> the final value of the up step
*   frame 5:     VIN = 1.0 V, VIN moving to 0.8 V in its AMP
*   frame 6:     VIN = 0.8 V -> the down step, 1.3 -> 0.5 V, measured
*   frame 7:     VIN = 0.8 V -> the final value of the down step
* The final value is VOUT at the end of the next frame's AMP for the same
* input, where the step is only VCM to the held value; its own settling error
* is far below the band. No input moves in a final value's frame: a VIN step
* while the stage amplifies reaches INP through SP's open VIN half (6.5 fF
* in the extracted core) and moves that frame's held output, 1 mV at gain 1
* (0.8 V) at ss_hot; frame 5 shows it (vin_kick_mv, printed beside).
* scripts/post_settle.py prints t_settle_ns, the worse direction, from AMP's
* rise to the last exit from +-0.8 mV (0.1 % of 0.8 V), and refuses a step
* that has not settled by the sampler's hold.
.param tedge=200p rsup=0.001 vrip=0
* The internal time step's cap: 0.25 ns (the print step) for the
* specification's rows; the modes step's gain rows run at 1 ns (.param tmax)
.param tmax=0.25n
.csparam tmaxc={tmax}
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
* VIN changes in mid-AMP of the frame before (count 12), away from AZ.
* At gain g (.param g) VIN is VREF -+ 0.4/g V: the same 0.8 V output step.
.param k={4/g}
VIN vin 0 pwl(0 {0.9-0.1*k} 3.75u {0.9-0.1*k} 3.755u {0.9+0.1*k} 6.75u {0.9+0.1*k} 6.755u {0.9-0.1*k})
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
tran 0.25n 9.1u 0 $&tmaxc
wrdata settle.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
echo sickle_bench_done
.endc
.end
