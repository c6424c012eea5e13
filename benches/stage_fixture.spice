* stage_fixture: the sickle stage as the SAR ADC channel sees it, shared by
* the transient benches (offset, gain, settle, psrr, idd).
* The bench defines .param rsup (supply source resistance), vrip (amplitude
* of the 100 kHz supply tone, 0 for none) and tedge, includes
* spice/sickle.spice and benches/seq_frame.spice, and drives node vin.
VSUP  vsup 0 dc {vdd} ac 0 sin({vdd} {vrip} 100k)
RSUP  vsup vdd {rsup}
* Source impedances (stated in the README): VIN from 1 kOhm; VREF from
* 100 Ohm with 10 pF at the pin; the 10 uA bias current from a source of
* 20 MOhm (a cascoded PFET mirror) beside 50 fF, drawn from the stage's
* supply pin so that idd counts it.
RVIN  vin vinp 1k
VREF  vref 0 dc 0.9
RREF  vref vrefp 100
CREF  vrefp 0 10p
IIB   vdd ibias dc 10u
RIB   vdd ibias 20meg
CIB   ibias 0 50f
XDUT  vdd 0 vrefp ibias vinp vout atb az aze amp fol te1 te2 te3 sickle
* SAR ADC sampler: tracks while SMP is high, holds its last sample on 2 pF
* (review R9, R10). An ideal switch of 100 Ohm: the sampler is the bench's.
SSMP  vout samp smp 0 ssar
.model ssar sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
CSMP  samp 0 2p
