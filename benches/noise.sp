sickle noise bench: integrated input noise, an estimate (review R14)
* .noise at the frozen phases, over the full closed-loop band (10 Hz to
* 1 GHz: the SAR sampler and the auto-zero both sample the whole band into
* the 500 kHz Nyquist band), with a noiseless DC path from X to OUT so that
* X is defined in AMP (benches/open_fixture.spice, probe at 0 V): 10 GOhm in
* series with a DC source that places OUT at VREF = 0.9 V in AMP, as the
* charge stored in AZ does for VIN = VREF. (A bare 1 TOhm path let the
* switches' pA leakage set X, and OUT sat at the rail in AMP.) The path's
* pole with Cf is at ~ 64 Hz, below nearly all of the band.
*   AZ : noise at X, stored on the capacitors; input-referred x (Cs+Cf)/Cs.
*   AMP: noise at the output sampled by the SAR, input-referred / 4.
* scripts/post_noise.py adds the input and feedback kT/C terms and prints
* vn_in_uvrms, labelled an estimate.
.param paz=1 paze=1 pamp=0 pfol=0 dprobe=0
.include spice/sickle.spice
.include benches/open_fixture.spice
VIN vin 0 dc 0.9 ac 1
RDCX x xr 10e9 noisy=0
VDCX xr out dc 0
.options sparse
.control
set wr_singlescale
set wr_vecnames
op
let dv = v(x) - 0.9
set dcx = "$&dv"
noise v(x) vin dec 20 10 1g
* the spectrum is in the first of the two plots that noise makes
setplot noise1
wrdata noise_az.txt onoise_spectrum
alterparam paz=0
alterparam paze=0
alterparam pamp=1
reset
alter vdcx dc = $dcx
op
echo "out_amp_v = $&v(out)"
noise v(out) vin dec 20 10 1g
setplot noise3
wrdata noise_amp.txt onoise_spectrum
echo sickle_bench_done
.endc
.end
