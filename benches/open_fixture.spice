* open_fixture: the stage's cells wired by the bench itself, with the
* auto-zero loop open between OUT and OUTS (review R7), for the small-signal
* and operating-point benches (loop, headroom, noise).
* The bench defines .param paz paze pamp pfol (phase levels, 0 or 1) and
* dprobe (DC of the probe source, V(OUTS) - V(OUT)), and drives node vin.
* The probe is Tian's: VPRB in series from OUT to OUTS, IPRB into OUTS.
VSUP  vdd 0 dc {vdd} ac 0
* source impedances as benches/stage_fixture.spice; noiseless, since they
* belong to the sources, not to the stage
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
XCORE vdd 0 ibias vinp x out outs nb inp vcm vcms aze fol 0 sickle_core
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
* The specified 2 pF load of the unity-feedback configuration.
CL    out 0 2p
VPRB  outs out dc {dprobe} ac 0
IPRB  0 outs dc 0 ac 0
* The VCM buffer's loop, closed here and opened by the vcm_loop bench:
* Tian's probe from the output VCM to its feedback input VCMS.
VPRBC vcms vcm dc 0 ac 0
IPRBC 0 vcms dc 0 ac 0
