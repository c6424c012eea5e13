sickle memory bench: frame memory, the held output after a full-scale frame
* against the same input after a mid-scale frame (review N5: the AZ window
* must settle X from a full-scale frame; the noise step's plan slows the AZ
* loop for its last part, and this row holds it). Normal mode at gain 4,
* switched SAR sampler, VIN changed in AMP (count 10) while S1 is open, the
* frames from 1 us:
*   0 to 2   VREF (0.9 V)          settling from reset
*   3        VREF + 0.1 V          VOUT 1.3 V, full scale up
*   4        VREF                  A
*   5, 6     VREF                  B (the second: after a mid-scale frame)
*   7        VREF - 0.1 V          VOUT 0.5 V, full scale down
*   8        VREF                  C
* scripts/post_memory.py prints memory_mv = the larger of |A - B| and
* |C - B|, output-referred, and the two signed.
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
* VIN for frame k is set at count 10 of frame k - 1
.param tc={1u + 10*62.5n - 1u}
VIN vin 0 pwl(0 0.9
+ {tc+3u} 0.9 {tc+3u+5n} 1.0 {tc+4u} 1.0 {tc+4u+5n} 0.9
+ {tc+7u} 0.9 {tc+7u+5n} 0.8 {tc+8u} 0.8 {tc+8u+5n} 0.9)
* The figure is 0.05 mV in 0.9 V: ngspice's default reltol (1e-3) moves a
* held output by up to 0.12 mV with the time step alone (notes, entry 37).
* At reltol 1e-4 and a 1 ns cap on the time step the figure read within
* 0.4 uV of reltol 1e-5 and a 0.25 ns cap (7.02 against 6.92 uV at tt, 27.5
* against 27.2 uV at ff_hot, schematic, 2026-12-26), in 30 s against 70 s
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
tran 0.25n 10.1u 0 1n
wrdata memory.txt v(az) v(aze) v(amp) v(smp) v(samp) v(vin)
echo sickle_bench_done
.endc
.end
