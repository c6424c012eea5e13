sickle modes bench: the first normal frame after mode changes (fresh review F7)
* .param seq chooses the order: 1 normal, azhold, follower, normal; 2 normal,
* follower, azhold, normal (together every change, both ways). VIN = 0.8 V,
* the follower leg's hardest input (tail least drain room, review R3); the
* normal output is then 0.5 V. The pins change mid-frame, on a falling clk
* edge; each change acts at the next frame boundary:
*   frames 0, 1 (1 to 3 us) normal, the first from reset
*   frames 2, 3 the second mode (pins at 2.53125 us)
*   frames 4, 5 the third mode (pins at 4.53125 us)
*   frames 6 to 9 normal (pins at 6.53125 us); 6 is measured against the
*   mean of 8 and 9 (scripts/post_modes.py). From follower (sequence 1)
*   the sequencer puts one azhold frame first: 6 azhold, 7 measured against
*   the mean of 8 and 9.
.param tedge=200p rsup=0.001 vrip=0 seq=1
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
.param mode=0
.param mode_t1=2.53125u mode_v1={seq}
.param mode_t2=4.53125u mode_v2={3-seq}
.param mode_t3=6.53125u mode_v3=0
VIN vin 0 dc 0.8
* The figure is 0.1 mV in 0.5 V (2e-4): at ngspice's default reltol (1e-3)
* the first frame's held output moved by up to 0.12 mV with the time step
* alone (0.25, 0.1, 0.05, 0.025 ns: -0.124, -0.015, -0.029, +0.074 mV at
* ff_cold, extracted core); at 1e-5 it holds within 0.02 mV (notes, entry 37)
.options reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(fol) v(vout) v(samp) v(xdut.inp) v(mode1) v(mode0)
tran 0.25n 11.1u
let inp = v(xdut.inp)
wrdata modes.txt v(az) v(aze) v(amp) v(smp) v(fol) v(vout) v(samp) inp v(mode1) v(mode0)
echo sickle_bench_done
.endc
.end
