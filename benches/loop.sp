sickle loop bench: auto-zero loop gain, phase margin and DC gain
* AZ held (S1, S4, S3 closed), fixed 2 pF on OUT. Tian's probe between OUT
* and OUTS (benches/open_fixture.spice); its DC places OUT at 0.5 V, at VCM
* and at 1.3 V (review R4). For each placement a voltage-injection and a
* current-injection AC run; scripts/post_loop.py forms T(f) and prints
* pm_deg and a0_db (loop gain at 10 Hz, beta = 1), each the lowest of the
* three, and ugf_mhz. After them, opamp_psrr_db: the op-amp's own rejection
* of a VDD tone at 100 kHz in unity feedback (review R13, beside psrr_db).
.param paz=1 paze=1 pamp=0 pfol=0 dprobe=0
.include spice/sickle.spice
.include benches/open_fixture.spice
VIN vin 0 dc 0.9
.control
set wr_singlescale
set wr_vecnames
op
let vx0 = v(x)
echo "sickle_note vcm_v = $&vx0"
* the probe's DC for each placement, kept as shell variables (vectors of the
* op plot are gone once an AC plot is current)
let dpa = vx0 - 0.5
let dpb = vx0 - 1.3
set dp050 = "$&dpa"
set dp130 = "$&dpb"
* placement 1: OUT at 0.5 V
alter @vprb[dc] = $dp050
op
echo "out_at_050 = $&v(out)"
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 20 1 1g
let vxr = real(v(outs))
let vxi = imag(v(outs))
let vyr = real(v(out))
let vyi = imag(v(out))
wrdata loop_050_v.txt vxr vxi vyr vyi
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1 1g
let iyr = real(i(vprb))
let iyi = imag(i(vprb))
wrdata loop_050_i.txt iyr iyi
* placement 2: OUT at VCM
alter @vprb[dc] = 0
op
echo "out_at_vcm = $&v(out)"
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 20 1 1g
let vxr = real(v(outs))
let vxi = imag(v(outs))
let vyr = real(v(out))
let vyi = imag(v(out))
wrdata loop_vcm_v.txt vxr vxi vyr vyi
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1 1g
let iyr = real(i(vprb))
let iyi = imag(i(vprb))
wrdata loop_vcm_i.txt iyr iyi
* placement 3: OUT at 1.3 V
alter @vprb[dc] = $dp130
op
echo "out_at_130 = $&v(out)"
alter @vprb[acmag] = 1
alter @iprb[acmag] = 0
ac dec 20 1 1g
let vxr = real(v(outs))
let vxi = imag(v(outs))
let vyr = real(v(out))
let vyi = imag(v(out))
wrdata loop_130_v.txt vxr vxi vyr vyi
alter @vprb[acmag] = 0
alter @iprb[acmag] = 1
ac dec 20 1 1g
let iyr = real(i(vprb))
let iyi = imag(i(vprb))
wrdata loop_130_i.txt iyr iyi
* the op-amp's own supply rejection at 100 kHz, in unity feedback through S3
* with OUT at VCM (printed beside the stage's psrr_db, review R13)
alter @vprb[dc] = 0
alter @vprb[acmag] = 0
alter @iprb[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 100k 100k
let opamp_psrr = -db(v(out)/v(vdd))
echo "opamp_psrr_db = $&opamp_psrr"
* the VCM path's own rejection, VDD to INP (budget: at least 50 dB)
let vcm_psrr = -db(v(inp)/v(vdd))
echo "vcm_psrr_db = $&vcm_psrr"
echo sickle_bench_done
.endc
.end
