sickle settle bench: settling of a 0.8 V output step to 0.1 %
* Normal mode, switched SAR sampler. The frames from 1 and 2 us take
* VIN = va, so the sampler holds VREF + 4 (va - VREF); the frame from 3 us
* takes VIN = vb. The clock is held high from 10 ns after its AMP rises at
* 3.5 us (tclk_hold, read by
* benches/seq_frame.spice), so AMP and the sampler stay on and the final
* value is read 3 us later. Run up (VOUT 0.5 -> 1.3 V) and down (1.3 ->
* 0.5 V); scripts/post_settle.py prints t_settle_ns, the worse direction, from
* AMP's rise to the last exit from +-0.8 mV (0.1 % of 0.8 V).
.param tedge=200p rsup=0.001 vrip=0
.param va=0.8 vb=1.0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
.param tclk_hold=3.51u
VIN vin 0 pwl(0 {va} 2.625u {va} 2.63u {vb})
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
tran 0.25n 6.6u
wrdata settle_up.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
alterparam va=1.0
alterparam vb=0.8
reset
tran 0.25n 6.6u
wrdata settle_down.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp)
echo sickle_bench_done
.endc
.end
