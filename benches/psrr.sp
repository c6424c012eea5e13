sickle psrr bench: input-referred rejection of a 100 kHz supply tone
* Normal mode, VIN = VREF. VDD through 10 Ohm from {vdd} + 25 mV sin(100 kHz)
* (50 mVpp), 30 frames. psrr_db = 20 log(ripple at the VDD pin / (fitted
* 100 kHz part of the held outputs / 4)) (scripts/post_psrr.py).
* Beside it, the op-amp's own rejection (review R13): an AC run at the reset
* operating point, where the stage sits in auto-zero (op-amp in unity
* feedback through S3), opamp_psrr_db = -20 log |v(vout)/v(vdd)| at 100 kHz.
.param tedge=200p rsup=10 vrip=25m
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
alter @vsup[acmag]=1
ac lin 1 100k 100k
let opamp_psrr_db = -db(v(vout)/v(vdd))
print opamp_psrr_db
echo "opamp_psrr_db = $&opamp_psrr_db"
alter @vsup[acmag]=0
save v(az) v(aze) v(amp) v(smp) v(samp) v(vdd)
tran 0.5n 31.2u
wrdata psrr.txt v(az) v(aze) v(amp) v(smp) v(samp) v(vdd)
echo sickle_bench_done
.endc
.end
