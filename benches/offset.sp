sickle offset bench: residual offset after auto-zero, and raw op-amp offset
* Normal mode, VIN = VREF, three frames (the first from reset, 1 to 4 us),
* switched SAR sampler; the last frame is measured. Runs at the plan's
* 200 ps phase edges; the row offset_edge_rate runs it again at 0.1 ns and
* 1 ns (.param tedge, review R11). One transient a run: the sequencer's
* Icarus image runs once and cannot be restarted by `reset`.
* scripts/post_offset.py reads the table.
*   vos_res_mv = (held VOUT - VREF)/4 in the last frame
*   vos_raw_mv = mean of VOUT - INP over count 5 of the last frame (R12)
.param tedge=200p rsup=0.001 vrip=0
* The internal time step's cap (.param tmax): 1 ns. At 0.25 ns (the print
* step, the cap until the modes step) a run took 2.5 times as long; the
* residual offset moved by at most 23 uV (ff_cold; rms 1.6 to 7.3 uV by
* corner) over the 116 runs of CI (notes/failures.md, entry 41), the size
* of ngspice's own error at its default reltol (entry 37). `make mc` runs
* at 0.25 ns.
.param tmax=1n
.csparam tmaxc={tmax}
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(vout) v(samp) v(xdut.inp)
tran 0.25n 4.1u 0 $&tmaxc
let inp = v(xdut.inp)
wrdata offset.txt v(az) v(aze) v(amp) v(smp) v(vout) v(samp) inp
echo sickle_bench_done
.endc
.end
