sickle startup bench: residual offset three frames after a cold start
* dvos_mv: third frame after the reset's release less the steady offset
* (mean of the last four frames), (held VOUT - VREF)/4; scripts/post_startup.py
.param tedge=200p
.include spice/sickle.spice
.include benches/seq_frame.spice
* Power-on reset: released 850 ns after the ramp ends, the earliest release
* at full supply on the frame grid (frames from 11 us). A POR releases only
* once VDD is up; the earliest such release leaves the bias, VCM and the
* SAR's held value least settled for the first frames.
.param trst=10.85u
* supply: 0 to {vdd} in 10 us
VSUP  vsup 0 pwl(0 0 10u {vdd})
RSUP  vsup vdd 1m
* source impedances as benches/stage_fixture.spice
VIN   vin 0 dc 0.9
RVIN  vin vinp 1k
VREF  vref 0 dc 0.9
RREF  vref vrefp 100
CREF  vrefp 0 10p
* 10 uA bias current, rising with the supply. Its generator shares the
* supply, so it gives out over the last 0.1 V below VDD instead of lifting
* IBIAS above it; in steady state IBIAS is >= 0.3 V below VDD (post checks).
BIB   vdd ibias i = 10u*min(time/10u, 1)*min(max((v(vdd)-v(ibias))/0.1, 0), 1)
RIB   vdd ibias 20meg
CIB   ibias 0 50f
* phase drives share the supply: bridge outputs clipped to VDD
BAZ   azs  0 v = min(v(az), v(vdd))
BAZE  azes 0 v = min(v(aze), v(vdd))
BAMP  amps 0 v = min(v(amp), v(vdd))
BSMP  smps 0 v = min(v(smp), v(vdd))
BAG1  azg1s 0 v = min(v(azg1), v(vdd))
BAG2  azg2s 0 v = min(v(azg2), v(vdd))
BAG3  azg3s 0 v = min(v(azg3), v(vdd))
BRG1  rfg1s 0 v = min(v(rfg1), v(vdd))
BRG2  rfg2s 0 v = min(v(rfg2), v(vdd))
BRG3  rfg3s 0 v = min(v(rfg3), v(vdd))
XDUT  vdd 0 vrefp ibias vinp vout atb azs azes amps fol te1 te2 te3
+ pd azg1s azg2s azg3s rfg1s rfg2s rfg3s sickle
* SAR sampler as in benches/stage_fixture.spice (whose supply cannot ramp:
* keep the two in step)
SSMP  vout samp smps 0 ssar
.model ssar sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
CSMP  samp 0 2p
* one transient: the sequencer's Icarus image runs once a run
.control
set wr_singlescale
set wr_vecnames
save v(azs) v(azes) v(amps) v(smps) v(vout) v(samp) v(vdd) v(ibias) v(rst_n)
tran 0.25n 19.1u
let az = v(azs)
let aze = v(azes)
let amp = v(amps)
let smp = v(smps)
wrdata startup.txt az aze amp smp v(vout) v(samp) v(vdd) v(ibias) v(rst_n)
echo sickle_bench_done
.endc
.end
