sickle_core loop bench: auto-zero loop of the drawn core alone
* AZE held high, FOL low: S3 closes OUT -> X through Tian's probe between
* OUT and OUTS. X carries an ideal 1.25 pF to a DC node standing for the
* capacitor array (4 x 250 fF + 250 fF, bottom plates held in AZ); OUT
* carries the fixed 2 pF. INP comes from the core's own bias (VCM and VCMS
* joined, as in the stage). The probe's DC places OUT at 0.5 V, at VCM and at
* 1.3 V; scripts/post_loop.py forms T(f) and prints pm_deg, a0_db and
* ugf_mhz, each the worst of the three.
.param paze=1 pfol=0 dprobe=0
VSUP  vdd 0 dc {vdd} ac 0
IIB   vdd ibias dc 10u
VAZE  aze 0 dc {paze*vdd}
VFOL  fol 0 dc {pfol*vdd}
VIN   vin 0 dc 0.9
XCORE vdd 0 ibias vin x out outs nb inp vcm vcm aze fol 0 sickle_core
CARR  x xb 1.25p
VXB   xb 0 dc 0.9
CL    out 0 2p
VPRB  outs out dc {dprobe} ac 0
IPRB  0 outs dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vx0 = v(x)
echo "sickle_note vcm_v = $&vx0"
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
echo sickle_bench_done
.endc
.end
