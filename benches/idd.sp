sickle idd bench: supply current in normal operation
* Normal mode, VIN = VREF, switched SAR sampler. Mean current out of the
* supply source (the stage's VDD pin, with the 10 uA bias current drawn from
* it) over four frames after two, from a transient (scripts/post_idd.py).
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) i(vsup)
tran 0.25n 7.1u
let isup = -i(vsup)
wrdata idd.txt v(az) v(aze) v(amp) v(smp) isup
echo sickle_bench_done
.endc
.end
