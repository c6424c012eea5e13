sickle psrr bench: input-referred rejection of a 100 kHz supply tone
* Normal mode, VIN = VREF. VDD through 10 Ohm from {vdd} + 25 mV sin(100 kHz)
* (50 mVpp), 30 frames. psrr_db = 20 log(ripple at the VDD pin / (fitted
* 100 kHz part of the held outputs / 4)) (scripts/post_psrr.py).
* The op-amp's own rejection, printed beside it (review R13), comes from the
* loop bench (opamp_psrr_db): this deck runs one transient only, since the
* sequencer's Icarus image runs once per ngspice run.
.param tedge=200p rsup=10 vrip=25m
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(samp) v(vdd)
tran 0.5n 31.2u
wrdata psrr.txt v(az) v(aze) v(amp) v(smp) v(samp) v(vdd)
echo sickle_bench_done
.endc
.end
