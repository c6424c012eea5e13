sickle follower bench: VOUT - VIN in follower mode (review R15, fresh review F6)
* Follower mode from reset (mode = 2): AZ and AZE held, FOL high, SP puts
* VIN on INP and S3 with its follower NFET joins X to OUT: VOUT = VIN + Vos.
* VIN from .param vin (the row: 0.8, 0.9, 1.0 V). The frame from reset
* (1 to 2 us) and the next; the second is read, against the first.
* The tail's drain is read by its net in the drawn core, xa_tl (the
* schematic's xa.tl): this deck runs on the extracted core only.
* scripts/post_follower.py reads the table.
.param tedge=200p rsup=0.001 vrip=0 vin=0.9
.include spice/sickle.spice
.include benches/seq_frame.spice
.include benches/stage_fixture.spice
.param mode=2
VIN vin 0 dc {vin}
.control
set wr_singlescale
set wr_vecnames
save v(az) v(aze) v(amp) v(smp) v(fol) v(vout) v(samp) v(vin) v(xdut.inp) v(xdut.xcore.xa_tl)
tran 0.25n 3.1u
let inp = v(xdut.inp)
let tail = v(xdut.xcore.xa_tl)
wrdata follower.txt v(az) v(aze) v(amp) v(smp) v(fol) v(vout) v(samp) v(vin) inp tail
echo sickle_bench_done
.endc
.end
