sickle gain bench: closed-loop gain and INL over the output range
* Normal mode, switched SAR sampler. One VIN level a frame, in the order
* 0.80, 1.00, 0.85, 0.95, 0.90 V at gain 4 (VOUT 0.5 to 1.3 V), so each held output
* also carries the step from the sampler's previous sample (review R10).
* VIN changes during AMP (count 10), while S1 is open. The sequencer's first
* frame starts at tf0 (benches/seq_frame.spice).
* scripts/post_gain.py prints gain (least-squares slope) and inl_mv.
.param tedge=200p rsup=0.001 vrip=0
* The internal time step's cap: 0.25 ns (the print step) for the
* specification's rows; the modes step's gain rows run at 1 ns (.param tmax)
.param tmax=0.25n
.csparam tmaxc={tmax}
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
* First frame at 1 us (benches/seq_frame.spice).
.param tf0=1u
.param tchg={tf0 + 10*62.5n}
* At gain g (.param g, benches/seq_frame.spice) each level moves 4/g as far
* from VREF, so VOUT spans 0.5 to 1.3 V at every gain.
.param k={4/g}
VIN vin 0 pwl(0 0.9 {tchg} 0.9 {tchg+5n} {0.9-0.10*k} {tchg+1u} {0.9-0.10*k}
+ {tchg+1u+5n} {0.9+0.10*k} {tchg+2u} {0.9+0.10*k} {tchg+2u+5n} {0.9-0.05*k}
+ {tchg+3u} {0.9-0.05*k} {tchg+3u+5n} {0.9+0.05*k}
+ {tchg+4u} {0.9+0.05*k} {tchg+4u+5n} 0.90)
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
tran 0.25n 7.1u 0 $&tmaxc
wrdata gain.txt v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
echo sickle_bench_done
.endc
.end
