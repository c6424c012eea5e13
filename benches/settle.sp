sickle settle bench: settling of a 0.8 V output step to 0.1 %, both ways
* Normal mode, switched SAR sampler, one transient (the sequencer's Icarus
* image runs once). VIN is sampled in AZ and VOUT answers in AMP; by frame
* (frame n spans 1 + n to 2 + n us; the frame from reset is not framed):
*   frames 1, 2: VIN = 0.8 V (VOUT 0.5 V; the sampler holds 0.5 V)
*   frame 3:     VIN = 1.0 V -> the up step, 0.5 -> 1.3 V, measured
*   frame 4:     VIN = 1.0 V -> the final value of the up step
*   frame 5:     VIN = 0.8 V -> the down step, 1.3 -> 0.5 V, measured
*   frame 6:     VIN = 0.8 V -> the final value of the down step
* The final value is VOUT at the end of the next frame's AMP for the same
* input, where the step is only VCM to the held value; its own settling error
* is far below the band. scripts/post_settle.py prints t_settle_ns, the worse
* direction, from AMP's rise to the last exit from +-0.8 mV (0.1 % of 0.8 V),
* and refuses a step that has not settled by the sampler's hold.
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
* VIN changes in mid-AMP of the frame before (count 12), away from AZ.
VIN vin 0 pwl(0 0.8 3.75u 0.8 3.755u 1.0 5.75u 1.0 5.755u 0.8)
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
tran 0.25n 8.1u
wrdata settle.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
echo sickle_bench_done
.endc
.end
