sickle-zero: design review table
================================

The project's one table of review cases: the plan's design review (R1 to
R15), the second review of the plan (S1), the review of the first cut (C1 to
C11), the fresh review of the changed plan in the corners step (F1 to
F8), the cases found while the model, the modes and the flow were built
(M1 to M10; M6 to M10 from a fresh review of this step), and the margin
step: the review of the built stage that opened it (V1 to V4) and a fresh
review of its changed plan (G1 to G5), and the modes step's fresh review of
its plan (P1 to P12), and the noise step: the review of its revision (N1 to
N5) and a fresh review of its changed plan (Q1 to Q14), whose design is on
a branch, not on main. Each row gives the failing case, its severity, the
fix or the reason for
none, and the test or run that covers it. "Runs" means the bench runs at all
five corners in ``signoff run signoff/sickle.toml``; whether its row is met
is in that run's report and, where not, in signoff/pending. A case whose
cover comes with a later part of the specification says so and stands in
signoff/pending.

Severity: *row* breaks a binding row of the specification; *budget* breaks
a budget of the plan or a row of the project's own; *risk* may break either.

The plan's design review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - S3's on-resistance is a pole inside the auto-zero loop; a small S3
       costs 35 to 50 deg at ss_cold
     - row
     - Ron3 <= 0.7 kOhm at every corner: S3's PFET 2 x 8 um
     - loop bench (row phase_margin); headroom bench, ron_s3_ohm (row
       s3_on_resistance)
   * - R2
     - mid-rail transmission gates barely conduct at ss_cold on 1.62 V
     - row
     - INP at VCM ~ 1.04 V referred to VSS; S3 PFET-led; wide bottom-plate
       switches
     - headroom bench (ron_s3_ohm, ron_s1_ohm) at all corners
   * - R3
     - pair and tail run out of headroom at ss_cold, and in follower mode at
       VIN = 0.8 V
     - row
     - LVT pair; VCM lowered to 1.04 V (tt), 1.12 V (ss_cold)
     - headroom bench (row opamp_headroom) at OUT 0.5 and 1.3 V, and its
       follower placements at VIN 0.8 and 1.0 V (row follower_headroom)
   * - R4
     - M6 leaves saturation at VOUT = 1.3 V on 1.62 V; gain measured only at
       mid-range
     - row
     - loop gain at OUT 0.5 V, VCM and 1.3 V, the lowest reported
     - loop bench (row dc_gain); row dc_gain_ff_low_supply at ff, 1.62 V
   * - R5
     - gain budget cannot close with the first sizes
     - row
     - L 3 in the pair, L 2 in the mirror, L 1.25 in M6
     - loop bench (row dc_gain), gain bench (row gain)
   * - R6
     - triode-PFET Rz turns off at ss_cold
     - row
     - Rz on N1's side, well on its source, gate from a replica of M6
     - loop bench (row phase_margin); fault rz_gate_tied_low
   * - R7
     - the loop bench could not open the auto-zero loop
     - risk
     - OUT and OUTS separate core ports; Tian's probe between them
     - loop bench; scripts/post_loop.py refuses a loop gain that does not
       fall with frequency
   * - R8
     - X-to-OUT capacitance adds to Cf: -0.4 % of gain per fF
     - row
     - X routed alone and shielded in the drawn core
     - gain bench on the extracted core; the extracted X-to-OUT capacitance
       (pending until the drawn core lands, drawn_core)
   * - R9
     - the SAR's hold raced S2 and S5 opening
     - row
     - SMP falls half a clock before AMP
     - rtl/sickle_seq.sv and tb/tb_sickle_seq.sv; switched sampler in the
       offset, gain and settle benches; scripts/sickle_meas.py checks SMP's
       fall in every frame
   * - R10
     - settling is 0.8 V plus drift, not 0.4 V
     - row
     - settle from the held previous output, both directions
     - settle bench (row settling)
   * - R11
     - dummies defeated by drive skew
     - row
     - delay-matched drives in every switch cell
     - offset bench at 200 ps (row offset) and at 0.1 and 1 ns (row
       offset_edge_rate)
   * - R12
     - raw offset read after the loop had opened
     - risk
     - vos_raw_mv over count 5, while AZE is high
     - offset bench; tests/test_meas.py (case late_raw_read refused)
   * - R13
     - the PSRR budget did not add up
     - row
     - VCM referred to VSS through a buffer whose mirror is referred to VSS;
       the op-amp's own rejection printed beside
     - psrr bench (row psrr); loop bench, opamp_psrr_db and vcm_psrr_db (row
       vcm_psrr)
   * - R14
     - the noise estimate missed the op-amp's noise sampled in AZ; X
       floating in its bench
     - budget (stretch row)
     - per-generator .noise in both phases, correlated part weighted (C9)
     - noise bench (stretch row noise)
   * - R15
     - follower mode had no bench
     - risk
     - the sequencer's follower mode (FOL: SP on VIN, S3's follower NFET)
     - follower bench at VIN 0.8, 0.9, 1.0 V, every corner (row
       follower_error)

The second review of the plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - in azhold the tester reads ATB(INP); the bus load's current moves
       INP by its output resistance times that current, reported as offset
     - risk
     - VCM buffered: INP's DC output resistance is 9 to 13 kOhm (headroom
       bench, rout_inp_ohm); the ATB load must draw under ~ 8 nA (README,
       "Conditions the figures assume")
     - headroom bench, rout_inp_ohm; the azhold bench through the mux with
       the tester's load (row azhold_read_error)

The review of the first cut
---------------------------

Runs on main at d78e140 (``.ci/run`` in a clean clone, and single benches
with ``signoff sim``). The figures after each fix are from the runs named in
notes/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - S3's NFET and its dummy make the offset follow VDD: -1.56 mV at tt on
       1.98 V, -3.43 mV at ff_hot
     - row
     - S3 a PFET-only cell of its own (sickle_s3) with a half-size PFET
       dummy; a follower NFET on FOL only
     - offset bench (rows offset, offset_edge_rate, offset_supply_ends);
       fault s3_dummy_on_main_drive
   * - C2
     - VCM 1.24 V at ss_cold; the 5T VCM buffer passes VDD to INP at -30 to
       -35 dB; PSRR 35.2 dB
     - row
     - VCM chain shortened (1.04 V at tt); folded-cascode buffer with its
       mirror referred to VSS: VDD to INP -51.0 to -54.7 dB (extracted,
       CI run at ee6023c)
     - loop bench, vcm_psrr_db (row vcm_psrr); psrr bench (row psrr)
   * - C3
     - phase margin 54.8 deg and DC gain 63.3 dB at ff, 1.62 V, 85 C
     - row
     - mirror pole raised (M3/M4 L 2), M6 and Rz resized: phase margin 63.7
       deg there (64.1 deg extracted); the DC gain is still short, 62.7
       dB (three attempts, notes)
     - rows phase_margin_ff_low_supply, dc_gain_ff_low_supply (pending)
   * - C4
     - opamp_headroom 83.6 mV at ss_cold (M1)
     - budget
     - VCM lowered: M1's margin 198 mV at ss_cold
     - headroom bench (row opamp_headroom)
   * - C5
     - every bench drove VIN and VREF from ideal sources
     - risk
     - VIN through 1 kOhm, VREF through 100 Ohm with 10 pF, the bias current
       with 20 MOhm and 50 fF (README)
     - benches/stage_fixture.spice, benches/open_fixture.spice
   * - C6
     - no estimated wire loads
     - risk
     - capacitors CW_* to VSS in the core's cells (dropped with its
       extraction) and in the stage
     - every stage bench
   * - C7
     - the VCM buffer's stability not shown
     - row
     - VCM and VCMS core ports joined in the stage; Tian's probe between them
     - vcm_loop bench (row vcm_buffer_pm)
   * - C8
     - start-up not shown
     - row
     - none needed: the residual offset three frames after a 10 us ramp
       equals the steady one
     - startup bench (locked row startup)
   * - C9
     - the noise estimate counted correlated noise twice and kT/C on top
       of switch noise already in the run
     - budget (stretch row)
     - per-generator spectra; sources in both phases weighted by their
       transfers and 500 ns apart; no kT/C added (README, "Noise
       estimate")
     - noise bench; tests/test_meas.py (noise_white against its closed
       form)
   * - C10
     - the review table was in two places
     - risk
     - this table; docs/ removed
     - this file
   * - C11
     - the spice files opened with long paragraphs
     - risk
     - title only, ports in the README, short labels
     - spice/

The fresh review of the changed plan
------------------------------------

One reviewer, given only the specification and the changed plan (a PFET-only
S3 with a follower NFET, a folded-cascode VCM buffer, the source impedances,
the startup bench), hunted faults at the limits, at mode changes and against
the budgets by hand analysis and single-device decks. Its findings, and what
the project did:

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - a bias current with finite output resistance carries VDD ripple into
       the VCM chain (-31 to -39 dB with a 2 to 3 MOhm source)
     - row
     - the benches feed the bias current from 20 MOhm (a cascoded mirror),
       stated as a condition in the README; VCM from VREF was not taken,
       because VREF's pin carries the stage's own switching charge
     - loop bench, vcm_psrr_db with the source (51.0 to 54.7 dB); psrr bench
   * - F2
     - S3's PFETs couple X to VDD with ~ 14 fF while X floats in AMP
     - risk
     - measured: moving only S3's dummy well to a clean supply (a bench
       experiment) is worth 2 to 3 dB of PSRR; a well on X or on VCM failed
       (notes, entries 12 and 19); the stage meets 40 dB at the five
       corners, with 0.03 dB to spare at ss_cold on the extracted core, and
       misses it at one passive crossing (39.3 dB)
     - psrr bench (row psrr)
   * - F3
     - VCM noise alone exceeds the 150 uVrms stretch row
     - budget (stretch row)
     - an RC filter on INP was tried: less noise but frame memory (notes);
       not taken
     - noise bench (stretch row noise, pending)
   * - F4
     - the dummy cancels S3's charge only with fast gate edges
     - row
     - the cell regenerates the edge (three inverters) whatever the bench
       edge
     - offset bench at 0.1, 0.2 and 1 ns edges, supply ends and mismatch
   * - F5
     - the folding nodes' drop does not track the sources' Vdsat
     - risk
     - PC from an LVT diode as the cascodes; margins printed
     - headroom bench, vcm_headroom_mv (row vcm_headroom)
   * - F6
     - follower mode at VIN = 0.8 V, ss_cold: tail margin and S3's Ron
     - risk
     - none needed: the tail keeps its margin (follower bench, fol_tail_v)
     - follower bench (row follower_error); headroom bench's follower
       placements (row follower_headroom)
   * - F7
     - reset in mid-frame and mode changes: overlapping switches; SP is not
       break-before-make (FOL and its inverse switch together)
     - risk
     - the sequencer changes modes only at a frame boundary, where count 15
       had AZ = AMP = 0; a reset during AMP lets AZ rise only after AMP has
       fallen (az = az_q & ~amp_q); SP's halves overlap for one inverter's
       delay at a mode change, VIN's 1 kOhm against the VCM buffer, inside
       a held frame whose output does not count: left as drawn, and the
       first normal frame after each change is measured
     - logic bench (row logic_bench: every mode change, resets in
       mid-frame); mode-change bench on transistors (row
       mode_change_first_frame)
   * - F8
     - new rows must stay out of the locked limits
     - risk
     - the project's rows are in signoff/sickle.toml; the limits file is an
       equal copy of the lock
     - ``signoff run`` (lock check)

The model, the modes and the flow
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - the mode pins' two bits pass the synchroniser apart: a change of both
       that meets the frame boundary gives one frame of a third mode (00 to
       11 through 10: follower)
     - risk
     - a mode is taken only when the synchronised pins equal their copy one
       clock older (notes, entry 23)
     - logic bench (row logic_bench)
   * - M2
     - tsel = 01 in normal mode hangs the bus and the tester's load on VOUT
       while the sampler takes it
     - risk
     - the bus gates close in the held modes only
     - logic bench (row logic_bench)
   * - M3
     - leaving follower mode, INP moves by up to 0.3 V back to VCM inside
       the first normal frame's auto-zero: that frame's output is off by
       more than the 0.1 mV the mode changes are held to
     - budget
     - one azhold frame between follower and normal (notes, entry 25)
     - mode-change bench (row mode_change_first_frame); logic bench
   * - M4
     - the model's supply coupling fitted from VDD ramps inside AMP was ten
       times short of the psrr bench's answer, and of the other sign
     - risk
     - fitted on the specification's 100 kHz tone itself; other
       frequencies not characterised (notes, entry 22; datasheet, section 8)
     - agree bench (row model_agreement); the characterisation's own fit
   * - M5
     - a reset during AMP: S2/S5 and S1/S4 switch at the same edge
     - risk
     - az = az_q & ~amp_q, so AZ rises after AMP falls, by a gate; a
       zero-delay bench cannot show the order, so it rests on the RTL as
       read and the flow's netlist
     - logic bench checks that AZ and AMP are never high together for more
       than 1 ps
   * - M6
     - the model took VIN as S1 opened; the stage fixes X's charge as S3
       opens, 31 ns earlier: 40 mV apart at the output when VIN moves in
       between
     - budget
     - the model, its drivers and the characterisation take VIN at AZE's
       fall (notes, entry 26)
     - agree bench, two frames with VIN moved between the two openings (row
       model_sampling_instant)
   * - M7
     - the model counted the stage's settling twice: static terms fitted to
       held outputs, then the model's own residual added
     - budget
     - the model's sampler holds the AMP target; settling shapes VOUT
       before the hold (notes, entry 27)
     - agree bench (rows model_agreement, model_agreement_aim)
   * - M8
     - the 2 mV agreement row cannot fail a model on the ideal transfer
       (gain 4, no offset: about 1.5 mV)
     - budget
     - a project row at the plan's 0.5 mV aim, and a fault that writes the
       ideal transfer
     - agree bench (row model_agreement_aim; fault model_unfitted)
   * - M9
     - the quadratic and cubic terms sit near the fit's noise, over a
       narrower range than the sine: the SFDR figure is not resolved above
       about 85 dB
     - risk
     - thirteen levels over 0.801 to 0.999 V; standard errors written; the
       row reads the SFDR with both terms moved two standard errors
     - sfdr bench (stretch row sfdr; sfdr_fit_db printed beside)
   * - M10
     - the tester's follower limit assumes the follower's own part stays
       under 0.1 mV, shown without mismatch only
     - risk
     - none in CI (20 mismatch samples of the follower at two corners cost
       about 20 CPU-minutes): the datasheet says so, and the screen's 4.5
       standard deviations cover it
     - datasheet, section 10.5; not simulated with mismatch

The margin step
---------------

V1 to V4 are the review of the built stage (commit 0d779ed) that opened the
margin step; G1 to G5 are a fresh reviewer's, given only the specification,
the changed plan and the targets, before the design work (hand analysis, no
simulation). Figures named "schematic" are ``signoff sim`` runs of the
committed cells with a scratch configuration holding the five corners and
the four crossing corners (not kept), 2026-12-25; notes, entries 29 to 33.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - the supply reaches the floating X in AMP through M1's Cgd onto the
       mirror's diode node N0 (which follows VDD) and through S3's rail:
       PSRR 40.03 dB at ss_cold, 39.3 dB at ss, -40 C with low R and C
     - row
     - NMOS LVT cascodes MC1/MC2 on the pair, their gate referred to the
       tail (VCAS = TL + Vgs(MCB)): M1's drain no longer follows VDD
       (schematic: 48.9 dB at ss_cold, 47.1 dB at the passive crossing; on
       the first extracted drawing 45.0 and 43.2 dB). Then S3's n-well, the
       path left, on its own net VW, tied to VDD only while AZE is high and
       held on 3.4 pF in AMP (notes, entry 34). Extracted (CI run at
       fb7ad85): 49.4 to 52.5 dB at the five corners, 50.2 and 52.4 dB at
       the passive crossings
     - psrr bench (rows psrr, psrr_margin at 46 dB); signoff/sickle_cross.toml
       (row psrr_crossing); fault s3_well_on_vdd
   * - V2
     - M6 at twice the systematic-offset rule's width: Vsg3 - Vsg6 = 71 to
       106 mV, M4 about 0.1 V under M3's drain
     - budget
     - mirror at L 2, W/L 36, M6 at L 1, W/L 336, 300 uA against a 60 uA
       tail: (W/L)6/(W/L)4 = 9.3 against the rule's 10 (the rule's 33.6
       left +24 mV at ff_cold); Vsg3 - Vsg6 -8.7 to +13.9 mV at VCM
       (schematic)
     - headroom bench (row systematic_offset_rule, sickle_op)
   * - V3
     - the gain holds only with a drawn parasitic: Cf is drawn 2.1 fF short
       for the 2.08 fF across S3's PFET, so the schematic alone gives 4.027
     - budget
     - not mended: LVS refuses an ideal capacitor in the core's schematic,
       and the coupling is S3's own (notes, entries 21 and 33); the
       schematic's gain is printed at typical
     - gain bench in sickle_op (row gain_schematic, pending); cxo bench (row
       x_out_capacitance, pending)
   * - V4
     - CI took 26.3 of 30 minutes, 8.4 in faults: the Cf fault reran the
       gain bench and the model's characterisation at every corner
     - risk
     - the Cf fault aimed at a two-frame gain bench (row gain_two_point)
       and at the model's gain at typical (row model_gain_typical); the
       new S3-well fault at one PSRR run (row psrr_tt_low_supply); the
       stage's run beside the three short configurations: 19.8 minutes
       (CI run at fb7ad85), faults 166 s
     - ``.ci/run`` time (README)
   * - G1
     - the cascodes have no room at 1.62 V: N0 - TL is about 0.38 V at
       ss_cold, M1 and MC1 each need Vdsat plus 100 mV
     - budget
     - pair at L 2 (W/L 14, lower Vdsat), MCB at W 1 L 6 so that the room is
       split evenly; least margin 100.9 mV (MC2, ss_cold, OUT 1.3 V;
       schematic). VCM was not lowered: S3's on-resistance (review R1)
       reaches 791 Ohm at the ss, low-R crossing already
     - headroom bench with the cascodes in its device list (rows
       opamp_headroom, follower_headroom, sickle_op)
   * - G2
     - no mirror length meets phase margin, DC gain and settling together:
       W 64 L 2 gave 58.8 deg at ff_hot, W 48 L 1.5 gave 68.7 dB at ss_hot
     - row
     - the Rz pole 1/(Rz C1) sat near the unity-gain frequency at ss_cold
       (Rz gm6 9.9 there, 4.6 at ff_hot): M6 at L 1 (C1 down 36 %), MR6 at
       M6's density, Cc 2.9 pF, M8 W 96, the op-amp at 30 and 300 uA.
       Extracted (CI run at fb7ad85): phase margin 65.2 to 85.0 deg, DC
       gain 70.7 to 79.9 dB, settling 199 to 348 ns: the 340 ns target is
       missed at ss_hot (notes, entries 29 and 35; pending)
     - loop bench (rows phase_margin_room, dc_gain_margin,
       phase_margin_supply_ends, phase_margin_crossing); settle bench (row
       settling_margin)
   * - G3
     - a filtered S3 rail lags the supply at start-up and in azhold: the
       start-up row's 0.1 mV
     - risk
     - found so: a diode-fed well crept after power-up and the start-up
       bench refused its steady figure. The well is held instead: tied to
       VDD while AZE is high (power-up, the held modes, every AZ) and let go
       as S3 opens, so it never lags; S3's drivers stay on VDD (notes,
       entry 34)
     - startup bench (row startup); mode-change bench (row
       mode_change_first_frame)
   * - G4
     - a designed X-to-OUT capacitor leaves (Cxo/250)(VCM - VREF), 0.3 to
       0.46 mV at the input, since the coupling is auto-zeroed at OUT, not
       at VREF
     - budget
     - the coupling is not made a designed part (V3); the offset it leaves
       is inside the residual offset already measured
     - offset bench (rows offset, offset_margin at 1.0 mV)
   * - G5
     - the finite-gain error 5.9/A0 takes the whole 0.3 % at 66 dB
     - budget
     - DC gain at least 70 dB at the five corners (0.19 %)
     - gain bench (row gain_margin); loop bench (row dc_gain_margin)

The modes step
--------------

P1 to P12 are a fresh reviewer's, given only the specification, the
modes step's plan (power-down on mode 11, gains of 1, 2 and 4 from the
four input units, the sequencer's and the model's part) and its targets,
before the design work: hand analysis with short ngspice operating points
and transients of its own on the committed cells with the plan's pull
devices added (its scratch decks are not kept). Figures named "CI run" are
from ``.ci/run`` at the commit the README names; "tt, schematic" are
``signoff sim`` runs of the committed cells, 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - power-down current at ff_hot about 4.8 uA against 1 uA with the
       plan's levels (OUT and X pulled to VDD): S5's LVT PFET with 1.08 V
       across it leaks about 3 uA into VREF, and the switch drivers'
       regular L 0.15 PFETs leak 57 nA/um at ff_hot (1.8 uA in all)
     - budget
     - VOUT parked at VREF through S4 and S5 (AZ, AZE and AMP all high in
       power-down; no OUT pull-up), every off-state PFET of the edge
       regenerators, the PD inverter, the tmux's select inverters and the
       PFET pulls made HVT (86 pA/um at ff_hot), the regenerators' PFETs
       at 1.4 x their width for the same drive; the drawn core's S3 and SP
       regenerators likewise (LVS-clean)
     - pd bench (row pd_supply_current, every corner); its figure is the
       stage's VDD pin, the generator's current into IBIAS printed apart
   * - P2
     - a wake-up counted from the mode pins cannot be held: a change in
       counts 13 to 15 waits a frame for the synchroniser
     - budget
     - the wake-up is counted from PD's fall (the boundary the sequencer
       takes): three azhold frames, then the first normal frame, the
       fourth; the pins' latency to the boundary (one or two frames) is in
       the datasheet
     - pd bench (row wake_up, at most 4 frames, every corner)
   * - P3
     - a reset during power-down releases straight into the pins' mode,
       without wake frames: the first normal frame about 1.5 mV off at
       ss_cold
     - risk
     - not mended in the sequencer: wake frames after every reset would
       move every bench's and the start-up's first frame by 3 us; the
       datasheet tells the channel to leave power-down through the pins,
       or to hold azhold for three frames after a reset that came in
       power-down
     - datasheet (section 9); logic bench (resets in power-down and in
       the wake frames, reference: the pins' mode at once)
   * - P4
     - the bias generator switched by the pins rather than by PD starves
       the last normal frame; a generator that starts slowly breaks the
       wake-up
     - risk
     - the benches' generator follows the sequencer's PD line with a
       start-up time constant (0.25 us, benches/stage_fixture.spice); the
       datasheet states it as a condition; with 0.5 us the first normal
       frame after three azhold frames read 2.38 mV at tt (notes, entry
       38), so a slower generator needs more azhold frames from the pins
     - pd bench (rows wake_up, pd_supply_current; pre_pd_err_mv printed:
       the last normal frame before power-down)
   * - P5
     - VOUT at VDD in power-down is out of the ADC's range and a
       converting ADC's sampling charge comes from the stage's VDD
     - budget
     - VOUT parked at VREF (P1): the ADC reads mid-scale and its charge
       comes from VREF
     - pd bench (vout_pd_mv printed)
   * - P6
     - an idle plate left on VIN cannot fail a gain bench whose VIN is
       still while the stage amplifies
     - risk
     - the fault is aimed at the tester's two-level check at gain 1, whose
       VIN moves in AMP of its first frame (an idle plate on VIN moves X's
       charge by 2 Cu x 0.8 V there); the model takes each plate from its
       own lines (P9)
     - fault idle_plate_on_vin (row gain_two_point_gain1)
   * - P7
     - an asynchronous reset can close a group's S1 and S2 together
     - risk
     - each group's lines gated as az and amp are: azg = azg_q & ~rfg_q,
       rfg = rfg_q & ~azg_q; the reset state is gain 4's (every group
       active); a role change at a boundary opens both lines for count 0
     - logic bench (azg and rfg never high together, at every quarter
       clock, resets at every phase); not seen in zero-delay simulation
       is the gate itself (a mutant without it passes the bench, as today's
       az gate would)
   * - P8
     - new coupling from X to OUT in the redrawn core moves the gain by
       0.4 % per fF at every gain
     - risk
     - PD and PDB routed away from X, OUT and OUTS (no extracted coupling
       from X to either; 0.02 fF OUT to PDB)
     - cxo bench (2.076 fF, was 2.08); gain rows at gains 4, 2, 1
   * - P9
     - a model that takes the gain from the S1 lines alone misses a plate
       left off VREF, and knows no wake-up
     - risk
     - the model follows each group's plate from its own lines and holds
       charge conservation on X; it does not model the bias waking (its
       header says so): the sequencer's wake frames hold the stage in
       azhold meanwhile
     - logic bench; agree bench at gains 2 and 1 (rows
       model_agreement_gains, model_agreement_gains_aim)
   * - P10
     - at gain 1 the input range is 0.5 to 1.3 V, but follower mode reads
       about 1 mV extra at VIN 0.5 V at ss_cold (tail in triode)
     - risk
     - follower mode stays a test of the op-amp over VIN 0.8 to 1.0 V at
       every gain (datasheet); gsel does not act in follower mode's check
     - follower bench (row follower_error at VIN 0.8, 0.9, 1.0 V)
   * - P11
     - with power-down on code 11, a bit-by-bit change between 10 and 01
       can pass through power-down; mode and gsel synchronised apart can
       act in different frames
     - risk
     - mode and gsel synchronised as one word with one agreement rule, so
       a change written at once acts in one frame; the datasheet asks for
       both bits of a code in one write
     - logic bench (staggered bit changes, mode and gain changed together)
   * - P12
     - CI near 27 minutes with the new rows
     - budget
     - the power-down bench at a 1 ns time-step cap and ngspice's default
       tolerance (77 s at tt, against 128 s at reltol 1e-5, figures within
       2 nA and 1 uV); the new gain rows on the existing short benches.
       Not enough: the first CI run of the modes step took 30.0 minutes
       (dc0633c), the stage's transients being 10 to 40 % slower a time
       step with the gain groups' switch cells. Then KLU in every
       transient bench (the same rows within 0.2 uV at tt) and the offset
       bench's time-step cap at 1 ns (CI's 116 offset runs within 23 uV)
       (notes, entry 41)
     - ``.ci/run``: 20.5 minutes at 8bcee67 (README, "Results")

The noise step: the review of the noise revision and a fresh review of its plan
---------------------------------------------------------------------------------

N1 to N5 are the lead's review of the noise revision (the plan's
"Revisions after the margin step: noise"): one reader with the
specification, the whole plan and the netlists of 58e337c, by hand. Q1 to
Q12 are a fresh reviewer's, given only the specification, this step's
changed plan (a VCM filter into INP, filtered bias-mirror gates with
bypasses, AZ-phase capacitors joined for the last part of AZ, less gm in
the sink, the sequencer's two new lines) and its targets, before the
design work: hand analysis, nothing simulated. The fixes are the design as
on the branch noise-step-wip, not on main: that design met the noise row
but broke rows that hold on main (notes/failures.md, entry 49), so the
covering runs below are the branch's, and main keeps the modes step's
design. Where the design moved away from the reviewed plan (CCX into D2,
SP's VCM half after the filter capacitor), the case says so. Figures are
``signoff sim`` runs of the branch's working tree on 2026-12-26
("schematic" where they say so, else the extracted core).

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - filtered bias-mirror gates without a bypass: after the 10 us ramp
       the tail and sink run at a few percent for frames; wake-up ~90 us
     - row
     - every filter (VCM into SP, NB into the tail and replica, the sink's
       own NS, the cascodes' VCAS) has a bypass closed while the
       sequencer's BYP is high: reset and every held mode (azhold,
       follower, the azhold frame after it, the wake frames, power-down);
       BYP falls at the boundary into normal frames. NMOS bypasses on NB
       and NS (gates on BYP, off at VSS), LVT PFETs on VCM and VCAS (gates
       on BYPB, n-wells on the unfiltered side)
     - startup bench (row startup), pd bench (row wake_up, 4 frames),
       modes bench (row mode_change_first_frame); logic bench (BYP's
       timing in every mode)
   * - N2
     - a switch that adds Cc on AZE injects 0.3 to 1.5 mV onto X
     - row
     - the AZ capacitors' switches (AZC) open on AZ's fall, half a clock
       after AZE: their charge lands on OUT, D2 and the floating plates,
       X's charge being fixed
     - offset bench (rows offset, offset_margin, offset_edge_rate,
       offset_supply_ends); logic bench (AZC falls with AZ, never before
       AZE)
   * - N3
     - supply ripple reaches INP behind the filter through 40 to 60 fF of
       VDD-facing devices: VDD to INP -44 to -48 dB
     - row
     - the filter's 14 pF (CFV) on VCF; SP's VCM half one LVT PFET with its
       gate on FOL (0 V in normal mode) and its n-well on VCF; SP's VIN
       half a W 1 PFET and a W 2 NFET without dummies; the bypass's n-well
       on VCM. VDD to INP 64.6 to 66.3 dB at the five corners (schematic)
     - loop bench (row vcm_psrr), psrr bench (rows psrr, psrr_margin,
       psrr_tt_low_supply)
   * - N4
     - the azhold bus reads INP through the filter resistor: 1.15 mV of IR
       drop, a 0.42 V dip recovering over 0.6 ms
     - row
     - the bypass is closed in every held mode and in reset; the bus's
       gates act in held modes only (sequencer), so INP is read through
       the bypass and SP's VCM half
     - azhold bench (rows azhold_read_error, azhold_tester_error), modes
       bench
   * - N5
     - more Cc in AZ runs out of AZ time (frame memory); more gm1 is not a
       lever
     - row
     - the AZ capacitors join at count 3 (187.5 ns into AZ, OUT back at
       VCM) and stay 219 ns; their plates keep the previous AZ's voltage;
       the azhold frame before any normal frame recharges them. The pair
       went to W 24 L 0.5 for less island capacitance, with Cc 3.6 pF
     - memory bench (row frame_memory, 0.05 mV, every corner); gain and
       agree benches
   * - Q1
     - the sink's gate behind 500 kOhm: M7's drain overlap kicks NBF by 3
       to 7 mV on a full-scale step, an output-dependent error (gain)
     - risk
     - M7 runs on a diode of its own (NS, at a quarter of NB's density:
       W 60 for 300 uA, a third of the overlap) filtered to 4.5 pF; the
       kick is in the gain and memory benches' transients
     - gain bench (rows gain, gain_margin), memory bench (row
       frame_memory), agree bench
   * - Q2
     - wake-up and start-up must charge about 30 pF of filter capacitance
       through the VCM buffer
     - row
     - bypasses closed in reset and every held mode (N1); the bypass gates
       are driven by the sequencer's BYP from the reset state (1) on
     - startup bench (row startup, ss_cold and ff_hot: 0.006 and 0.007 mV,
       schematic; extracted: "Timestep too small" at every corner), pd bench
       (row wake_up: the bench refused at ss_hot, the VCM buffer 0.8 mV
       short after the wake frames). Open (notes, entry 49)
   * - Q3
     - AZ phase margin with the AZ capacitors: p2 falls faster than the
       UGF
     - row
     - CCX feeds back into D2 (current-buffer compensation) and CLX's
       switch and a 1 kOhm resistor in CCX's branch add zeros: 70 to 93
       deg with AZC high, 71 to 84 deg with AZC low (schematic); extracted,
       AZC low with OUT at 1.3 V at ss_cold, 57.4 deg (CCX's floating plate
       loads D2). Open (notes, entry 49)
     - loop bench (rows phase_margin, phase_margin_room with AZC high,
       phase_margin_base_az with AZC low); loop_amp bench (row
       phase_margin_amp)
   * - Q4
     - S3's charge split changes with 31 pF on OUT, moving the residual
       offset
     - row
     - it did move: +0.6 mV on the schematic, and the extracted row
       offset_margin read 1.07 mV at ss_hot (sample 16). S3's dummy at
       7.75 um (not the half of 8) brings ss_hot's no-mismatch figure from
       0.82 to 0.57 mV, extracted; not yet run with mismatch. Open (notes,
       entry 49)
     - offset bench (rows offset, offset_margin, every corner)
   * - Q5
     - reading INP on the bus in a normal frame dumps the bus's charge on
       the filter
     - risk
     - the bus's gates act only in held modes, where the bypass is closed
       (sequencer); the datasheet's tester procedure reads INP in azhold
     - logic bench (bus checks), azhold bench
   * - Q6
     - follower mode with AZC high: the AZ capacitors' PFET switches half
       on at OUT 0.8 to 1.0 V, the loop between states
     - risk
     - AZC is low in follower mode (the base loop); the azhold frame that
       always follows follower recharges the plates before a normal frame
     - follower bench (row follower_error), modes bench (row
       mode_change_first_frame), logic bench (AZC low in follower)
   * - Q7
     - the plan's noise budget omits the island's kT/C floor and the AMP
       phase's share; 120 uVrms is out of reach
     - budget
     - the README's breakdown shows S3 (the island's kT/C, ~61 uVrms at
       ff_hot) and the AMP phase apart; the row's 150 is met, the aim of
       120 is met at the cold corners only
     - noise bench (rows noise, noise_margin); README, "Noise estimate"
   * - Q8
     - SP's single PFET after the filter puts its channel noise on INP
       unfiltered
     - budget
     - first built with CFV on INP past SP: then follower mode drags CFV
       to VIN (Q13); as built SP's VCM half is W 48 (~0.15 kOhm): 13
       uVrms at ff_hot (34 at W 4)
     - noise bench (the breakdown's SP line)
   * - Q9
     - less gm in the sink breaks the unit mirror and costs headroom at
       0.5 V
     - row
     - M7 is 30 units of its own diode MNS (W 2, L 2); the least op-amp
       margin at OUT 0.5 V is 115 mV at ss_cold (schematic)
     - headroom bench (row opamp_headroom), gain and loop benches
   * - Q10
     - junctions of switched and floating nodes: bypass well on VCM in
       power-down, the AZ switches' wells, CCX's floating plate above VDD
     - risk
     - the AZ switches' wells on VDD; the VCM bypass's well on VCM (in
       power-down VCF discharges through the bypass's channel into the
       pulled VCM); CCX's plate sits under VDD (D2 ~ 0.8 V)
     - pd bench (rows pd_supply_current, wake_up), memory bench
   * - Q11
     - about 1e4 um2 of new capacitors and the redraw are not in the plan
     - budget
     - the core redrawn: MIM units stacked over the MOS gate capacitors,
       the resistor strings on p-substrate, DRC- and LVS-clean
     - signoff/sickle_core.toml (DRC, LVS, extraction, core_loop row);
       cxo bench (row x_out_capacitance)
   * - Q12
     - gate polarities; two more faults worth planting (bypass open in
       held frames; AZC falling before AZE)
     - risk
     - one fault planted in the new mechanism (the VCM bypass always
       closed: row noise); the other two are logic-bench checks (BYP and
       AZC against the reference in every mode). The planted fault was not
       caught at the branch's last full run (149 uVrms at tt, under 150):
       open (notes, entry 49)
     - fault vcm_bypass_closed (signoff/sickle.toml); logic bench
   * - Q13
     - (found in the design work) with CFV on INP, follower mode charged it
       to VIN; the one azhold frame left INP settling through 500 kOhm:
       the held outputs moved 143 uV between the last two frames
     - row
     - CFV on VCF, ahead of SP's VCM half, which is off in follower mode:
       CFV keeps VCM through follower mode
     - modes bench (row mode_change_first_frame: 0.010 and 0.038 mV at
       tt, schematic; on the extracted core the bench refused: the held
       outputs still relaxed 21 to 77 uV a frame after the bypasses opened.
       Open, notes entry 49)
   * - Q14
     - (found in the design work) CCX as a Miller capacitor on N1 holds N1
       to OUT, so N1 cannot follow VDD: the AZ loop's rejection falls as
       its UGF/f (33.6 dB), the stage's PSRR to 28.5 dB at ss_hot
     - row
     - CCX into D2, the cascode's source: N1 follows VDD through Cgs6;
       47.3 dB at ss_hot (schematic); the cascodes' gate noise then
       reaches the input, so VCAS is filtered too
     - psrr bench (rows psrr, psrr_margin, psrr_tt_low_supply)
