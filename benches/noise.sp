sickle noise bench: integrated input noise, an estimate (review R14)
* .noise at the frozen phases, over the full closed-loop band (10 Hz to
* 1 GHz: the SAR sampler and the auto-zero both sample the whole band into
* the 500 kHz Nyquist band), with a noiseless 1 TOhm DC path from X to OUT so
* that X is defined in AMP (benches/open_fixture.spice, probe at 0 V).
*   AZ : noise at X, stored on the capacitors; input-referred x (Cs+Cf)/Cs.
*   AMP: noise at the output sampled by the SAR, input-referred / 4.
* scripts/post_noise.py adds the input and feedback kT/C terms and prints
* vn_in_uvrms, labelled an estimate.
.param paz=1 paze=1 pamp=0 pfol=0 dprobe=0
.include spice/sickle.spice
.include benches/open_fixture.spice
VIN vin 0 dc 0.9 ac 1
RDCX x out 1e12 noisy=0
.options sparse
.control
set wr_singlescale
set wr_vecnames
noise v(x) vin dec 20 10 1g
* the spectrum is in the first of the two plots that noise makes
setplot noise1
wrdata noise_az.txt onoise_spectrum
alterparam paz=0
alterparam paze=0
alterparam pamp=1
reset
noise v(out) vin dec 20 10 1g
setplot noise3
wrdata noise_amp.txt onoise_spectrum
echo sickle_bench_done
.endc
.end
