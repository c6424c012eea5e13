sickle noise bench: integrated input noise, an estimate (review R14)
* The stage frozen in each phase; per-generator .noise spectra, 10 Hz to
* 100 GHz (the switches' kT/C is in them: nothing is added):
*   AZ : charge left on the X island when AZE falls = current into S3 (HQ,
*        1 V per A) / (2 pi f), input-referred / Cs
*   AMP: SAMP, held 500 ns (8 clocks) later, input-referred / 4
* AC runs: Cs from VIN in AZ; 1 A into INP in both phases, whose transfers'
* phase difference weights the sources present in both (op-amp, bias, VCM).
* scripts/post_noise.py combines them (README, "Noise estimate").
.param paz=1 paze=1 pamp=0 pfol=0
.include spice/sickle.spice
VSUP  vdd 0 dc {vdd} ac 0
* source impedances as benches/open_fixture.spice, noiseless: they belong
* to the sources, not to the stage
RVIN  vin vinp 1k noisy=0
VREF  vref 0 dc 0.9
RREF  vref vrefp 100 noisy=0
CREF  vrefp 0 10p
IIB   vdd ibias dc 10u
RIB   vdd ibias 20meg noisy=0
CIB   ibias 0 50f
VAZ   az  0 dc {paz*vdd}
VAZE  aze 0 dc {paze*vdd}
VAMP  amp 0 dc {pamp*vdd}
VFOL  fol 0 dc {pfol*vdd}
VTE   te  0 dc 0
VIN   vin 0 dc 0.9 ac 1
* the stage as spice/sickle.spice wires it, with X and the S3 path brought
* out (keep the two in step)
XCORE vdd 0 ibias vinp x out outs nb inp vcm vcm aze fol 0 sickle_core
XCAP  x b1 b2 b3 f sickle_caps
* gain 4: every group's S1 on AZ and S2 on AMP
XS1A  vinp  b1 az  vdd 0 sickle_sw1
XS2A  vrefp b1 amp vdd 0 sickle_sw1
XS1B  vinp  b2 az  vdd 0 sickle_sw1
XS2B  vrefp b2 amp vdd 0 sickle_sw1
XS1C  vinp  b3 az  vdd 0 sickle_sw2
XS2C  vrefp b3 amp vdd 0 sickle_sw2
XS4   vrefp f az  vdd 0 sickle_sw
XS5   out  f amp vdd 0 sickle_sw
XTM   vdd 0 atb out nb inp te te te sickle_tmux
* the stage's routing estimates, as spice/sickle.spice
CW_X   x    0 8f
CW_B1  b1   0 4f
CW_B2  b2   0 4f
CW_B3  b3   0 7f
CW_F   f    0 8f
CW_VO  out  0 30f
CW_VIN vinp 0 15f
CW_VR  vrefp 0 20f
VQ    outs out dc 0
HQ    hq 0 VQ 1
* OUT's load as in the stage: the SAR tracks in AMP only (100 Ohm, 2 pF);
* its kT/C is the ADC's, so its resistor is noiseless
RSAR  out samp {100 + (1 - pamp)*1e15} noisy=0
CSAR  samp 0 2p
* DC path at X: places OUT at VREF in AMP, as the charge stored in AZ does
* for VIN = VREF. An inductor: a short at DC, open over the band (resonance
* with the island ~ 0.1 Hz). A 10 GOhm path cut the AMP transfer below
* ~ 300 Hz, so the op-amp's 1/f did not cancel.
LDCX  x xr 1e12
VDCX  xr out dc 0
* AC probe at INP (0 A; off in the noise runs)
IINJ  0 inp dc 0 ac 0
* KLU breaks .noise
.options sparse
.control
set wr_singlescale
set wr_vecnames
* AZ
op
let dv = v(x) - 0.9
set dcx = "$&dv"
noise v(hq) vin dec 20 10 100g 1
setplot noise1
wrdata noise_az.txt all
ac dec 20 10 100g
let q_re = real(v(hq))
let q_im = imag(v(hq))
wrdata ac_az_vin.txt q_re q_im
alter vin acmag = 0
alter iinj acmag = 1
ac dec 20 10 100g
let q_re = real(v(hq))
let q_im = imag(v(hq))
let inp_re = real(v(inp))
let inp_im = imag(v(inp))
wrdata ac_az_inp.txt q_re q_im inp_re inp_im
* AMP
alterparam paz=0
alterparam paze=0
alterparam pamp=1
reset
alter vdcx dc = $dcx
op
echo "out_amp_v = $&v(out)"
noise v(samp) vin dec 20 10 100g 1
setplot noise3
wrdata noise_amp.txt all
alter vin acmag = 0
alter iinj acmag = 1
ac dec 20 10 100g
let out_re = real(v(samp))
let out_im = imag(v(samp))
let inp_re = real(v(inp))
let inp_im = imag(v(inp))
wrdata ac_amp_inp.txt out_re out_im inp_re inp_im
echo sickle_bench_done
.endc
.end
