sickle offset bench: residual offset after auto-zero, and raw op-amp offset
* Normal mode, VIN = VREF, three frames (the first from reset, 1 to 4 us),
* switched SAR sampler; the last frame is measured. Run at the
* plan's 200 ps phase edges and again at 0.1 ns and 1 ns (review R11): every
* vos_res_mv printed is judged. scripts/post_offset.py reads the tables.
*   vos_res_mv = (held VOUT - VREF)/4 in the last frame
*   vos_raw_mv = mean of VOUT - INP over count 5 of the last frame (R12)
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(vout) v(samp) v(xdut.inp)
tran 0.25n 4.1u
let inp = v(xdut.inp)
wrdata offset_200p.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp) inp
alterparam tedge=100p
reset
tran 0.25n 4.1u
let inp = v(xdut.inp)
wrdata offset_100p.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp) inp
alterparam tedge=1n
reset
tran 0.25n 4.1u
let inp = v(xdut.inp)
wrdata offset_1n.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp) inp
echo sickle_bench_done
.endc
.end
