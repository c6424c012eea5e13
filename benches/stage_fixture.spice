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
* supply pin so that idd counts it. The chip's bias generator is turned off
* with the stage: it follows the sequencer's PD line (mode 11), off at PD's
* rise and back with a start-up time constant of 0.25 us (.param tgen) at
* its fall (review P4); its output resistance RIB stays.
RVIN  vin vinp 1k
VREF  vref 0 dc 0.9
RREF  vref vrefp 100
CREF  vrefp 0 10p
.param tgen=0.25u
BGEN  gen_t 0 v = 1 - min(max(v(pd)/vdd, 0), 1)
RGEN  gen_t gen_on 1k
CGEN  gen_on 0 {tgen/1k}
BIB   vdd ibias i = 10u*v(gen_on)
RIB   vdd ibias 20meg
CIB   ibias 0 50f
XDUT  vdd 0 vrefp ibias vinp vout atb az aze amp fol te1 te2 te3
+ pd azg1 azg2 azg3 rfg1 rfg2 rfg3 sickle
* SAR ADC sampler: tracks while SMP is high, holds its last sample on 2 pF
* (review R9, R10). An ideal switch of 100 Ohm: the sampler is the bench's.
SSMP  vout samp smp 0 ssar
.model ssar sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
CSMP  samp 0 2p
