sickle AMP loop bench: the amplify phase's own loop gain and phase margin
* The AMP loop (beta ~ 0.19, the SAR sampler on VOUT) is not the auto-zero
* loop that the specification's phase-margin row holds (beta = 1, 2 pF), so
* it gets a row of its own (at least 60 deg): the noise step's plan sets the
* two loops' compensation apart. The stage's cells wired as spice/sickle.spice
* wires them, in AMP at gain 4: S2 and S5 closed, S1, S3 and S4 open. The
* SAR sampler tracks (100 Ohm, 2 pF) on VOUT. Tian's probe between the op-amp's output OUT and VOUT, the
* node that feeds S5 (Cf's plate F), the sampler and S3's far side: in AMP
* the loop is OUT -> VOUT -> S5 -> F -> Cf -> X -> the pair. X floats in AMP
* (its charge is what AZ stored): an inductor gives it a DC path, open over
* the band (as in benches/noise.sp), from a source VDCX that places VOUT at
* 0.5 V, at VCM and at 1.3 V (X = VOUT + dx; the loop holds X at INP).
* scripts/post_loop.py forms T(f) and prints pm_deg, a0_db and ugf_mhz, each
* the worst of the three placements.
VSUP  vdd 0 dc {vdd}
RVIN  vin vinp 1k
VIN   vin 0 dc 0.9
VREF  vref 0 dc 0.9
RREF  vref vrefp 100
CREF  vrefp 0 10p
IIB   vdd ibias dc 10u
RIB   vdd ibias 20meg
CIB   ibias 0 50f
VON   on  0 dc {vdd}
XCORE vdd 0 ibias vinp x out vout nb inp vcm vcm 0 0 0 sickle_core
XCAP  x b1 b2 b3 f sickle_caps
XS1A  vinp  b1 0  vdd 0 sickle_sw1
XS2A  vrefp b1 on vdd 0 sickle_sw1
XS1B  vinp  b2 0  vdd 0 sickle_sw1
XS2B  vrefp b2 on vdd 0 sickle_sw1
XS1C  vinp  b3 0  vdd 0 sickle_sw2
XS2C  vrefp b3 on vdd 0 sickle_sw2
XS4   vrefp f 0  vdd 0 sickle_sw
XS5   vout  f on vdd 0 sickle_sw
XTM   vdd 0 atb vout nb inp 0 0 0 sickle_tmux
* the stage's routing estimates (spice/sickle.spice)
CW_X   x    0 8f
CW_B1  b1   0 4f
CW_B2  b2   0 4f
CW_B3  b3   0 7f
CW_F   f    0 8f
CW_VO  vout 0 30f
* the SAR sampler, tracking
RSAR  vout samp 100
CSAR  samp 0 2p
* X's DC path
LDCX  x xr 1e12
VDCX  xr vout dc 0
* Tian's probe: y = OUT (the op-amp's output), x = VOUT
VPRB  vout out dc 0 ac 0
IPRB  0 vout dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
let dx0 = v(inp) - 0.5
let dx1 = v(inp) - 1.3
set dx050 = "$&dx0"
set dx130 = "$&dx1"
echo "sickle_note vcm_v = $&v(inp)"
foreach place 050 vcm 130
  if $place eq 050
    alter vdcx dc = $dx050
  end
  if $place eq vcm
    alter vdcx dc = 0
  end
  if $place eq 130
    alter vdcx dc = $dx130
  end
  op
  echo "out_at_$place = $&v(out)"
  alter @vprb[acmag] = 1
  alter @iprb[acmag] = 0
  ac dec 20 1 1g
  let vxr = real(v(vout))
  let vxi = imag(v(vout))
  let vyr = real(v(out))
  let vyi = imag(v(out))
  wrdata loop_{$place}_v.txt vxr vxi vyr vyi
  alter @vprb[acmag] = 0
  alter @iprb[acmag] = 1
  ac dec 20 1 1g
  let iyr = real(i(vprb))
  let iyi = imag(i(vprb))
  wrdata loop_{$place}_i.txt iyr iyi
end
echo sickle_bench_done
.endc
.end
