# sickle-zero

sickle-zero is an auto-zeroed switched-capacitor gain-of-4 stage on SKY130
(1.8 V devices, 1.62 to 1.98 V, -40 to 85 C): the precision front of a
data-acquisition channel, driving the chip's SAR ADC sampler. Its headline
figure is the residual input offset after auto-zero. It uses offset
memorization: in the auto-zero phase (AZ) the op-amp sits in unity feedback
and its offset lands on the input capacitors; in the amplify phase (AMP) the
stage gives VOUT = VREF + 4 (VIN - VREF) with that offset cancelled. VIN
0.8 to 1.0 V gives VOUT 0.5 to 1.3 V; the frame is 1 us (16 clocks of a
16 MHz clock).

Every part of the specification is built: the five analog blocks with the
core (bias, op-amp, S3, SP) drawn by a klayout.db script, DRC- and
LVS-clean and simulated extracted in every stage bench; corners and
fixed-seed mismatch; the sequencer with its modes and test bus, taken
through the stock OpenROAD flow; a real-number model characterised from the
extracted stage at each corner; the mode benches on transistors; and the
datasheet with the tester procedure (doc/datasheet.md). The margin step
then moved the binding rows off their limits: NMOS cascodes on the pair and
S3's n-well held in AMP (section "Design choices of the margin step"). The
modes step added two modes beyond the specification: power-down on mode
code 11, and gains of 1 and 2 beside 4 from the four input units, with
their benches, rows, sequencer, model and datasheet sections (section
"Design choices of the modes step"). The noise step is under way: its
design (filtered bias nodes, capacitors that slow the auto-zero loop for
the last part of AZ, a sink with less gm) met the noise row on a branch
but broke rows that hold here, so main carries only two new rows and the
transient check of the estimate (section "The noise step, not landed"). What is not met stands in
[signoff/pending](signoff/pending), with its recorded attempts in
notes/failures.md.

The project needs `signoff`, the sign-off command on the design machine, to
judge it. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

## Results

Figures from `.ci/run` in a clean clone of main at commit 8bcee67 on
2026-12-26 (20.5 minutes on 8 cores; SIGNOFF PASS for the drawn core and
the passive crossings, SIGNOFF OPEN for the operating points and the stage
with everything failed in signoff/pending). "Extracted" means the stage's
benches with the drawn core extracted (capacitance only) and the other
cells (switches, capacitors, test mux) from their schematics; "schematic"
means the whole stage from its schematics. The offset rows have 20
fixed-seed mismatch samples at each of the five corners (5 at gains 2 and
1), with the internal time step capped at 1 ns (notes/failures.md, entry
41). "Worst" is the figure nearest its limit. The datasheet
(doc/datasheet.md, section 6) has every row at every corner, generated
from the same run. The modes step's first CI run (dc0633c) was green but
took 30.0 minutes; the solver and time-step changes of entry 41 brought it
to 20.5 with no limit, bench or sample count changed. The noise step's
partial landing was run again by `.ci/run` in a clean clone of main at
commit 179991a (26.1 minutes, with `make tnoise` running beside it on one
core): every row of the tables below read as at 8bcee67 to the digits
given; its new rows' figures (the AMP loop's phase margin, the frame
memory) read the same in the final run. In that run, and in the next
(969e4f9, 22.9 minutes, nothing beside it), one start-up run (ff_cold)
gave no figure: the sequencer's first sampler pulse after the release was
missing in the co-simulation, and the same deck run again alone gave it
(notes, entry 51). Main's sequencer went back to the modes step's, without
the two new lines: `.ci/run` in a clean clone at 3b0af64 was green in 23.7
minutes (SIGNOFF PASS for the drawn core and the crossings, SIGNOFF OPEN
for the operating points and the stage, everything failed in
signoff/pending), every row as at 8bcee67 (start-up 0.0000 to 0.0015 mV);
the new rows', the logic bench's and the flow's figures are from it.

The specification's rows:

| row | limit | worst (where) | range over the runs | netlist | state |
|---|---|---|---|---|---|
| residual input offset | -1.5 to 1.5 mV | +0.69 mV (ss_cold, sample 1) | -0.47 to +0.69 mV | extracted | met |
| raw op-amp offset (printed beside) | none | | -2.13 to +3.07 mV | extracted | printed |
| closed-loop gain | 3.976 to 4.024 | 3.9954 (ff_hot) | 3.9954 to 4.0030 | extracted | met |
| settling, 0.1 % of 0.8 V | at most 400 ns | 346 ns (ss_hot) | 203 to 346 ns | extracted | met |
| phase margin, AZ, 2 pF | at least 60 deg | 65.1 deg (ff_hot) | 65.1 to 82.9 deg | extracted | met |
| op-amp DC gain | at least 66 dB | 70.7 dB (ss_hot, OUT 1.3 V) | 70.7 to 79.9 dB | extracted | met |
| PSRR, 100 kHz, 50 mVpp through 10 Ohm | at least 40 dB | 49.4 dB (ss_hot) | 49.4 to 52.7 dB | extracted | met |
| supply current, tt | at most 650 uA | 430.6 uA | | extracted | met |
| model agreement, 20 steps, tt | at most 2 mV | 0.050 mV | | model against extracted | met |
| start-up: offset after a 10 us ramp less steady | -0.1 to 0.1 mV | 0.0015 mV (ff_hot) | 0.0000 to 0.0015 mV | extracted | met |
| logic bench (sequencer around the model) | 0 failures | 0 of 225,993 checks | | Icarus | met |
| flow: setup slack at ss, hold slack at ff, 5 % derate | at least 0 ns | 2.160 ns setup, 0.141 ns hold (CI run at 3b0af64; the constraints now bound the rising-edge lines too: notes, entry 48) | | routed, sky130hd | met |
| flow: routing DRC and antenna violations | 0 | 0 | | routed, sky130hd | met |
| SFDR on the model, 0.8 Vpp (stretch) | at least 66 dB | 75.1 dB (ss_cold) | 75.1 to 91.2 dB (a bound: the fitted quadratic and cubic terms moved two standard errors) | model | met |
| input noise, estimate (stretch) | at most 150 uVrms | 380 uVrms (ff_hot) | 266 to 380 uVrms | extracted | missed (pending) |

The modes step's rows (gains 2 and 1, power-down; the project's own, at
the five corners unless the row says tt):

| row | limit | worst (where) | range over the runs | netlist | state |
|---|---|---|---|---|---|
| gain at gain 2, gsel 01 (gain_gain2) | 1.988 to 2.012 | 1.9976 (ff_hot) | 1.9976 to 2.0018 | extracted | met |
| gain at gain 1, gsel 10 (gain_gain1) | 0.994 to 1.006 | 0.99876 (ff_hot) | 0.99876 to 1.0009 | extracted | met |
| settling to 0.1 % of 0.8 V at gains 2 and 1 (settling_gains) | at most 400 ns | 344 ns (ss_hot, both gains) | 196 to 344 ns | extracted | met |
| residual offset at gain 2, 5 samples (offset_gain2) | -3 to 3 mV | +1.38 mV (ss_cold, sample 1) | -0.42 to +1.38 mV | extracted | met |
| residual offset at gain 1, 5 samples (offset_gain1) | -6 to 6 mV | +2.75 mV (ss_cold, sample 1) | -0.91 to +2.75 mV | extracted | met |
| tester's two-frame gain check at gain 1, tt (gain_two_point_gain1) | 0.994 to 1.006 | 1.0001 | | extracted | met |
| supply current in power-down (pd_supply_current) | at most 1 uA | 0.315 uA (ff_hot) | 0.0009 to 0.315 uA | extracted | met |
| frames from PD's fall to the first normal frame within 0.1 mV (wake_up) | at most 4 | 4 at every corner (that frame within 0.005 mV) | | extracted | met |
| model agreement at gains 2 and 1, 20 steps, tt (model_agreement_gains) | at most 2 mV | 0.035 mV (gain 1) | 0.034 mV at gain 2 | model against extracted | met |
| the same, the plan's aim (model_agreement_gains_aim) | at most 0.5 mV | 0.035 mV (gain 1) | | model against extracted | met |

The offset rows at gains 2 and 1 are the gain-4 samples' charge errors
referred to a smaller gain: ss_cold sample 1 reads +0.69, +1.38 and +2.75
mV at gains 4, 2 and 1, about 2.76 mV at the output each. Four frames is the
least the wake-up can take: three azhold frames, then the first normal
frame. In power-down IBIAS sits at 3.5 to 4.1 mV: the generator's 10 uA
is off and its 20 MOhm output resistance, to VDD, feeds 0.08 to 0.10 uA
into the pulled-down bias chain (counted apart from the stage's current);
VOUT sits at VREF (within 0.1 mV).

The margin step's targets (rows of the project's own):

| row | limit | worst (where) | range over the runs | netlist | state |
|---|---|---|---|---|---|
| PSRR with room (psrr_margin) | at least 46 dB | 49.4 dB (ss_hot) | 49.4 to 52.7 dB | extracted | met |
| PSRR at tt on 1.62 V (psrr_tt_low_supply) | at least 46 dB | 50.9 dB | | extracted | met |
| PSRR at the passive crossings (sickle_cross) | at least 46 dB | 51.3 dB (ff, 85 C, high R and C) | 51.3 dB and 52.4 dB (ss, -40 C, low R and C) | extracted | met |
| DC gain with room, OUT 0.5 V to 1.3 V (dc_gain_margin) | at least 70 dB | 70.7 dB (ss_hot) | 70.7 to 79.9 dB | extracted | met |
| DC gain at the passive crossings (sickle_cross) | at least 70 dB | 75.0 dB | 75.0 and 75.4 dB | extracted | met |
| phase margin with room (phase_margin_room) | at least 65 deg | 65.1 deg (ff_hot) | 65.1 to 82.9 deg | extracted | met |
| phase margin at tt and ff_hot on 1.62 and 1.98 V | at least 65 deg | 65.1 deg (ff_hot, 1.98 V) | 65.1 to 73.9 deg | extracted | met |
| phase margin at the passive crossings (sickle_cross) | at least 65 deg | 72.2 deg | 72.2 and 74.8 deg | extracted | met |
| settling with room (settling_margin) | at most 340 ns | 346 ns (ss_hot) | 203 to 346 ns | extracted | missed (pending; notes, entry 35) |
| gain within 0.3 % (gain_margin) | 3.988 to 4.012 | 3.9954 (ff_hot) | 3.9954 to 4.0030 | extracted | met |
| two-frame gain check (gain_two_point) | 3.976 to 4.024 | 3.9953 (ff_hot) | 3.9953 to 4.0030 | extracted | met |
| residual offset with room, 20 samples (offset_margin) | -1.0 to 1.0 mV | +0.69 mV (ss_cold, sample 1) | -0.47 to +0.69 mV | extracted | met |
| input noise estimate (noise_margin) | at most 250 uVrms | 380 uVrms (ff_hot) | 266 to 380 uVrms | extracted | missed (pending; notes, entry 32) |
| Vsg3 - Vsg6, OUT at VCM (systematic_offset_rule, sickle_op) | -20 to 20 mV | +13.9 mV (ff_cold) | -8.7 to +13.9 mV | schematic | met |
| the schematic's gain at tt (gain_schematic, sickle_op) | 3.988 to 4.012 | 4.0355 | against 4.0005 extracted | schematic | missed (pending; notes, entry 33) |
| supply current at tt (the plan's 450 uA) | | 430.6 uA | | extracted | within |

The project's rows kept from the earlier steps:

| row | limit | worst (where) | range over the runs | netlist | state |
|---|---|---|---|---|---|
| offset at 0.1 and 1 ns edges | -1.5 to 1.5 mV | +0.46 mV (ss_cold, 0.1 ns) | -0.01 to +0.46 mV | extracted | met |
| offset at 1.62 and 1.98 V | -1.5 to 1.5 mV | +0.28 mV (tt, 1.62 V) | +0.01 to +0.28 mV (tt, ff_hot, ff_cold) | extracted | met |
| phase margin at ff, 85 C, 1.62 V | at least 60 deg | 66.5 deg | | extracted | met |
| DC gain at ff, 85 C, 1.62 V | at least 66 dB | 67.1 dB | | extracted | met (missed before the cascodes: 62.7 dB) |
| VCM buffer's phase margin | at least 60 deg | 84.4 deg (ss_cold) | 84.4 to 84.7 deg | extracted | met |
| VDD to INP rejection at 100 kHz | at least 50 dB | 51.0 dB (ss_hot) | 51.0 to 54.7 dB | extracted | met |
| X-to-OUT capacitance, review R8 | at most 0.4 fF | 2.076 fF | | extracted | missed (pending); taken out of the gain by Cf |
| follower: VOUT - VIN at VIN 0.8, 0.9, 1.0 V | -2 to 2 mV | +0.071 mV (ff_cold, 0.8 V) | -0.043 to +0.071 mV | extracted | met |
| azhold: ATB(VOUT) - ATB(INP) against the nodes, 1 GOhm and 50 pF | -0.05 to 0.05 mV | +0.04 uV (ss_hot) | -2.1 to +0.04 uV | extracted | met |
| azhold: the reading against the op-amp's offset | -0.1 to 0.1 mV | +13.7 uV (ss_hot) | +9.3 to +13.7 uV | extracted | met |
| first normal frame after a mode change | -0.1 to 0.1 mV | -0.011 mV (ss_cold) | -0.011 to -0.002 mV | extracted | met (at reltol 1e-5; notes, entry 37) |
| model's gain | 3.976 to 4.024 | 3.9955 (ff_hot) | 3.9955 to 4.0035 | model | met |
| model agreement, the plan's aim | at most 0.5 mV | 0.050 mV (tt) | | model against extracted | met |
| model, VIN moved between S3's and S1's opening | at most 0.5 mV | 0.22 mV (tt) | | model against extracted | met |
| S3 on-resistance (sickle_op) | at most 700 Ohm | 656 Ohm (ss_hot) | 536 to 656 Ohm | schematic | met |
| op-amp saturation margin, cascodes included (sickle_op) | at least 100 mV | 100.9 mV (ss_cold, MC2 at OUT 1.3 V) | 100.9 to 142.1 mV | schematic | met |
| VCM buffer saturation margin (sickle_op) | at least 50 mV | 77 mV (ss_cold) | 77 to 144 mV | schematic | met |
| follower saturation margin, VIN 0.8 and 1.0 V (sickle_op) | at least 20 mV | 46.2 mV (ss_hot, the tail at VIN 0.8 V) | 46.2 to 87.1 mV | schematic | met |
| core alone: AZ loop phase margin (sickle_core) | at least 60 deg | 63.7 deg (ff_hot) | 63.7 to 74.3 deg (tt, ss_cold, ff_hot) | extracted | met |
| core alone: Magic DRC, netgen LVS (sickle_core) | zero errors, a match | | | drawn | met |
| the AMP loop's phase margin, gain 4, the SAR tracking (phase_margin_amp) | at least 60 deg | 84.6 deg (ff_hot) | 84.6 to 91.5 deg (CI run at 3b0af64) | extracted | met |
| frame memory: after a full-scale frame against after a mid-scale one (frame_memory) | at most 0.05 mV | 0.024 mV (ss_hot) | 0.007 to 0.024 mV (CI run at 3b0af64) | extracted | met |

Faults planted in copies, each caught (the same run): S3's PFETs back in
the supply's n-well, the margin step's mechanism undone (row
psrr_tt_low_supply, 44.5 dB), S3's dummy on the main drive (row
offset_supply_ends, -30.0 mV), Cf drawn without the X-to-OUT capacitance
(rows gain_two_point, 3.9562, and model_gain_typical, 3.9622), the
non-overlap clock between AZ and AMP cut out (row logic_bench, 760
failures), the model on the ideal transfer (row model_agreement_aim, 1.05
mV), and a swapped pair-finger drain in the drawn core (LVS,
signoff/sickle_core.toml); and the modes step's two: an idle gain group's
plate left on VIN (group 3's S2 wired to VIN; row gain_two_point_gain1,
1.626 at tt) and gsel taken at any clock rather than at the frame boundary
(row logic_bench, 2,813 failures). The faults took 167 s of the stage's
run.

The long mismatch run, `make mc` (100 fixed-seed samples at each corner,
outside CI, doc/offset_mc.md, at commit c8a3e32, before the modes step):
residual offset -0.47 to +0.86 mV, none of 500 outside 1.0 mV (the margin
step's bound) or 1.5 mV; sigma 0.15 to 0.20 mV by corner. It was not run
again on the modes step's design; it now runs at gains 4, 2 and 1.

The crossings that the specification's ranges allow (the supply ends of the
five corners, ff at 1.62 V, ss at -40 C on 1.98 V, and ss and ff with the
other passives) were run again on the extracted core with the margin
step's design (commit 871065d; notes/failures.md, "Crossings"). On the
modes step's design the new rows' benches (pd, gain, gain2, settle and
offset at gains 4, 2 and 1) were run at the supply ends of the five
corners and at the two passive crossings (2026-12-26, the cells and
benches of commit 776ec77; the same section): every new row held
(power-down current at most 0.315 uA, wake-up 4 frames, offset at gain 1
-1.09 to +2.75 mV). Everything holds the specification; of the margin
step's targets only the settling misses there, as at ss_hot itself (346
ns at 1.62 V, 342 ns at 1.98 V).

## Design choices of the margin step

The built stage met every binding row, but with little room (PSRR 40.03 dB
at ss_cold, DC gain 67.0 dB, phase margin 63.0 deg, settling 372 ns), and
at ss, -40 C with low passives the PSRR missed. Two causes, and two
changes at them (doc/design_review.rst, cases V1 to V4 and a fresh
reviewer's G1 to G5; notes/failures.md, entries 29 to 34):

- **NMOS cascodes on the pair.** The supply reached the floating X through
  M1's Cgd onto the PMOS mirror's diode node, which follows VDD. LVT
  cascodes MC1/MC2 now hold the pair's drains; their gate VCAS is a diode
  (MCB) stacked on the tail node, so M1's drain room tracks INP in normal
  mode (VCM) and follower mode (VIN 0.8 to 1.0 V), not VDD. The first
  stage's output resistance is then the mirror's alone, so the mirror is
  at L 2 for gain, and the output stage follows the procedure's
  systematic-offset rule again: M6 at W/L 336, L 1 (its gate, which sets
  the nulling resistor's pole, a third smaller), the mirror at W/L 36, the
  op-amp at 30 and 300 uA. Cc is 2.9 pF and Rz's replica MR6 sits at M6's
  current density. A folded first stage would not help while M6 is a PMOS:
  its folding nodes would sit under N1 and follow VDD.
- **S3's n-well held in AMP.** With the cascodes, X's junctions to S3's
  n-well (on VDD) were the supply path left: on the extracted core the PSRR
  was 45.0 dB at ss_cold, 52.0 dB with that well on a quiet source (psrr
  bench on copies of the extracted netlist, notes/failures.md, entry 34). The
  well of S3's PFET and its dummy is now its own net VW, tied to VDD by a
  small PFET only while AZE is high and held on a 3.4 pF gate in AMP: it
  keeps the supply's value of the instant X's charge is fixed. A filtered
  rail was tried first and rejected: a diode-fed well creeps after
  power-up, and the start-up bench saw the offset drift by 44 uV a frame.

The trade that remains is the op-amp's unity-gain frequency: the phase
margin at ff_hot against the settling at ss_hot (notes, entry 29).

## Design choices of the modes step

A fresh reviewer, given only the specification, the modes step's plan and
its targets, found twelve cases before the design work
(doc/design_review.rst, P1 to P12); the plan below carries their fixes.

**Power-down (mode 11).** The sequencer's new PD line (taken at the frame
boundary like every mode) turns the core off with small pull devices on
the gates of every current path: NB0 (the bias chain's diode), NB and VCM
to VSS, PB and PC (the PFET sources' and cascodes' gates) to VDD in the
bias block; N1 (M6's gate) to VDD and VCAS to VSS in the op-amp. IBIAS is
then held by the resistor chain to NB0. The phases are AZ, AZE and AMP all
high, every gain group's S2 closed: S4 and S5 hold VOUT and Cf's plate at
VREF, S3 ties X to them, every input plate sits on VREF and VIN is not
loaded. VOUT is parked at VREF, not at a rail: at VDD, S5's LVT PFET would
leak about 3 uA into VREF at ff_hot, and at VSS the output PFET M6 leaks
0.40 uA (at VREF 0.31 uA, the leakage left); the ADC reads mid-scale and
its sampling charge comes from VREF (P1, P5). The switches' edge
regenerators, the PD inverter, the test mux's select inverters and the
PFET pulls use HVT PFETs (86 pA/um at ff_hot against 57 nA/um for a
regular L 0.15 PFET), the regenerators' at 1.4 times the width for the same
drive; the drawn core's S3 and SP regenerators likewise. Leaving
power-down the sequencer gives three azhold frames (WAKE_FRAMES) before the
requested mode; the bias generator, which the channel turns off with the
stage, follows PD in the benches with a 0.25 us start-up time constant,
a condition the datasheet states (a 0.5 us generator needed six frames:
notes, entry 38). The wake-up is counted from PD's fall, the boundary the
sequencer takes (P2). A reset releases into the pins' mode at once, as
before: wake frames after every reset would move every bench's first
frame; the datasheet tells the channel to leave power-down through the
pins (P3).

**Gains of 4, 2 and 1 (gsel 00, 01, 10).** The four input units are three
groups with their own bottom plates: unit 1 (every gain), unit 2 (gains 2
and 4), units 3 and 4 (gain 4), each with its own S1 and S2 switch cell
sized for its unit count (sickle_sw1 a quarter of sickle_sw, sickle_sw2 a
half, so every unit's RC is as before; S4 and S5 stay sickle_sw). An idle
group's S2 stays closed through the whole frame, so X's capacitance and
the feedback factor, and with them the settling, the loop and the share of
Cf that centres the gain, do not change with the gain. The sequencer makes
each group's lines from flops (an active group's are AZ's and AMP's, an
idle group's S2 line is high); a group that changes role at a boundary has
both lines low for count 0 (break before make between VIN and VREF on its
plate), and each group's two lines are gated against each other for a reset
in mid-frame (P7). mode and gsel pass one synchroniser with one agreement
rule, so a change written to both acts in one frame (P11). The gain rows
run the specification's benches with VIN scaled by 4/g (.param g), so VOUT
spans 0.5 to 1.3 V at every gain; the residual offset limit is the
specification's held at the output, +-1.5 mV x 4/g at the input.

**What the gains showed.** At gain 1 a VIN step of 0.8 V while the stage
amplifies reaches INP through SP's open VIN half (6.5 fF from VIN to INP in
the extracted core) and moves that frame's held output: -0.97 mV at
ss_hot (settle bench, extracted core, CI run at 8bcee67; -0.48 and -0.24
mV at gains 2 and 4, whose steps are 0.4 and 0.2 V). The settle bench read its
up step's final value in the frame where VIN moved for the down step, so
at gain 1 it refused to measure; its final values now come from frames in
which no input moves, and the kick is printed beside (vin_kick_mv). The
settle figure at gain 4 moved from 348 to 346 ns at ss_hot (the same
cause, 4 times smaller). The kick is the noise step's to mend with SP's
VIN half (architecture, "Revisions after the margin step: noise", N3).

## The noise step, not landed

The input noise estimate misses the specification's 150 uVrms (a stretch
row) at every corner: 266 to 380 uVrms on the extracted core. Its causes,
from the breakdown (section "Noise estimate"): the op-amp's wideband noise
sampled in AZ, where the loop runs at beta = 1 (the sink M7's noise current
on OUT reaches the X island through S3 over hundreds of MHz), and the VCM
buffer's noise on INP. The plan's levers were built and measured on the
branch noise-step-wip of this repository, with a fresh review of the
changed plan (doc/design_review.rst, Q1 to Q14, beside the lead's N1 to N5)
and the attempts in notes/failures.md (entries 42 to 49):

- filters well under the frame rate on VCM into SP (500 kOhm of
  res_high_po into 14 pF of NMOS gates), on NB into the tail and the Rz
  replica, on the sink's own diode (M7 at a quarter of NB's density: less
  gm for its current) and on the cascodes' gate, each with a bypass that a
  new sequencer line (BYP) closes in reset and every held mode;
- two capacitors joined for the last part of AZ by another new line (AZC):
  10 pF fed back into the cascode's source D2 (a Miller capacitor on N1
  held N1 to OUT and took the stage's PSRR to 28.5 dB) and 31 pF on OUT;
- a smaller input pair (W 24, L 0.5) with more Cc.

The branch's estimate by the plan's generator groups, against the plan's
budgets (noise bench on the schematic, where the devices keep their names,
at the branch's last state 700b11e, `signoff sim signoff/sickle.toml noise
--schematic`, 2026-12-26; input-referred uVrms, groups added in power; "pair"
is the pair, the mirror, the tail and the cascodes with their filter, in
both phases):

| group (budget) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| VCM path on INP (20) | 14.9 | 15.1 | 12.8 | 17.4 | 14.2 |
| bias mirrors into tail, sink, replica (30) | 4.3 | 4.8 | 3.4 | 5.3 | 3.8 |
| pair, mirror, tail, cascodes (90, AZ only) | 81.0 | 85.9 | 70.3 | 95.2 | 72.4 |
| output stage and the AZ capacitors' branch (70) | 48.6 | 50.6 | 40.6 | 56.1 | 44.3 |
| switches, kT/C (60) | 53.8 | 57.1 | 45.1 | 64.1 | 49.5 |
| total (140; the row's 150) | 109.8 | 116.0 | 93.8 | 129.0 | 99.4 |

The pair's group and the switches' (S3's sampling on the island, about 61
uVrms at ff_hot) go over their budgets at ff_hot; the total holds the
row's 150 at every corner. On the branch's extracted core (361.5 x 174.5
um, DRC- and LVS-clean, at 0f83d75) the estimate was 97 to 137 uVrms: the row is met at every corner without more
current (434.7 uA at tt), the AZ and AMP loops keep 69.7 and 87.7 deg, and
the supply rejection 46.6 dB. But rows that hold here broke there: the
residual offset with room (1.07 mV at ss_hot: S3's charge now splits
towards the capacitors on OUT), the AZ loop on its base Cc with OUT at 1.3
V at ss_cold (57 deg: CCX's floating plate loads D2), the frame memory
(0.057 mV at ff_hot), and the benches that wait for a steady output after
a mode change, a power-down or a start-up (the filtered nodes relax over 2
to 7 us after the bypasses open). Their causes and the fixes tried are in
notes/failures.md, entry 49; the branch holds the last state.

What main carries of the step:

- the flow's constraints mended (notes, entry 48), found while the
  sequencer's two new lines were added; those lines (azc, byp) stay on the
  branch with the stage that uses them: with them in the co-simulation a
  start-up run lost its first sampler pulse in CI, twice (entry 51);
- two rows on the present design: the AMP loop's own phase margin (row
  phase_margin_amp, at least 60 deg; benches/loop_amp.sp) and the frame
  memory (row frame_memory, the held output after a full-scale frame
  against the same input after a mid-scale one, at most 0.05 mV;
  benches/memory.sp);
- the transient check of the estimate, `make tnoise` (notes/failures.md,
  entry 50; doc/tnoise.md): on this design at tt the 14 leading generators
  (80.5 % of the estimate's power) as seeded sources give a spread of the
  held outputs of 287.9 uVrms over 200 frames against 286.0 estimated for
  them (`make tnoise` at 179991a); on the branch's design, 103.6 against
  111.5.

## Block diagram

```
            S1k (AZGk)     Cs: unit 1 on B1, unit 2 on B2, units 3, 4 on B3
  VIN  -----o/o-----+-----||-----+     (gain groups k = 1, 2, 3; 250 fF MIM units)
                    Bk           |                S3 (AZE): PFET + half-size PFET
  VREF -----o/o-----+            X ----+-----o/o------ OUTS --+   dummy; NFET on FOL
            S2k (RFGk)           |     |                      |
            S4 (AZ)        Cf    |    -|\                     |
  VREF -----o/o-----+-----||-----+     |  >---- OUT ----------+---- VOUT --> SAR sampler
                    F   248 fF     +---|/                     |
  VOUT -----o/o-----+              |     sickle_opamp         +--o/o-- ATB (sickle_tmux:
            S5 (AMP)              INP <-- SP <-- VCM <-- folded-cascode buffer (VCMS)
                                             <-- VIN (follower mode)
  rtl/sickle_seq.sv: 16 MHz clock -> AZ (S4), AZE (S3), AMP (S5), AZGk (S1k), RFGk
  (S2k), SMP (sampler), PD (power-down: mode 11); gain g = 4, 2, 1 from gsel
```

| block | file | what it is |
|---|---|---|
| bias | spice/sickle_bias.spice | 10 uA into a diode and a res_high_po string: VR ~ 1.04 V referred to VSS; a folded-cascode unity-gain buffer, its mirror referred to VSS, copies it to VCM; NB from a separate diode; PB, the PFET sources' gate, also feeds the op-amp's cascode bias |
| op-amp | spice/sickle_opamp.spice | two-stage Miller op-amp: LVT NFET pair (30 uA a side) with LVT NFET cascodes whose gate is referred to the tail, LVT PFET mirror, LVT PFET output at 300 uA sized by the procedure's systematic-offset rule, Cc 2.9 pF MIM, triode-PFET Rz with a replica of M6 |
| S3 | spice/sickle_s3.spice | the summing-node switch: LVT PFET 2 x 8 um with a half-size PFET dummy on the opposite drive, both in an n-well that is tied to VDD only while AZE is high and held on a 3.4 pF gate in AMP; an NFET gated by FOL only (follower mode) |
| SP halves | spice/sickle_swx.spice | LVT transmission gate with half-size dummies and matched drives: INP from VCM or VIN |
| bottom-plate switches | spice/sickle_sw.spice, spice/sickle_sw1.spice, spice/sickle_sw2.spice | LVT transmission gates with half-size dummies and matched drives, HVT PFETs in their edge regenerators: sickle_sw for S4 and S5, sickle_sw1 (a quarter) for S1 and S2 of gain groups 1 and 2 (one unit each), sickle_sw2 (a half) for group 3 (units 3 and 4) |
| capacitors | spice/sickle_caps.spice | four 250 fF cap_mim_m3_1 units on three bottom plates (the gain groups) and a feedback unit drawn 2.1 fF short, so that it and the core's X-to-OUT capacitance make 250 fF |
| test mux | spice/sickle_tmux.spice | three transmission gates onto the analog test bus |
| core, stage | spice/sickle_core.spice, spice/sickle.spice | bias, op-amp, S3, SP, the PD inverter and the power-down pulls (in the bias and op-amp files); the whole stage with the routing estimates between cells |
| drawn core | layout/sickle_core.py | klayout.db script: build/layout/sickle_core.gds and doc/sickle_core_layout.png |
| sequencer | rtl/sickle_seq.sv | frame counter, the phases, the gain groups' lines, the modes (normal, azhold, follower, power-down with its three wake frames) and the test-bus decode; simulated in the benches through ngspice's d_cosim with Icarus, and taken through the stock OpenROAD flow on sky130hd (flow/) |
| model | model/sickle_model.sv | real-number SystemVerilog model of the stage with its sampler: gain, offset, output nonlinearity, settling, supply coupling, the held modes and the test bus, on parameters that scripts/model_char.py fits from a transistor run at the corner |

![The drawn core](doc/sickle_core_layout.png)

The drawn core (344.3 x 77.0 um, 26,526 um^2), written by `make layout`:
from left, the bias (resistor string, filter and decoupling gates, the
folded-cascode buffer, each power-down pull beside the device whose node it
pulls), the PD inverter, the FOL inverter, SP's two halves, S3 in its own
n-well (VW) with the well switch beside its drive chain and the well's
3.4 pF gate under it, the input pair in common centroid (ABBA over BAAB,
dummy fingers at the row ends, a guard ring) with its cascodes beside it
(ABBA over BAAB, dummies, their VCAS gates on one bar), the tail with the
cascode bias MCB, the mirror interdigitated (ABBAABBA over BAABBAAB, MCP at
its end; N1's pull after MCP), the output stage with the Rz replica, and
Cc. PD and PDB run on two tracks at the bottom, away from X, OUT and OUTS:
the extracted core has no capacitance from X to either, and X to OUT and
OUTS is 2.076 fF (2.08 before). The regenerators' PFETs in S3 and SP are
HVT, each under its own hvtp. The picture is written by the script; it is
committed with it.

## Pins

The stage (spice/sickle.spice):

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | in | 0.9 V reference |
| IBIAS | in | 10 uA bias current |
| VIN | in | VREF +- 0.4/g: 0.8 to 1.0 V at gain 4, 0.7 to 1.1 V at 2, 0.5 to 1.3 V at 1 |
| VOUT | out | VREF + g (VIN - VREF), 0.5 to 1.3 V, to the SAR sampler; VREF in power-down |
| ATB | analog | test bus (open in normal operation) |
| AZ, AZE, AMP | in, logic | phases from the sequencer: AZ closes S4; AZE closes S3 and opens half a clock before AZ; AMP closes S5 after one clock of non-overlap; all three high in power-down |
| AZG1, AZG2, AZG3 | in, logic | S1 of gain group k (VIN onto Bk): AZ's timing while the group is active, low while idle |
| RFG1, RFG2, RFG3 | in, logic | S2 of gain group k (VREF onto Bk): AMP's timing while active, high through the frame while idle or in power-down |
| PD | in, logic | power-down (mode 11): bias, VCM buffer and op-amp off |
| FOL | in, logic | follower select: INP from VIN, S3's follower NFET on |
| TE1, TE2, TE3 | in, logic | test-bus selects: VOUT, NB, INP onto ATB |

The sequencer (rtl/sickle_seq.sv) takes clk, rst_n, mode[1:0] (00 normal,
01 azhold, 10 follower, 11 power-down), tsel[1:0] and gsel[1:0] (00 gain 4,
01 gain 2, 10 gain 1, 11 as 00), mode and gsel through one synchroniser,
taken at the frame boundary; it drives every logic pin above and the
sampler's SMP.

The core (spice/sickle_core.spice), beside VDD, VSS, IBIAS, VIN, AZE, FOL, PD:

| pin | what it is |
|---|---|
| X | summing node: op-amp inverting input, MIM top plates |
| OUT, OUTS | op-amp output and S3's far side; the stage joins them, the loop benches open the auto-zero loop between them (review R7) |
| VCM, VCMS | VCM buffer's output and its feedback input; the stage joins them, the vcm_loop bench opens the buffer's loop between them |
| INP | op-amp non-inverting input: VCM, or VIN in follower mode |
| NB | NFET bias gate, brought out for the test bus |

## Conditions the figures assume

Every transient bench drives the stage as the channel does
(benches/stage_fixture.spice); the small-signal benches use the same source
impedances (benches/open_fixture.spice).

| condition | value |
|---|---|
| VIN source | 1 kOhm |
| VREF source | 0.9 V through 100 Ohm, 10 pF at the pin |
| bias current | 10 uA from a source of 20 MOhm (a cascoded PFET mirror), 50 fF at the pin, drawn from the stage's VDD; the generator follows PD: off in power-down (its 20 MOhm stays, counted apart from the stage's current) and back with a 0.25 us start-up time constant |
| supply | 10 Ohm source in the psrr bench; 1 mOhm elsewhere |
| SAR sampler | 100 Ohm switch on SMP, 2 pF holding its last sample |
| phase edges | 200 ps (also 0.1 and 1 ns: row offset_edge_rate) |
| test bus load, azhold reads of INP | INP's DC output resistance is 9 to 13 kOhm (headroom bench, rout_inp_ohm): a load drawing under ~ 8 nA (above ~ 150 MOhm at VCM up to 1.12 V) moves it by less than 0.1 mV |
| tester's meter on ATB (azhold bench) | 1 GOhm beside 50 pF of bus and probe |
| mode and gain pins, rst_n | set before rst_n rises; rst_n low for three clocks or more (the synchroniser fills then); both bits of a code written at once |
| VIN while the stage amplifies | may move; a step of dV moves that frame's held output by about 1.2 mV per V at ss_hot (vin_kick_mv, settle bench) |

## Noise estimate

The noise row is a stretch row and an estimate. benches/noise.sp freezes the
stage in each phase; scripts/post_noise.py combines them. Charge
conservation at X gives the held error, input-referred, as e = -Q/Cs +
OUT/4. Q is the X island's charge when AZE falls (capacitor top plates, the
pair's gate, S3's X side), read as the current into S3 divided by j2 pi f.
OUT is the AMP-phase error at the SAR's hold, dt = 8 clocks = 500 ns later.
Cs is measured in the same run (VIN's charge per volt in AZ), so corners
with high or low capacitors refer correctly.

.noise with a points-per-summary argument gives every generator's spectrum,
10 Hz to 100 GHz. The switches' kT/C is their channel noise over this band,
so no kT/C term is added; a run with over 2 % in the top decade is refused.

A generator present in both phases (op-amp, bias, VCM buffer, SP) adds
(sqrt S_az - sqrt S_amp)^2 + 4 sqrt(S_az S_amp) sin^2((2 pi f dt - psi)/2),
which is |H_az + H_amp e^{j 2 pi f dt}|^2 S. psi is the phase between the
two transfers beyond their opposite sign, taken from an AC run with a
current into INP in each phase. A generator in one phase only (S1, S4, S3 in
AZ; S2, S5 in AMP) adds as independent. The oscillating weight is
integrated in closed form on each grid interval. psi = 0 holds below about
300 kHz (psi <= 5 deg) and fails above about 1 MHz, where the AMP loop lags
(17 deg at 1 MHz, 38 deg at 3 MHz at tt); there cos(2 pi f dt) winds every
2 MHz and the cross term averages out, so psi moves the figure by 0.1 %
(vn_psi0_uvrms).

Loads are as in the stage: nothing on OUT in AZ; the SAR's 100 Ohm and 2 pF
in AMP, its resistor noiseless (its kT/C is the ADC's). Source impedances
are noiseless. X has a noiseless DC path: an inductor that is a short at DC
and open in band. The frame samples the error once a microsecond, so all of
it folds into 0 to 500 kHz; the row's 10 Hz lower edge drops a negligible
part. On the extracted core the core's devices are numbered, not named by
block, so the breakdown groups them as vn_core_uvrms; on the schematic
(`signoff sim ... noise --schematic`) they split into op-amp and bias.

### Breakdown by source

The same bench on the schematic (`signoff sim signoff/sickle.toml noise
--schematic`, all five corners, the cells of commit fb7ad85, 2026-12-25),
where the devices keep their names; input-referred uVrms, the groups added
in power (the extracted stage of the CI run: 266 to 380 uVrms):

| corner | total | op-amp | bias and VCM path | switches |
|---|---|---|---|---|
| tt | 318.5 | 233.0 | 212.3 | 45.5 |
| ss_hot | 326.1 | 232.0 | 223.8 | 49.5 |
| ss_cold | 265.8 | 200.0 | 170.4 | 40.3 |
| ff_hot | 377.6 | 278.2 | 249.5 | 54.5 |
| ff_cold | 298.7 | 224.3 | 192.8 | 41.9 |

The largest single devices at ff_hot: the sink M7 (166.9), the pair's M1
(108.1) and M2 (89.8), the VCM buffer's mirror MN2 and MN1 (97.9, 97.7), M6
(89.8), the buffer's input MA1 (83.5) and the tail M5 (82.2). The op-amp's
part is its wideband noise sampled in AZ (M7's current noise on OUT up to
S3's pole); the bias part is the VCM buffer's, sampled on INP through its
3.5 pF decoupling. Neither the margin step's 250 uVrms nor the stretch
row's 150 is met; the attempts are in notes/failures.md, entries 18 and 32.

## Running it

The project needs `signoff`, the sign-off command installed on the design
machine, beside ngspice 45 (with d_cosim), Icarus Verilog, Yosys, Magic,
netgen, KLayout's Python module (`$PYTHON_EXE`) and the sky130A kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

The stage's main job:

    make signoff

draws the core (`make layout`) and runs `signoff run` on four
configurations: signoff/sickle_core.toml (the drawn core alone: Magic DRC,
netgen LVS, extraction, and the auto-zero loop's phase margin on the
extracted core), signoff/sickle_op.toml (operating-point margins, switch
resistances and the systematic-offset condition on the schematic, which
need device names, and the schematic's gain), signoff/sickle.toml (every
bench at every corner with the extracted core, judged against the
specification, the margin step's targets and the modes step's rows) and signoff/sickle_cross.toml
(the PSRR and loop benches at the two passive crossings, which `at` cannot
name). The stage's run, the long one, runs beside the other three. Each
writes its verdict as its last line, and build/signoff-NAME.log keeps it.

The tests (the measurement scripts' cases in tests/cases/, and the
sequencer, the model and their benches compiled with every warning and
synthesised; the logic bench itself runs inside `make signoff`, since it
characterises the stage first):

    make test

More targets: `make flow` (the sequencer through the stock OpenROAD flow,
the same script as the flow bench), `make datasheet` (the datasheet's plots
and generated tables from the run folders of `make signoff`), `make mc`
(the offset bench over 100 fixed-seed samples at each corner, at gains 4,
2 and 1 and the 0.25 ns time-step cap: too long for CI; its summary of
gain 4 is recorded in doc/offset_mc.md) and `make tnoise` (the noise
estimate checked once by a transient at tt: about 45 minutes on one core;
its summary is recorded in doc/tnoise.md).

While working, one bench at one corner: `make sim BENCH=gain CORNER=tt`
(a gain setting: `signoff sim signoff/sickle.toml gain --corner tt --at g=2`).
`.ci/run` installs what the project uses, runs both commands and prints the
pending list.

## Where things are

- spice/: one block a file, sizes with their reasons beside the devices.
- layout/: the drawn core's klayout.db script.
- rtl/, tb/: the sequencer, the logic bench around the model
  (tb/tb_sickle.sv) and the model's driver for the agree and sfdr benches
  (tb/tb_model.sv); model/: the real-number model; flow/: the sequencer's
  OpenROAD flow (config, constraints, flow/run.sh).
- benches/: plain ngspice decks, one a row of the specification (and
  benches/pd.sp, power-down and the wake-up; benches/loop_amp.sp, the AMP
  loop; benches/memory.sp, the frame memory), and the fixtures they share;
  scripts/: the Python that turns their waveforms into figures (numpy,
  scipy), and scripts/tnoise.py, the transient check of the noise estimate.
- signoff/: the four configurations, the locked limits
  (signoff/sickle.limits.toml) and the pending list.
- tests/: the measurement scripts' tests, their cases (tests/cases/, written
  by tests/cases/make_cases.py, make_mode_cases.py, make_sfdr_cases.py and
  make_pd_cases.py) and the planted faults (tests/faults/).
- doc/datasheet.md: the user guide, with the tester procedure, its plots
  (doc/plots/) and the table of every row at every corner (generated by
  scripts/datasheet.py); doc/offset_mc.md: the long mismatch run;
  doc/design_review.rst: the one review table, every case with what covers
  it; doc/tnoise.md: the transient check of the noise estimate;
  doc/sickle_core_layout.png: the drawn core.
- notes/failures.md: each design failure, its cause and its fix, with the
  attempts at the limits still missed and the crossing runs.
