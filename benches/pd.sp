sickle pd bench: supply current in power-down, and the wake-up
* Mode 11 (power-down) between normal frames, VIN 0.85 V (VOUT 0.7 V),
* gain 4, switched SAR sampler, one transient:
*   frames 0 to 2 (1 to 4 us)   normal; the pins go to 11 at count 8 of
*                               frame 2 (3.53125 us), taken at 4 us
*   frames 3 to 9 (4 to 11 us)  power-down; the pins go back to 00 at
*                               count 8 of frame 9 (10.53125 us)
*   frames 10 to 12             azhold: the sequencer's wake frames
*   frames 13 to 18 (14 to 20)  normal; the last two give the steady output
* The bias generator follows PD with its 0.25 us start-up
* (benches/stage_fixture.spice). scripts/post_pd.py prints:
*   idd_pd_ua    the stage's own supply current (the VDD pin less the bias
*                generator's current into IBIAS, which is counted apart),
*                mean over the last two power-down frames (9 to 11 us)
*   ibias_pd_ua, ibias_pd_mv   the generator's current (its 20 MOhm) and
*                IBIAS's voltage over the same frames
*   vout_pd_mv, nb_pd_mv, inp_pd_mv, vcm_pd_mv   levels in power-down
*   wake_frames  frames from PD's fall (the first frame after it is 1) to
*                the first normal frame whose held output is within 0.1 mV
*                of the steady one
*   pre_pd_err_mv  the last normal frame before power-down against steady
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
.param mode=0
.param mode_t1=3.53125u mode_v1=3
.param mode_t2=10.53125u mode_v2=0
VIN vin 0 dc 0.85
* The current figure is 1e-5 of the normal 0.4 mA: abstol 0.1 pA keeps
* ngspice's own error on it well under a nA. At tt reltol 1e-5 moved the
* figures by 2 nA and 1 uV and took 1.7 times as long (two runs, 2026-12-26)
.options abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(fol) v(pd) v(vout) v(samp) v(vdd) v(ibias) v(gen_on) i(vsup) v(xdut.nb) v(xdut.inp) v(xdut.vcm)
tran 0.25n 20.1u 0 1n
let isup = -i(vsup)
let nb = v(xdut.nb)
let inp = v(xdut.inp)
let vcm = v(xdut.vcm)
wrdata pd.txt v(az) v(aze) v(amp) v(smp) v(fol) v(pd) v(vout) v(samp) v(vdd) v(ibias) v(gen_on) isup nb inp vcm
echo sickle_bench_done
.endc
.end
