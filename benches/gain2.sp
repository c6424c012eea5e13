sickle gain2 bench: two-level gain in two frames
* The tester's short gain check, and the bench the Cf fault is aimed at (a
* fault reruns its row at every corner): normal mode, switched SAR sampler,
* VIN 0.8 V in the first frame and 1.0 V in the second (VOUT 0.5 and 1.3 V,
* so the second held output also carries the sampler's 0.8 V step, review
* R10); the frame from 1 us starts in the reset's held auto-zero and is not
* counted. scripts/post_gain2.py prints gain2 = the held outputs' difference
* over the inputs' difference, sampled as S1 opens.
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
* First frame at 1 us (benches/seq_frame.spice); VIN changes in AMP (count
* 10), while S1 is open.
.param tf0=1u
.param tchg={tf0 + 10*62.5n}
* At gain g (.param g) the levels are VREF -+ 0.4/g V: VOUT 0.5 and 1.3 V.
.param k={4/g}
VIN vin 0 pwl(0 {0.9-0.1*k} {tchg+1u} {0.9-0.1*k} {tchg+1u+5n} {0.9+0.1*k})
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
tran 0.25n 4.1u
wrdata gain2.txt v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
echo sickle_bench_done
.endc
.end
