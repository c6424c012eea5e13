sickle-zero: cases from the second review of the plan
=====================================================

Cases from the second review of the plan (read from the plan and the
specification, nothing simulated) that held for the plan, in the project's
words, with what the project did about each.

1. Reading INP on the test bus loads VCM
----------------------------------------

In azhold mode the tester takes the raw offset as ATB(VOUT) - ATB(INP). VOUT
is driven by the op-amp, but INP is VCM, and in the plan VCM came straight
off the bias block's resistor node, about 50 kOhm in the first cut. Whatever
the test bus draws during the INP reading moves VCM by 50 kOhm times that
current: a 10 MOhm meter draws 0.115 uA at 1.15 V and moves INP by ~ 6 mV,
which the subtraction reports as op-amp offset. The offset bench reads
VOUT - INP at the nodes, so no row of the specification would see it.

What the project did: VCM is now driven by a unity-gain buffer in the bias
block (added for the settle bench's memory error, design failures 6 and 7).
The headroom bench measures INP's DC output resistance (rout_inp_ohm): 10.6
to 14.5 kOhm over the five corners (signoff sim of the headroom bench,
2026-12-25), where it was ~ 50 kOhm before the buffer. The rule for the
tester is written into the bias and test-mux descriptions: the ATB load must
draw under ~ 7 nA (a tester input above ~ 180 MOhm) for a raw-offset read
good to 0.1 mV; a 10 MOhm meter would still move INP by ~ 1.7 mV.
Not built yet: the azhold mode itself, the bench that takes both readings
through the mux with that load, and the datasheet that states the rule;
they stand in signoff/pending (key azhold_atb_read).
