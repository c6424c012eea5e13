# sickle-zero: design failures

Each failure met while building the stage, with its cause and fix. Runs are
`signoff sim` runs at the named corner, on the schematic. Where a run was of a
working copy of a bench that is not kept (a deck saving more nodes, or the
op-amp or bias alone), the entry says so; its figures can be made again only
by such a copy.

## Op-amp

1. **Regular-Vt PFETs leave no headroom.** The first op-amp had a regular
   pfet_01v8 mirror and M6; their |Vt| near 1 V at ss_cold put the mirror's
   node, and so the pair's drains, below the pair's saturation at 1.62 V.
   Fix: LVT PFETs in M3, M4, M6 and the Rz replica.
2. **First sizes were unstable at ss_cold.** Cc = 2 pF with wide M6 and M3
   gates put fu near 50 MHz, with the Rz zero (5 kOhm from an 8 um M8) far
   below fu and the mirror pole inside the loop: about 45 deg of phase
   margin, oscillation at ss_cold. Fix: Cc = 3 pF (two MIM units), smaller
   gate areas on N0 and N1, Rz set near p2 (M8 W = 64).
3. **The Rz replica collapsed at ss_cold.** Two stacked PFET diodes (MR6,
   MR8) left RG only 0.05 to 0.15 V above VSS at ss_cold, so MR9 left
   saturation and Rz followed nothing. Fix: MR8 widened to 16 um so its Vsg
   drops, and M8 widened to 64 um to keep Rz.
4. **DC gain fell at VOUT = 1.3 V.** With L = 1 in the first stage the
   op-amp's gain at OUT = 1.3 V was 62.5 dB at ss_hot (M6 near triode; an
   open-loop run of the op-amp alone, not kept). Fix: L = 3 in M1 to M4, M6
   at W/L = 320 for a small Vdsat. The loop bench now gives 68.6 dB at
   ss_hot and 67.6 dB at ff_hot, the lowest of the three placements (CI run
   at 7896aa9).

## Bias and VCM

5. **RV was a sixth of its value, then noiseless.** RV was drawn in
   res_high_po taken as 2 kOhm/sq; it is ~ 325 Ohm/sq, and VCM came out at
   0.78 V (an operating-point run of the bias alone, not kept). RV went to
   res_xhigh_po (~ 2 kOhm/sq), which gave VCM 1.02 to
   1.25 V, but in ngspice that model makes almost no thermal noise (a .noise
   run of the two resistors alone at tt, not kept: 1.5 nV/rtHz across 46 kOhm, against 27.7 nV/rtHz from the
   same resistance in res_high_po) and has no temperature coefficient. Fix:
   RV in res_high_po at its real sheet resistance, four 24 um segments at
   w = 0.69: VCM 1.08 to 1.24 V over the five corners.
6. **VCM memory of 1.3 mV.** In runs of the settle deck at tt (a working
   copy saving INP, NB, X and VR, not kept), two frames with the
   same input gave held outputs 1.3 mV apart (1.29656 V after a step from
   0.5 V, 1.29783 V after a frame at 1.3 V). X jumps 0.1 to 0.45 V at the
   start of AZ and AMP; the pair's gate capacitance (M1/M2 are 120 um^2 each)
   kicked INP by ~ 5 mV, and VCM, straight off the 50 kOhm node with 7 pF
   (0.35 us), had not recovered by the hold. A run with an ideal VCM source
   showed no memory (1.29696 V and 1.29694 V). Fix: a unity-gain buffer
   (five-transistor OTA, 10 uA) drives VCM from the filtered resistor node.
7. **NB kicks reached VR: 0.8 mV of memory left.** With the buffer, VR itself
   still moved 0.3 to 0.6 mV, data-dependent, because NB (the bottom of RV)
   was kicked by the op-amp's tail and sink drains when X and OUT swing.
   Isolating NB by 28 kOhm and 3.5 pF made it worse (1.8 mV: NB then moved
   slowly and so did the op-amp's currents). Fix: NB is a second diode fed
   by a PFET copy of the buffer's mirror; the RV chain has its own diode.
   Memory after the fix: 0.02 mV (1.29698 V and 1.29697 V; the same working
   copy of the settle deck).

## Benches

8. **The sequencer's Icarus image cannot be restarted.** The offset bench ran
   three transients (edges of 0.2, 0.1 and 1 ns) with `reset` between them,
   and the settle bench two; d_cosim refused the second ("This VVP
   simulation has already run and can not be reused") and the later runs
   had no phases. Fix: one transient a run. The settle bench takes both
   steps in one run (frames from 4 and 6 us); the edge rates are the row
   offset_edge_rate, which runs the offset bench with .param tedge.
9. **The loop bench lost its operating point.** The probe's DC for each
   placement was a vector of the op plot, gone once an AC plot was current.
   Fix: the values are kept as ngspice variables after the first op.
10. **The noise bench had no input source.** `.noise` refused an input
    source without an AC value, and the spectrum is in the first of the two
    plots that `.noise` makes. Fix: VIN carries `ac 1`; the deck selects the
    spectrum's plot before writing it.
11. **The noise bench's AMP placement sat at the rail.** X's only DC path in
    AMP was a noiseless 1 TOhm to OUT, against the switches' pA leakage: OUT
    sat at 1.56 V at tt and 1.61 V at ss_cold (an op run of the AMP
    placement, a working deck not kept), so the AMP noise read 7 uVrms at ss_cold. Fix: 10 GOhm in
    series with a DC source that places OUT at 0.9 V, as the charge stored
    in AZ does for VIN = VREF; the deck prints OUT in AMP (out_amp_v, 0.916 V
    at tt, 0.926 V at ss_cold) and the AMP noise reads 134 and 117 uVrms
    (noise bench, CI run at 7896aa9).

## Limits still missed at the first cut

The first cut closes the stage at typical only; these rows are missed at
other corners and stand in signoff/pending. None has had an attempt at a fix
yet (attempts: 0 each); the corners step records each attempt here.

12. **Residual offset at the ff corners: -3.70 mV** (ff_hot; -3.28 mV at
    ff_cold; CI run at 7896aa9). Cause, as far as measured: when AZE falls,
    X steps up 2.2 mV at ff_hot (the offset deck at ff_hot with X saved, a
    working copy), ~ 4 fC of net positive charge from S3 that its half-size
    dummies do not cancel at 1.98 V. Mismatch adds only ~ 0.7 mV of spread.
    Fix: not yet.
13. **Phase margin at ff: 56.7 deg at ff_hot, 59.7 deg at ff_cold**, both
    with OUT at 0.5 V (CI run at 7896aa9). Cause not analysed yet. Fix: not
    yet.
14. **PSRR: 35.2 dB at ss_cold, 38.9 dB at ff_cold, 39.6 dB at ff_hot** (CI
    run at 7896aa9). The op-amp's own rejection at 100 kHz is 30 to 35 dB
    (loop bench, opamp_psrr_db), short of the 45 dB the plan budgets (review
    R13). Fix: not yet.
15. **Op-amp saturation margin: 83.6 mV at ss_cold** (M1, OUT at 0.5 V;
    headroom bench in the CI run at 7896aa9), against the 100 mV of the
    project's row. VCM is 1.24 V at ss_cold, which leaves M1 little drain
    room under the LVT mirror. Fix: not yet.
16. **Noise estimate (stretch): 251 to 352 uVrms against 150** (CI run at
    7896aa9), most of it the op-amp's noise at X in AZ. Fix: not yet.
