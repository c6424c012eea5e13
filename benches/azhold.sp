sickle azhold bench: the raw offset read through the test bus (second review, case 1)
* Azhold from reset (mode = 1): AZ and AZE held, VOUT = VCM + Vos. tsel = 01
* from t = 0, so TE1 (VOUT onto ATB) closes at 1.0625 us; tsel = 11 at
* 6.03125 us, so TE1 opens at 6.1875 us and TE3 (INP) closes a clock later.
* VOUT is read first: its low impedance charges the bus from 0 V, and INP's
* source (the VCM buffer through SP) then moves it only by the offset.
* scripts/post_azhold.py reads the last frame of each window, 5 to 6 us
* (VOUT) and 11 to 12 us (INP), against the frame before: with a VOUT
* window a frame shorter the bus still moved 23 uV a frame at ss_hot
* (signoff sim azhold, 2026-12-25).
.param tedge=200p rsup=0.001 vrip=0
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
.param mode=1 tsel=1
.param tsel_t1=6.03125u tsel_v1=3
VIN vin 0 dc 0.9
* the tester's load: a DC voltmeter of 1 GOhm beside 50 pF of bus and probe
RATB atb 0 1g
CATB atb 0 50p
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(fol) v(te1) v(te2) v(te3) v(vout) v(atb) v(xdut.inp)
tran 0.25n 12.1u
let inp = v(xdut.inp)
wrdata azhold.txt v(az) v(aze) v(amp) v(smp) v(fol) v(te1) v(te2) v(te3) v(vout) v(atb) inp
echo sickle_bench_done
.endc
.end
