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

## Corners step

Runs are `signoff sim` runs on 2026-12-25 of the named benches, on copies of
spice/ that differ from the committed cells only in the change described
(scratch configurations, not kept), unless the entry names the committed
cells. Figures without mismatch unless said.

12. **Residual offset at the ff corners: -3.70 mV** (first cut, CI run at
    7896aa9). Cause: S3's NFET turned off first while the PFET still
    conducted; the NFET dummy then took its half-charge from the floating
    X, and that charge grows with VDD - VX - Vt (review of the first cut,
    C1). Attempts: (1) S3's NFET and NFET dummy deleted, nothing else:
    -0.26 to -1.18 mV over the five corners at both supply ends (offset
    bench, --at vdd=1.62,1.98, 0.1 to 1 ns edges); (2) the PFET dummy's well
    tied to X, to take its junctions off VDD: +7.1 mV at tt on 1.62 V and
    +11.4 mV on 1.98 V, because the dummy's gate-to-body capacitance then
    couples GN's whole swing onto X; reverted; (3) S3 as its own cell
    (sickle_s3): PFET 2 x 8 um, dummy 1 x 8 um, a follower NFET on FOL
    only, with the new VCM and op-amp: -0.96 to +0.19 mV over 20 mismatch
    samples at all five corners at both supply ends (offset bench with
    samples, --at vdd=1.62,1.98, on the schematic). Met, and on the
    extracted core too (README).
13. **Phase margin at ff: 56.7 deg at ff_hot, 54.8 deg at ff on 1.62 V.**
    Cause: the mirror's pole. M3/M4 at L 3, W 48 put 1.3 pF on N0 against
    gm3 = 0.16 mS: a pole at 19 MHz, at the unity-gain frequency (loop
    bench at ff_hot; gm3 and Cgs from an operating-point deck). Fix: M3/M4
    at L 2, W 32: 62.2 deg at ff_hot. The later resizing for gain and
    settling (entries 16 and 17) left 62.7 deg at ff_hot and 63.7 deg at
    ff on 1.62 V (row phase_margin_ff_low_supply). Met.
14. **PSRR: 35.2 dB at ss_cold** (first cut). Cause: the five-transistor
    VCM buffer. Its diode side's drain follows VDD and its mirror's output
    does not, so VDD reaches INP at -29.6 dB at ss_cold (review of the
    first cut, C2). Attempts on VDD to INP at 100 kHz (AZ held, an AC
    source on VDD): (1) 5T buffer at L 4: -38.8 to -44.2 dB; (2) L 8 and VCM
    lowered to 1.04 V: -42.5 to -46.0 dB; (3) an NFET cascode on the
    diode-side input device: -43.9 to -45.9 dB; (4) a folded-cascode buffer
    with its mirror referred to VSS: -63.0 to -65.8 dB with an ideal bias
    current, -52 to -56 dB with the bench's 20 MOhm bias source. Then the
    op-amp's own path (about 1/T at 100 kHz, and N0's Cgd onto X) and S3's
    wells set the stage's figure: 42.6 dB at ss_cold on the schematic with the
    pair at W 28 (40 gave 41.0 dB). Met at 40 dB; the plan's budget of 46 dB is not
    (see entry 19).
15. **Op-amp saturation margin: 83.6 mV at ss_cold** (M1; first cut).
    Cause: VCM at 1.24 V there. Fix: VCM 1.12 V at ss_cold: M1's margin
    198 mV. Met.
16. **Gain 3.9741 at ss_hot** after the wire estimates and source
    impedances went in (below 3.976). Cause: slow settling, not finite
    gain: the gain tracks Cc and the Rz zero, not a0 (Cc 3 pF: 3.9715 to
    3.9832 over three variants; Cc 2.5 pF: 3.9888 to 3.9932). Fix: Cc 2.5
    pF, M6 and M7 at 200 uA, M8 W 88: 3.9887 at ss_hot, settling 364 ns.
    Met.
17. **DC gain at ff, 85 C, 1.62 V: 62.8 dB** (loop bench at that crossing;
    66 dB asked, row dc_gain_ff_low_supply). Cause: with OUT at 1.3 V, M6 has
    0.32 V of Vsd and the second stage gives 26.7 dB; the first stage gives
    only 36 dB there because M4's Vsd equals M6's small Vsg at ff and 85 C
    (operating-point deck). Attempts: (1) mirror M3/M4 at W 48 and 64: 63.6
    and 63.9 dB; (2) M6 wider (W 560) or longer (L 1.5, 2): 64.5, 64.5 and
    65.7 dB, the last with 45 deg of phase margin; (3) M7 at L 4: 63.6 and
    65.1 dB, with the phase margin at ss_cold down to 39 to 40 deg. Best
    within the other rows: 62.8 dB. Open, in signoff/pending.
18. **Noise estimate (stretch): 282 to 418 uVrms against 150** (noise bench
    with the corrected method, C9). Cause: the op-amp's noise sampled in AZ
    above 1 MHz, and the bias and VCM path. Attempts: (1) the corrected
    method itself (the old one counted correlated noise and kT/C twice):
    347 uVrms at tt; (2) an RC filter (20 kOhm, 5 pF) between VCM and INP:
    374 to 337 uVrms at tt, but the gain bench's INL rose from 0.01 to 0.34
    mV and 0.49 mV at ff_hot: INP recovered too slowly from the pair's kicks
    (the first cut's failure 6 again); reverted; (3) Cc 3 pF to 2.5 pF for
    settling (entry 16) raised the op-amp's sampled noise. Open, in
    signoff/pending.
19. **PSRR budget of 46 dB** (the plan's, not a row), and the row's margin
    on the extracted core: 40.0 dB at ss_cold (42.5 dB on the schematic), and
    39.3 dB at the crossing ss at -40 C with low resistors and capacitors
    (psrr bench on the extracted core, a scratch configuration with the
    crossing corners). Cause: charge coupled onto X, which floats in AMP,
    from nodes that follow VDD: M1's Cgd to N0 (7 fF in the model, 2.3 fF
    more in the drawing), S3's n-wells (its dummy above all) and its gate
    line GP (high in AMP); the op-amp's own 1/T at 100 kHz is not the limit.
    Attempts: (1) a faster op-amp (tail 70 uA): 38.0 dB at ss_cold, its
    phase margin fell; (2) a narrower pair, W 40 to 28: +1.2 to +1.6 dB,
    kept; W 20: DC gain 65.9 dB at ss_hot, not kept; (3) S3's dummy well on X:
    unusable (entry 12); (4) Cc 2.5 to 2.0 pF and M6/M7 at 290 uA (the op-amp's
    own rejection +1.5 dB): the stage's figure unchanged, 42.4 dB at ss_cold
    on the schematic; (5) in the drawing, a VSS track between X's and VDD's
    tracks in S3 and NB kept off VDD in the bus: X to VDD 2.35 to 1.84 fF, NB
    to VDD 22 fF to none: +0.1 dB; (6) S3's dummy well on VCM: 45.8 to 49.8
    dB, but the residual offset moved to +1.8 to +4.5 mV and the gain to
    4.027, the same with the well on an ideal 1.1 V source, so the cause is
    the well's potential itself (X swings up to ~ 0.45 V above VCM at AMP's
    start, which forward-biases junctions to a well near VCM; not
    measured); not kept. A well on a filtered VDD would lag the supply at
    start-up (the startup row's 0.1 mV). The row's 40 dB is met at the five
    corners; the crossing and the budget are not.

## Layout

20. **S3's drive chain routed through the block's channels.** The first
    drawing put 17 to 25 fF on E1 to E3, GP and GN and moved the residual
    offset by -0.5 mV (tt) and -0.9 mV (ff_hot) against the schematic (offset
    bench on the extracted core, a scratch configuration). Fix: the chain
    drawn as stacked inverters beside S3: those nets at 1 to 4 fF.
21. **X to OUTS: 2.24 fF** (review R8's budget: 0.4 fF). S3's X contact
    column faces the OUTS diffusion across each 0.35 um gate, 16 um in all.
    With it, the extracted core gave a gain of 3.961 at tt (3.995 on the
    schematic). Attempts: (1) OUTS's contacts 1 um off the gate: 2.08 fF
    (cxo bench); (2) an X column in local interconnect alone: estimated at
    ~ 200 Ohm more on S3 against review R1's 0.7 kOhm, and still over 1 fF;
    not drawn; (3) by analysis, the drawn coupling is ~ 0.13 fF per um of
    S3's width (2.08 fF over 16 um), so 0.4 fF needs S3 under ~ 3 um, whose
    on-resistance (~ 3.5 kOhm at ss_hot, scaling 654 Ohm at 16 um) breaks
    review R1 and the phase margin. What stands: Cf drawn 2.1 fF short, so
    that Cf and this capacitance make 250 fF; the gain rows hold on the
    extracted core (3.9845 to 3.9975 over the corners and crossings). The
    0.4 fF budget stays missed (row x_out_capacitance, in signoff/pending).

## Model and sequencer step

22. **The model's supply coupling, fitted from VDD ramps, was ten times
    short and of the wrong sign.** The first characterisation stepped VDD by
    50 mV in ramps placed between S3's opening and the hold (and held
    across whole frames): that gave 0.0026 V/V input-referred for the move
    inside AMP and 8e-5 V/V for the level at S3's opening, which predict
    about 61 dB at 100 kHz. The psrr bench's own waveforms (tt, CI run at
    ee6023c) fit -0.0031 and -0.026 V/V, and a 100 kHz tone put into the
    characterisation deck gave the same with 10 Ohm or 1 mOhm behind VDD
    (two runs at tt, 2026-12-25): the stage answers the tone through a path
    that the ramps inside AMP do not excite, with the held output following
    the slope of VDD. Fix: the characterisation fits the two terms on the
    specification's tone itself (ten frames, one period), so the model holds
    the stage's answer at 100 kHz; its two coefficients are the in-phase and
    quadrature parts of that answer, not two mechanisms measured apart, and
    other frequencies are not characterised (the datasheet says so).
23. **The mode pins' two bits were synchronised apart** (found in the flow
    review of the first RTL with modes). A change of both bits that met the
    frame boundary could give one frame of a third mode (00 to 11 through
    10: follower, SP on VIN). Fix: the mode is taken at the boundary only if
    the synchronised pair equals its copy one clock older; the mode
    synchroniser has no reset (it fills while rst_n is low), so the first
    frame after a reset still takes the pins' mode. The logic bench checks
    the rule, and a copy without it fails that bench (169 failures, Icarus,
    2026-12-25).
24. **First agreement run: 0.59 mV, with a steady +0.46 mV between model and
    transistors** (agree bench at tt, 2026-12-25). The characterisation ran
    the stage behind 10 Ohm (the psrr bench's) and the 20 steps behind the
    gain bench's 1 mOhm; the stage's own current through 10 Ohm moved the
    held outputs. Fix: both runs behind 1 mOhm (the tone is fitted at the
    pin, so its amplitude does not depend on it): 0.17 mV (agree bench at
    tt, 2026-12-25), under the plan's 0.5 mV aim.

25. **First normal frame after follower mode: -0.120 mV at ss_hot** (modes
    bench, sequence 1, against the 0.1 mV that mode changes are held to;
    tt -0.075, ss_cold -0.090 mV; 2026-12-25). In follower mode INP sits at
    VIN (0.8 V), and the first normal frame's auto-zero began with SP's
    switch back to VCM, 0.29 V away: INP was still 16 uV off when S3
    opened. Fix: the sequencer puts one azhold frame between follower and
    normal, so SP is back on VCM for a whole frame first. Then both
    sequences give -0.070 mV at worst (ss_hot; the same bench, 2026-12-25);
    what is left is the sampler's memory: it holds VCM + Vos from the held
    frames, so the first AMP moves the 2 pF by 0.59 V where a steady frame
    starts near its final value.

26. **The model took VIN as S1 opened; the stage takes it as S3 opens**, 31 ns
    earlier (found in the design review of this step). With bottom-plate
    sampling the charge on X is fixed when AZE falls: a VIN step between the
    two falls gave 0.901018 V held on transistors and 0.940995 V in the
    model (tt, a scratch run of the review, 2026-12-25). No bench moved VIN
    in that window. Fix: the model, its drivers and the characterisation
    take VIN at AZE's fall; the agree bench adds two frames that move VIN
    there (row model_sampling_instant: 0.21 mV, the transistors' own
    disturbance from X moving while it floats; agree bench at tt,
    2026-12-25).
27. **The model counted the stage's settling twice** (the same review). The
    gain, offset and nonlinearity were fitted to held outputs, which carry
    the stage's settling at the hold, and the model then added its own
    single-time-constant residual: agree read 0.156 mV at tt, and the
    added term spanned -0.16 to +0.33 mV at ss_hot. A pass that fitted the
    static terms to the held outputs less the model's residual made it
    worse (fit residual 25 uV against 6): the hold lies far down the tail,
    where the fitted time constant (42 ns falling, 56 ns rising) puts the
    residual anywhere within a factor of ten. Fix: the model's sampler
    holds the AMP target; the settling terms shape VOUT before the hold.
    Agree: 0.017 mV at tt (2026-12-25). The quadratic and cubic terms are
    fitted over 13 levels from 0.801 to 0.999 V with their standard errors,
    and the SFDR row reads a bound with both moved two standard errors.

28. **The characterisation refused a corner: "too few points in the linear
    settling tail"** (sfdr bench at ss_cold in the fault check's copy with
    Cf drawn 250 fF, CI run at 54bab0c). The rise it fitted, to 1.14 V,
    ended 0.02 V from the AZ level (1.12 V at ss_cold), so the move was a
    small overshoot and its tail crossed the end within a few points. Fix:
    the settling is fitted on the fall to 0.5 V and the rise to 1.3 V from
    it, and the tail takes every point after the last 10 mV one that is
    still 0.3 mV off; the time constant is now 45 to 47 ns at tt, ss_hot
    and ss_cold (it read 9.5 to 93 ns for that rise), and the copy's model
    gain row fails as it should (3.9638 at ss_cold; signoff sim, 2026-12-25).

## Margin step

Runs are `signoff sim` runs on 2026-12-25 of the committed benches on copies
of spice/ that differ from the committed cells only in the change described,
with a scratch configuration (not kept) holding the five corners and the
crossing corners ff at 1.62 V and 85 C (ff_hot_lowv) and ss at -40 C with
low resistors and capacitors (ss_cold_lowrc); schematic unless named.

29. **No mirror length gave phase margin, DC gain and settling together**
    (fresh review G2). With NMOS cascodes on the pair and the old output
    stage (M6 W 420 L 1.25, Cc 2.5 pF, M8 W 88): mirror W 48 L 1.5 gave
    63.5 deg at ff_hot and 68.7 dB at ss_hot with OUT at 1.3 V; W 64 L 2
    gave 71.7 dB but 58.8 deg. A wider Rz (M8 W 72, 60) bought phase
    margin at ff_hot and collapsed it at ss_cold (54.7, then 37 deg): Rz
    gm6 was 9.9 at ss_cold against 4.6 at ff_hot (operating points), and
    the pole 1/(Rz C1), with M6's gate (about 3 pF) on N1, sat at the
    unity-gain frequency there. MR6 was 20 % wider than M6's density
    (250 uA, not the 200 that the comments said: the sink is 25 NB units).
    Fix: M6 at L 1 (W 336, C1 down 36 %), MR6 at M6's density, the pair at
    L 2, the op-amp at 30 and 300 uA (tail 6, sink 30 NB units), Cc 2.9 pF,
    M8 W 90, mirror W 72 L 2. Phase margin 67.2 deg (ff_hot) to 82.2 deg,
    72.8 deg at ss_cold_lowrc, 68.6 deg at ff_hot_lowv; DC gain 70.7 dB
    (ss_hot, OUT 1.3 V) to 79.9 dB, 67.2 dB at ff_hot_lowv; settling 338 ns
    at ss_hot; supply current 430 uA at tt. Between, Cc 2.75 pF with M8 W 96
    settled in 318 ns but gave 63.7 deg; Cc 3.0 pF gave 67.0 deg and
    343 ns.
30. **The pair had 50 to 69 mV of drain room** with the cascode bias of the
    first trial (MCB W 1 L 4 on the tail node; headroom bench): M1 at
    ss_cold, MC1 at 167 mV. Then the 30 uA pair: M1 79 mV. Fix: the pair at
    L 2 (its Vdsat lower), MCB at L 6, which lifts VCAS about 30 mV: least
    margin 100.9 mV (MC2 at ss_cold, OUT 1.3 V), 103.9 mV at ss_cold_lowrc;
    follower mode 46.2 mV (the tail at VIN 0.8 V, ss_hot).
31. **Vsg3 - Vsg6 at +24 mV at ff_cold** with the mirror at the rule's
    W/L 32 (M6 at L 1 and the mirror at L 2 have different thresholds).
    Fix: mirror W 72 L 2 (W/L 36): -8.7 to +13.9 mV at VCM. With OUT at
    0.5 V, M6's own output resistance moves Vsg6 by up to 24 mV more; the
    row reads the auto-zero phase's operating point.
32. **Noise estimate: 382 uVrms at ff_hot against the margin step's 250**
    (noise bench; 448 before). The breakdown at ff_hot (schematic): op-amp
    284 uVrms (M7 169, M1 110, M6 91, M2 91, M5 86), bias and VCM path 249
    (the VCM buffer's mirror MN1/MN2 98 each, MA1 83), switches 55.
    Attempts: (1) the redesign itself (Cc 2.5 to 2.9 pF, the cascoded
    pair): 448 to 382 uVrms; (2) M7 at L 4 (W 480) for less gm7: 379 uVrms,
    and the phase margin at ss_cold fell to 37 deg; not kept; (3) VCM's
    decoupling gate three times as wide (MC2 W 60): 346 uVrms, the gain
    bench's INL from 0.03 to 0.09 mV at ff_hot; not kept, since it moves
    the figure by a tenth. Open, in signoff/pending (row noise_margin).
33. **The schematic's gain is 4.035 at tt against the extracted stage's
    4.0004** (gain bench, CI run at fb7ad85; row gain_schematic): the
    schematic lacks the 2.08 fF that the drawing puts across S3's PFET
    (entry 21), for which Cf is drawn short (2.5 fF with entry 36). The coupling cannot be made a part of the core's
    schematic: signoff's LVS fails any ideal element in a drawn cell's
    schematic (`signoff help drawn`), and the coupling is S3's own, so no
    kit device stands for it. Open, in signoff/pending, with entry 21's
    attempts on the coupling itself.

34. **PSRR on the extracted core: 45.0 dB at ss_cold, 43.2 dB at ss, -40 C
    with low passives** (psrr bench, the first drawing of the cascoded
    op-amp; 48.9 and 47.1 dB on the schematic). Experiments on copies of the
    extracted netlist at ss_cold: without the X-to-VDD wire capacitance
    (1.84 fF) 45.6 dB; with S3's dummy's X junction at its schematic area
    (the extraction gives its source the X node's whole p-diffusion, 6.96
    um^2 and 49.7 um, against 2.32 um^2 drawn) 47.1 dB; with the well of
    S3's two PFETs on a quiet 1.62 V source 52.0 dB. Cause: X's junctions
    to S3's n-well, which sat on VDD. Attempts: (1) the well fed from VDD
    through a diode-connected PFET with a 3.4 pF gate on it: 51.7 dB
    (extracted netlist) and 54.5 dB (schematic), but the well creeps after
    power-up along the diode's subthreshold curve and the start-up bench
    refused its steady figure (the last four frames spread 28 to 50 uV);
    (2) a defined bleed through the diode was sized and dropped: the
    10 nA it needs asks for an NFET longer than the kit's bins. Fix: the
    well on its own net VW, tied to VDD by a minimum PFET while AZE is high
    (its gate on S3's first edge inverter) and held on the 3.4 pF gate in
    AMP: the well keeps the supply's value of the instant X's charge is
    fixed. Schematic: 54.2 dB at ss_cold, 55.0 dB at ss_cold_lowrc, 53.8 dB
    at ff_hot; start-up 0.00 mV; residual offset moved by -0.02 to -0.03
    mV.

35. **Settling at ss_hot: 348 ns against the margin step's 340** (settle
    bench on the extracted core; 334 ns on the schematic), while the phase
    margin at ff_hot is 65.2 deg against 65. The fall from 1.3 to 0.5 V is
    linear settling after a 40 ns slew (tau about 55 ns: the feedback
    factor 0.18 times the unity-gain frequency, 16 MHz at ss_hot); the
    phase margin at ff_hot is held by the mirror's pole-zero pair and p2.
    Both move with the unity-gain frequency, one against the other.
    Attempts (schematic): (1) Cc 2.75 pF with M8 W 96: 318 ns, 63.7 deg;
    (2) Cc 2.85 pF with M8 W 96: 329 ns, 65.1 deg; (3) the pair at L 2 with
    Cc 2.5 pF and M8 W 80 (more gm1): 325 ns, 61.5 deg; (4) the op-amp at
    30 and 300 uA (kept): p2 up, 430 uA at tt against the plan's 450, no
    room for more. Kept: Cc 2.9 pF, M8 W 96. Open, in signoff/pending (row
    settling_margin).
36. **Gain 3.9874 at ff_hot against the 0.3 % target** (gain bench on the
    extracted core; 3.9874 to 3.9960 over the corners): finite loop gain
    (5.9/A0, 0.06 to 0.10 %) and settling leave every corner low. Fix
    (fresh review G5): Cf drawn 0.45 fF shorter, which raises the gain by
    0.18 %.

37. **The mode-change row read -0.124 mV at ff_cold** (modes bench,
    extracted core; row mode_change_first_frame, 0.1 mV) after the
    redesign, against -0.035 mV on the schematic. Waveforms showed no
    settling tail: the first normal frame's held output stood 124 uV apart
    from the steady one from 250 ns into AMP to the hold, while X, INP and
    every bias node agreed within 0.4 uV at S3's opening, which charge
    conservation on X does not allow. Cause: ngspice's tolerance. The same
    deck at default reltol (1e-3) gave -0.124, -0.015, -0.029 and +0.074 mV
    with the time step alone (0.25, 0.1, 0.05, 0.025 ns; copies of the run
    folder at ff_cold); at reltol 1e-5 -0.003 mV (0.25 ns) and -0.017 mV
    (0.1 ns). Fix: the modes bench at reltol 1e-5 (twice the run time):
    -0.009 to +0.001 mV over the corners and both sequences. The earlier
    figures of this row (-0.070 mV at ss_hot) were of the same noise.

## Modes step

Runs are `signoff sim` runs of the working tree on 2026-12-26, on the
schematic unless they say "extracted core" (the drawn core with its power-
down devices, LVS-clean).

38. **Wake-up after power-down: the first normal frame +2.38 mV at tt**
    (pd bench, schematic, the bias generator following PD with a 0.5 us
    start-up time constant). After the three azhold frames the normal
    frames read +2.38, +0.32, +0.043, +0.005 mV from steady: six frames
    from PD's fall to the first within 0.1 mV, against the four the
    sequencer's wake frames aim at. Cause: the generator's own tail. Its
    relative error e^(-t/0.5 us) moves VR and so VCM through RV, and INP's
    drift between a frame's two samples (500 ns apart) is not cancelled;
    the stage itself had woken (the fresh reviewer's transient with an
    ideal source: VOUT within 10 uV 1.3 us after PD's fall at ss_cold).
    Fix: none in the stage; the generator's start-up is the channel's.
    The benches' generator has a 0.25 us time constant, the datasheet
    states it as the wake-up row's condition, and a slower generator takes
    more azhold frames from the pins. At 0.25 us: +0.004 mV at tt
    (schematic), -0.003 mV at ss_cold and +0.002 mV at ff_hot (extracted
    core), four frames at each.
39. **Power-down current about 4.8 uA at ff_hot with the plan's levels**
    (the fresh reviewer's operating points, its own decks, before the
    design work; review P1). With OUT and X pulled to VDD, S5's LVT PFET
    held 1.08 V from VOUT to VREF and leaked about 3 uA; the switches' edge
    regenerators, regular PFETs at L 0.15, leak 57 nA/um at ff_hot (1.8 uA
    in all, off in either state of their input). Fix: VOUT parked at VREF
    through S4 and S5 (no OUT pull-up), HVT PFETs in every regenerator, the
    PD inverter, the test mux's select inverters and the PFET pulls (86
    pA/um), at 1.4 times the width in the regenerators. pd bench: 0.315 uA
    at ff_hot (extracted core; M6's leakage into VOUT at VREF), 0.009 uA at
    tt, 0.0009 uA at ss_cold.
40. **The settle bench refused gain 1 at ss_hot: "the output never settles
    inside the band"** (extracted core). The frames with one input held
    differed by 1 mV: the up step's final value came from the frame in
    whose AMP VIN stepped down by 0.8 V, and that step reaches INP through
    SP's open VIN half (6.5 fF from VIN to INP in the extracted core: INP
    jumped 1.4 mV and decayed with the VCM buffer). Fix: the bench's final
    values come from frames where no input moves (one frame more, 9.1 us),
    and the kick is printed (vin_kick_mv: -0.97, -0.48, -0.24 mV at gains
    1, 2, 4, ss_hot). Settling at ss_hot: 345, 345 and 346 ns at gains 1,
    2, 4 (the gain-4 figure was 348 ns with the kick in its final value).
    The kick itself stays: SP's VIN half is the noise step's to redraw
    (architecture, "Revisions after the margin step: noise", N3).

41. **CI took 30.0 minutes on 8 cores against the 25 allowed** (`.ci/run`
    in a clean clone at dc0633c, green). The modes step's rows added about
    2,400 CPU-seconds, and every transient of the stage became 10 to 40 %
    slower per time step: the six gain-group switch cells (14 devices
    each, against two before) and the power-down devices; the offset run
    took 37.5 s against 26.5 s at 58e337c beside each other at tt. The
    time step was unchanged (18,150 points in both). Fix, with no bench
    shortened and no limit or sample count changed: (1) every transient
    bench uses ngspice's KLU solver (`.options klu` in the frame fragment):
    at tt each row of offset, gain, gain2, settle, psrr, idd, startup,
    follower, azhold, modes and pd read the same as with the default
    solver to within 0.2 uV (5 pA for the power-down current), 10 to 25 %
    faster (psrr 157 to 135 s, startup 161 to 136 s); the loop bench's
    phase margin moved 0.2 deg under KLU in its AC analysis, so the AC
    and noise benches keep the default. (2) The offset bench's time-step
    cap from 0.25 ns to 1 ns (the gain rows of the modes step already ran
    at 1 ns): all 116 runs of CI's offset rows again (`signoff sim
    signoff/sickle.toml offset`, every corner, 2026-12-26) moved the
    residual offset by at most 23 uV (ff_cold; rms 2.6, 1.6, 3.3, 4.2 and
    7.3 uV at tt, ss_hot, ss_cold, ff_hot, ff_cold), the raw offset by
    under 0.001 uV; the worst sample, ss_cold sample 1, read 0.687 and
    0.692 mV. The 166 runs took 4.5 minutes alone. `make mc` keeps 0.25 ns.

## Noise step

The noise step's design is not on main: it is on the branch
noise-step-wip of this repository (cells, benches, the redrawn core, docs
in progress), which met the noise row but broke rows that hold on main
(entry 49). Main carries the two new rows (the AMP loop's phase margin,
the frame memory), the transient check of the estimate (entry 50) and the
flow's mended constraints (entry 48); the sequencer's two new lines stay
on the branch (entry 51). Runs are `signoff sim` runs of the branch's
working tree on 2026-12-26, on the schematic unless they say "extracted
core". The noise figures are the noise bench's estimate (vn_in_uvrms) at
ff_hot, its worst corner, unless they name another. The margin step's three
attempts are entries 18 and 32; the three of this step, beyond them, are
entries 42, 43 and 47.

42. **Noise attempt 1: 124 uVrms, but the stage's PSRR fell to 28.5 dB at
    ss_hot** (psrr bench; 49.4 dB before). The levers of the plan, each
    tried first with ideal parts, then with kit devices: the VCM filter
    (500 kOhm res_high_po, 14 pF NMOS gates) took the bias group from 250
    to 19 uVrms; the NB filter and the sink on a diode of its own at a
    quarter of the density (gm/Id 12 to 6.5) took M7 from 167 to 35;
    CCX (10 pF) beside Cc and CLX (31 pF) on OUT, joined for counts 3 to
    6, took the op-amp's AZ part down; the pair at W 28 L 1 (less gate
    area on X) gave 124. But CCX on N1 (a Miller capacitor) holds N1 to
    OUT: to keep M6's current, N1 must follow VDD, and the charge for that
    comes from the pair, so the op-amp's rejection falls as its UGF/f
    (43.3 to 33.6 dB at ss_hot in unity feedback; the AZ loop's UGF 5 MHz
    against 20). Fix: CCX feeds back into D2, the cascode MC2's source
    (current-buffer compensation): N1 is then held only by the base Cc and
    follows VDD through M6's gate: 47.3 dB of stage PSRR at ss_hot.
43. **Noise attempt 2: 443 uVrms with CCX into D2** (MCP 259, MCB 228,
    the bias chain's MB1 161 uVrms). The cascodes' gate VCAS now reaches
    the input: D2 follows MC2's gate, and CCX turns that into a current
    into OUT. Fix: VCAS filtered like the other bias nodes (500 kOhm into
    2.9 pF of MIM to TL, so that VCAS still follows TL at once; bypass
    closed in held modes): 155 uVrms. Then a 1 kOhm res_high_po in CCX's
    branch (152, the AZ loop's margin 67 to 76 deg at ff_hot), and the
    pair at W 12 L 0.5 (145.6, the base AZ loop's margin 65.7 deg at
    ff_hot; at W 28 L 1 it was 63.2 deg, under the 65 of
    phase_margin_room). Also tried: CCX of ten units (152, no gain), CLX's
    switch twice as wide (157: worse), a 1 to 4 pF capacitor on TL (144 to
    140), a resistor in series with S3 in AZ (157: its own kT/C).
44. **SP's channel noise on INP: 34 uVrms at ff_hot** with SP's VCM half
    (W 4, ~2.5 kOhm) between the filter capacitor and INP: past the
    capacitor nothing filters it. Moving the capacitor onto INP itself
    fixed that, but see entry 45. Fix as built: SP's VCM half at W 48
    (~0.15 kOhm) after the capacitor: 13 uVrms.
45. **The modes bench refused sequence 1: "the last two frames' held
    outputs differ by 143 uV"** (tt), with the filter capacitor on INP. In
    follower mode VIN (0.8 V) charged the 14 pF; the one azhold frame
    after follower left INP settling through 500 kOhm (7 us) in the normal
    frames after it. Fix: the capacitor on VCF, ahead of SP's VCM half,
    which is off in follower mode, so the capacitor keeps VCM through it:
    the row mode_change_first_frame 0.010 and 0.038 mV at tt.
46. **The noise bench's operating point needed source stepping on the
    extracted core** ("Dynamic gmin stepping failed", refused by the post
    script), after the redraw; the schematic converged. The AZ
    capacitors' plates and the new filtered nodes start far from their
    levels. Fix: a .nodeset of the stage's ports at their levels (X, OUT,
    INP, VCM at 1.1 V, NB at 0.65 V) in benches/noise.sp: gmin stepping
    then converges, 146.9 uVrms at ff_hot (extracted core; 145.6 on the
    schematic).
47. **Noise attempt 3: 136 uVrms, the settling 325 ns at ss_hot.** The
    AMP phase's share (about 85 uVrms at ff_hot, mostly the pair and the
    mirror) goes as kT/Cc of the base Cc, and the pair's gm/Id was 15:
    the pair at W 24 L 0.5 with Cc 3.6 pF (three 1.2 pF units) keeps the
    base loop's UGF and gives 135.7 uVrms at ff_hot, 94 to 116 at the
    other corners; the base AZ loop's margin 70.7 deg (ff_hot, ss_cold).
    Cc 4.35 pF gave 129 uVrms but 365 ns of settling at ss_hot (the
    margin step's 340 missed again); 3.6 pF is the choice. The plan's aim
    of 120 uVrms is missed at ff_hot, ss_hot and tt: the island's kT/C
    through S3 (61 uVrms at ff_hot) and the AMP phase's share (77) alone
    make about 98.

48. **The flow's constraints checked the rising-edge lines against the next
    rising edge only** (found while the sequencer's azc and byp lines were
    added, flow/constraint.sdc): the minimum output delay line lacked
    `-add_delay`, so it replaced the falling-edge maximum delay, and az,
    amp, azc, byp and the other rising-edge lines were bounded by 36 ns,
    not the 5 ns from either edge that the file's comment states. Fix:
    `-add_delay`; with the two new lines the signed-off setup slack was
    2.139 ns (aze at its rising edge), against 2.414 ns before, hold 0.142
    ns, no violations (`bash flow/run.sh`, 2026-12-26). The mend stays on
    main without the lines (entry 51); the final CI run's figures are in
    the README.

49. **The branch's design met the noise row but broke rows that hold on
    main** (`make signoff` in the branch's worktree at 0f83d75, 33
    minutes on 8 cores with other runs beside it, 2026-12-26; extracted
    core 361.5 x 174.5 um). Noise 97.0 to 137.2 uVrms on the extracted
    core (the row's 150 met at every corner; the plan's aim of 120 missed
    at ff_hot and ss_hot); PSRR 46.6 to 56.2 dB; settling 204 to 314 ns;
    supply current 434.7 uA at tt; the AZ loop's margin with the AZ
    capacitors 69.7 to 85.0 deg; the AMP loop's 87.7 to 96.6 deg. Missed
    or unmeasured: (1) the residual offset with room, 1.07 mV at ss_hot
    (sample 16): the extracted offset sat +0.35 to +0.45 mV above the
    schematic's, which itself moved +0.6 mV, because CLX on OUT as S3 opens
    takes more of S3's channel charge through OUTS, so the half-size dummy
    takes too much from X; a 7.75 um dummy (1.25 mV per um, schematic)
    brought ss_hot's no-mismatch figure from 0.82 to 0.57 mV, extracted,
    and the 20 samples to 0.13 to 0.84 mV at ss_hot and 0.04 to 0.74 mV at
    ss_cold (met with room); (2) the base AZ loop (AZC low) with OUT at
    1.3 V at ss_cold: 57.4 deg extracted (70.7 on the schematic), 58.9 with
    Cc at 4.35 pF; the extracted D2 sees CCX's floating plate, whose
    bottom-plate capacitance (about 160 fF over CLX's gates) loads the
    current buffer's node; (3) the frame memory 0.057 mV at ff_hot
    (0.027 on the schematic), 0.070 with Cc 4.35 pF; (4) the benches that
    hold a steady output refused: modes (the last two frames 21 to 77 uV
    apart), pd at ss_hot (121 uV), follower at ss_hot and 0.8 V (11.9 uV a
    frame), start-up at ss_hot (10.1 uV over four frames): the filtered
    nodes relax over 2 to 7 us after each change, kicked by the bypasses'
    charge as they open (the VCM bypass left 0.16 mV on VCF at W 2) and,
    after power-down, by the VCM buffer's slow recharge of 17.5 pF (VCF
    0.8 mV short at the end of the wake frames); least-width bypasses
    helped the kicks but left VCF 18 mV short after power-down, and
    100 kOhm filters (noise unchanged, 130 uVrms) made the frame memory
    0.35 mV; in follower mode at 0.8 V (ss_hot, extracted, the branch's
    last state) VCAS fell 5 mV and D2 4.6 mV between the bench's two
    frames with the bypasses closed, so a held node still moves there
    (VCD with the tail node, or the cascodes' filter through its 2.9 pF to
    TL): the next attempt saves these nodes first; (5) start-up: "Timestep too small" at 11.5 us (AMP's first
    rise after the release) at every corner, extracted only; (6) the fault
    with the VCM bypass always closed no longer failed the noise row (149
    uVrms at tt: the lower estimate left no room to catch it). The branch
    holds these trials' last state (700b11e: S3 dummy 7.75 um, Cc 4.35 pF,
    the VCM bypass at the least width); the next attempt starts from this
    list. Main keeps the modes step's design; its noise rows stay in
    signoff/pending.
50. **The transient check of the estimate** (`make tnoise`, outside CI;
    scripts/tnoise.py, doc/tnoise.md): the leading thermal generators at tt
    (at least 80 % of the estimate's power) as seeded sources sized from
    .noise of each device's copy at its operating point, over 200 frames.
    On the branch's design (an earlier state, 122.8 uVrms at tt, schematic)
    the spread of the held outputs, input-referred, was 103.6 uVrms against
    111.5 for the same generators (ratio 0.93, within 25 %); S3 alone 46.7
    against 49.3, the seven op-amp sources together 100.8 against 100.0
    (100 frames each). ngspice 45: a current source's trrandom keeps its
    second value for the rest of the run (in a minimal deck about 2 % of the
    set spread, and correlated with the other current sources), so the
    sources are a unit trrandom voltage driving a G of SIGMA, and a short
    run checks the sources alone (spread within 1 % of SIGMA, independent,
    a new value each TS) before the transient. On main's design (`make
    tnoise` at 179991a, 43 minutes on one core; doc/tnoise.md): the 14
    leading thermal generators, 80.5 % of the estimate's power at tt
    (318.7 uVrms, schematic), estimate 286.0 uVrms for them, transient
    spread 287.9 uVrms over 200 frames (95 % interval 262 to 319): ratio
    1.01. scripts/tnoise.py at first refused the noise run because
    `signoff sim` exits 1 when a row is missed (this design's noise row);
    it now takes such a run when its figures were printed and nothing was
    left unmeasured.

51. **A start-up run gave no figure in CI: "no hold in the frame from
    reset"** (`.ci/run` at 179991a, startup bench at ff_cold, extracted
    core; the row startup unmeasured there, so the run failed). In that
    run the sequencer's AMP rose at 11.5 us but its SMP did not: the
    sampler's first pulse after the release was missing, and every later
    frame was normal. The same deck, copied from the CI's run folder and
    run again alone, gave the pulse and the row's figure (0.000 mV),
    twice; the RTL's smp path did not change in this step. The run shared
    the machine with `make tnoise` and the other configurations; the
    co-simulation (d_cosim with Icarus) is the suspect, not the stage.
    The next CI run (969e4f9, 22.9 minutes, nothing beside it) lost the
    same pulse in the same run. The only change to the co-simulation in
    this step was the sequencer's two new lines, azc and byp (17 outputs
    through the bridges, against 15); main's sequencer, its wrapper and
    the frame went back to the modes step's (with which every CI run had
    passed), the flow's mended constraints kept. The lines stay on the
    branch, with the stage that needs them; the cause is not found.

## Crossings

Each block's shortest bench at the supply ends of the five corners (`signoff
sim ... --at vdd=1.62,1.98`) and at the four crossing corners ff on 1.62 V,
ss on 1.98 V at -40 C, ss at -40 C with low resistors and capacitors, and
ff at 85 C with high ones (a scratch configuration with those corners), on
the committed cells, 2026-12-25: offset, gain, settle, loop, vcm_loop,
psrr, headroom and startup. Everything held but the op-amp's DC gain at ff,
1.62 V, 85 C (62.8 dB, entry 17; row dc_gain_ff_low_supply). The cases that
failed on the first cut or needed a mend are rows of signoff/sickle.toml:
offset_supply_ends, phase_margin_ff_low_supply, dc_gain_ff_low_supply.
Figures at the crossing corners on the schematic: offset -0.50 to -0.04 mV;
gain 3.9893 to 3.9954; settling 255 to 358 ns; phase margin 63.7 to 79.5
deg; DC gain 62.8 to 75.2 dB; PSRR 42.4 to 46.8 dB; VCM buffer 85.4 deg;
least op-amp margin 116 mV, VCM buffer 79 mV; start-up 0.00 mV. The same
benches at the crossing corners with the extracted core (headroom aside,
which runs on the schematic): offset 0.00 to 0.44 mV; gain 3.9845 to
3.9975; settling 272 to 367 ns; phase margin 64.1 to 79.0 deg; DC gain
62.7 to 75.2 dB; PSRR 39.3 dB (ss at -40 C, low resistors and capacitors:
missed, entry 19) to 43.2 dB; VCM buffer 84.4 deg; start-up 0.00 mV. The
passive crossings cannot be rows (res and cap are a corner's, not
parameters that `at` sets); they stand here.

The mode benches (follower, azhold, modes) were run the same way after the
model and modes step: at the supply ends of the five corners (`signoff sim
signoff/sickle.toml follower modes azhold --at vdd=1.62,1.98`, extracted
core, commit da126d8, 2026-12-25) and at the passive crossings ss at -40 C
with low resistors and capacitors and ff at 85 C with high ones (a scratch
configuration with those corners, the same day). Follower: VOUT - VIN 0.71
to 1.43 mV, the tail's drain at least 0.157 V (ss_cold, 1.98 V, VIN 0.8 V).
Mode changes: the first normal frame -0.070 to +0.001 mV from steady. Azhold:
the bus against the nodes within 0.6 uV and the procedure within +9 to
+12 uV of the op-amp's offset at the supply ends and at ff, 85 C with high
passives. At ss, -40 C with low passives the azhold bench refused its INP
read: the bus still moved 14.9 uV a frame at 11 us. The same deck run to
30 us (ngspice, 1 ns steps) shows ATB - INP at -5.7 uV at 11.5 us and
-6.19 uV from 14 us on, 8 us after TE3 closes: settled well inside the
tester's 100 us wait (datasheet, section 10.3); a crossing, not a row.

The margin step's design was run the same way on the extracted core
(2026-12-25, commit 871065d, `signoff sim` with a scratch configuration of
the four crossing corners, and `--at vdd=1.62,1.98` at the five corners):
loop, vcm_loop, gain, settle, offset (without mismatch), startup and psrr;
headroom on the schematic (signoff/sickle_op.toml's bench). Crossing
corners (ff at 1.62 V and 85 C; ss at -40 C on 1.98 V; ss at -40 C with low
resistors and capacitors; ff at 85 C with high ones): phase margin 66.6 to
80.4 deg; DC gain 67.1 dB (ff at 1.62 V, OUT 1.3 V; row
dc_gain_ff_low_supply's 66 dB) to 80.0 dB; VCM buffer 84.5 deg; gain 3.9937
to 4.0037; settling 229 to 333 ns; offset +0.06 to +0.42 mV; start-up 0.00
mV; PSRR 50.2 to 52.5 dB; op-amp margin at least 103.9 mV, follower 51.3 mV,
Vsg3 - Vsg6 -1.5 to +5.6 mV. Supply ends of the five corners: phase margin
65.2 to 85.0 deg; DC gain 67.1 dB (ff_hot at 1.62 V, the crossing above)
and otherwise 70.7 dB (ss_hot, 1.62 V) to 80.0 dB; gain 3.9937 to 4.0037;
settling 199 to 348 ns (ss_hot: 348 ns at 1.62 V and 341 ns at 1.98 V, the
margin step's 340 missed there as at the corner itself; entry 35); offset +0.32 to
+0.47 mV at the ss ends (the other ends are row offset_supply_ends); PSRR
49.4 to 53.4 dB; start-up 0.00 mV. Nothing missed but the settling margin.

The modes step's design was run the same way on the extracted core
(2026-12-26, the cells and benches of commit 776ec77): the new rows' benches at
the supply ends of the five corners (`signoff sim signoff/sickle.toml pd
gain2 --at vdd=1.62,1.98`, `... gain settle --at vdd=1.62,1.98`, `...
offset --samples 2 --at vdd=1.62,1.98`) and at the two passive crossings
(ss at -40 C with low resistors and capacitors, ff at 85 C with high ones;
a scratch configuration of those corners with the new rows, offset at 2
samples). Supply ends: power-down current 0.0009 to 0.315 uA (ff_hot,
1.98 V, the corner itself), 0.277 uA at ff_hot on 1.62 V; wake-up 4 frames
at every end; gain at gain 2 1.9970 to 2.0025, at gain 1 0.99838 to
1.0013; settling at gains 2 and 1 196 to 344 ns; offset at gain 2 -0.49 to
+1.38 mV, at gain 1 -1.09 to +2.75 mV; the two-frame check at gain 1
0.99988 and 1.00013 (tt); at gain 4 the gain 3.9938 to 4.0041 and the
settling 203 to 346 ns (ss_hot: 346 ns at 1.62 V, 342 ns at 1.98 V, the
margin step's 340 missed as at the corner; entry 35). Passive crossings:
power-down current 0.0009 and 0.315 uA; wake-up 4 frames; gain at gain 2
1.9980 to 2.0012, at gain 1 0.9990 to 1.0005; settling at gains 2 and 1
232 to 329 ns; offset at gain 2 +0.24 to +1.12 mV, at gain 1 +0.47 to
+2.24 mV; the two-frame check at gain 1 0.99891 to 1.0006. Every new row
held; nothing new missed.

The noise step's two rows on main's design at the supply ends of the five
corners (`signoff sim signoff/sickle.toml memory loop_amp --at
vdd=1.62,1.98`, extracted core, commit c55daee, 2026-12-26): the AMP
loop's phase margin 84.6 to 91.5 deg, the frame memory 0.004 to 0.024 mV;
both held. They were not run at the passive crossings (ss at -40 C with
low resistors and capacitors, ff at 85 C with high ones).
