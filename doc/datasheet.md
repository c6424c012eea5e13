# sickle-zero datasheet

An auto-zeroed switched-capacitor gain-of-4 stage on SKY130, the precision
front of a data-acquisition channel that drives your chip's SAR ADC sampler.
This guide is for you if you drop the stage beside a SAR ADC on a chip (the
integrator), or if you write its production test (the test engineer).

The figures in the text are from the CI run at 8bcee67 (`.ci/run` in a clean
clone of main, 2026-12-26: `signoff run` of signoff/sickle.toml,
signoff/sickle_op.toml, signoff/sickle_core.toml and
signoff/sickle_cross.toml), with the drawn core
extracted (capacitance only) unless a figure says "schematic". The table of
rows, the curves and the tester's limits are generated from that run's
folders by scripts/datasheet.py (`make datasheet`); the rest of this file is
written by hand. Section 11 says what is an estimate and what is not covered.
A figure from a single run outside CI names its run.

## 1. What the stage is

The stage amplifies VIN about a 0.9 V reference:

    VOUT = VREF + 4 (VIN - VREF)        VIN 0.8 to 1.0 V -> VOUT 0.5 to 1.3 V

once a frame of 1 us (16 clocks of a 16 MHz clock), non-inverting, with its
op-amp's offset removed by offset memorization:

- **AZ** (auto-zero, counts 0 to 6): the op-amp sits in unity feedback through
  S3; its offset lands on the input capacitors, and the input units sample
  VIN.
- **AMP** (amplify, counts 8 to 14): the input units' bottom plates go to VREF
  and the feedback unit to VOUT; the charge kept on the summing node X gives
  VOUT = VREF + 4 (VIN - VREF), free of the op-amp's offset.
- Your SAR sampler tracks VOUT while SMP is high and **holds at SMP's fall**,
  406 ns after AMP begins. VOUT is valid only there: in AZ it sits at VCM
  plus the op-amp's offset.

What is left of the offset (the residual offset) is the charge that S3
leaves on X when it opens; there is no trim. A sequencer (rtl/sickle_seq.sv,
synthesised beside the stage) makes the phases and, from two mode pins,
selects normal operation, power-down or one of the held modes used by the
production test, and from two gain pins the gain; a three-way analog test
multiplexer puts VOUT, NB or INP onto a test bus (ATB).

Beyond the specification the stage has two more modes, held by rows of the
project's own (section 6). **Gains 4, 2 and 1**: the gain pins gsel[1:0]
choose how many of the four input units sample VIN (4, 2 or 1), so that

    VOUT = VREF + g (VIN - VREF)        VIN = VREF +- 0.4/g -> VOUT 0.5 to 1.3 V

with g = 4, 2 or 1: VIN 0.8 to 1.0 V at gain 4, 0.7 to 1.1 V at gain 2,
0.5 to 1.3 V at gain 1. The units left out keep their plates on VREF through
the whole frame, so Cf, X's capacitance and the feedback factor are the same
at every gain. In the CI run the gain lies within 1.9976 to 2.0018 at
gain 2 and 0.99876 to 1.0009 at gain 1 (limits 2.00 and 1.00 within
0.6 %, as at gain 4). **Power-down** (mode 11): the op-amp, the bias and the
VCM buffer are off and VOUT is parked at VREF; the stage draws
0.0009 to 0.315 uA over the corners (limit 1 uA). Leaving it, the sequencer puts
three azhold frames before the mode you ask for, while the bias wakes
(section 4.6).

In the CI run at 8bcee67 the residual offset lies within -0.47 to +0.69 mV
(limit 1.5 mV) over 20 mismatch samples at each of five corners, the gain
within 3.9954 to 4.0030 (limit 4.00 within 0.6 %), the 0.8 V step settles
to 0.1 % in at most 346 ns (limit 400 ns), the supply rejection is at least
49.4 dB (limit 40 dB), the phase margin at least 65.1 deg (limit 60 deg),
the op-amp's DC gain at least 70.7 dB (limit 66 dB) and the supply current
is 430.6 uA at tt (limit 650 uA). Section 6 has every row at every corner.

## 2. Block diagram

```
      gain group k (three of them): group 1 unit 1, group 2 unit 2, group 3 units 3 and 4
            S1 (AZGk)      Csk: 250 fF MIM units
  VIN  -----o/o-----+-----||-----+
                    Bk           |                S3 (AZE): PFET + half-size PFET
  VREF -----o/o-----+            X ----+-----o/o------ OUTS --+   dummy; NFET on FOL
            S2 (RFGk)            |     |                      |
            S4 (AZ)        Cf    |    -|\                     |
  VREF -----o/o-----+-----||-----+     |  >---- OUT ----------+---- VOUT --> SAR sampler
                    F   248 fF     +---|/                     |     (SMP, 100 Ohm, 2 pF)
  VOUT -----o/o-----+              |     op-amp               +--o/o-- ATB (test mux:
            S5 (AMP)              INP <-- SP <-- VCM <-- bias, VCM buffer   VOUT, NB, INP)
                                             <-- VIN (follower mode, FOL)
                                  PD: op-amp, bias and VCM buffer off

  sequencer: CLK 16 MHz, rst_n, mode[1:0], gsel[1:0], tsel[1:0]
             -> AZ (S4), AZE (S3), AMP (S5), AZG1..3 (each group's S1),
                RFG1..3 (each group's S2), PD (power-down), SMP (your sampler),
                FOL (SP, S3's follower NFET), TE1..TE3 (test mux)
```

The four input units are in three gain groups, each with its own S1 and S2
on its own bottom plate: group 1 is unit 1 (in use at every gain), group 2
unit 2 (gains 4 and 2), group 3 units 3 and 4 (gain 4). An active group's
S1 closes in AZ and its S2 in AMP; an idle group's S2 stays closed and its S1 open through the
whole frame, so its plate sits on VREF, holds no charge and does not load
VIN. S4 (AZ) and S5 (AMP) on Cf's plate F are shared by every gain.

| block | what it is |
|---|---|
| bias | 10 uA into a diode and a resistor string: VR about 1.04 V referred to VSS; a folded-cascode unity-gain buffer copies it to VCM, the op-amp's non-inverting input in normal mode (VCM 0.96 to 1.12 V over the corners, 1.04 V at tt: loop bench, CI run at 8bcee67) |
| op-amp | two-stage Miller op-amp: LVT NFET pair (30 uA a side) with LVT NFET cascodes whose gate is referred to the tail, LVT PFET mirror, LVT PFET output stage at 300 uA sized by the systematic-offset rule, Cc 2.9 pF, a triode-PFET nulling resistor that tracks the output stage |
| S3 | the summing-node switch: an LVT PFET, 2 x 8 um, with a half-size PFET dummy on the opposite drive, both in an n-well tied to VDD while AZE is high and held on 3.4 pF in AMP; an NFET closed by FOL only, for the follower mode |
| SP | two transmission gates: INP from VCM, or from VIN in follower mode |
| S1, S2, S4, S5 | bottom-plate switches: LVT transmission gates with half-size dummies and delay-matched drives. S4 and S5 are the full-size switch, sized for 1 pF; each group's S1 and S2 are a quarter of it (groups 1 and 2, one unit) or a half (group 3, two units), so each unit's time constant is that of the full switch into all four units. Their edge regenerators' PFETs are HVT, for the leakage in power-down |
| capacitors | four 250 fF MIM input units (Cs = 1 pF at gain 4) in three gain groups, and a feedback unit drawn 2.5 fF short (247.5 fF): with the drawn core's X-to-OUT capacitance (2.076 fF) it makes 249.6 fF, which centres the gain over the corners. The idle groups' plates on VREF keep X's capacitance, and with it the share of Cf that centres the gain, the same at every gain |
| power-down | minimum pull devices on PD and its inverse: NB, VCM and the cascode bias to VSS, PB, PC and the output stage's gate N1 to VDD; HVT where a PFET would leak |
| test mux | three transmission gates onto ATB, all open in normal operation |
| sequencer | frame counter, the four phases, the gain groups' lines, power-down, the mode and test-bus decode (section 9) |

The core (bias, op-amp, S3 and SP, with their power-down pulls) is drawn and
extracted; the capacitors, the bottom-plate switches (each group's S1 and
S2, S4, S5) and the test mux are schematics with estimated wire loads
(section 11).

## 3. Pins

The stage (spice/sickle.spice):

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | in | 0.9 V reference; the stage draws switching charge from it (decouple it: section 5) |
| IBIAS | in | 10 uA bias current, sunk by the stage; from a source of high output resistance that follows PD (section 5) |
| VIN | in | VREF +- 0.4/g at gain g: 0.8 to 1.0 V at gain 4, 0.7 to 1.1 V at gain 2, 0.5 to 1.3 V at gain 1 |
| VOUT | out | VREF + g (VIN - VREF), 0.5 to 1.3 V, to your SAR sampler; valid at SMP's fall; VREF in power-down |
| ATB | analog | the test bus; open in normal operation |
| AZ, AZE, AMP | in, logic | the phases, from the sequencer's az, aze, amp: AZ closes S4 (VREF onto Cf's plate F), AMP S5 (VOUT onto F), AZE S3 |
| AZG1, AZG2, AZG3 | in, logic | S1 of gain groups 1, 2, 3 (VIN onto the group's plate), from the sequencer's azg[1], azg[2], azg[3] |
| RFG1, RFG2, RFG3 | in, logic | S2 of gain groups 1, 2, 3 (VREF onto the group's plate), from the sequencer's rfg[1], rfg[2], rfg[3] |
| PD | in, logic | power-down: the op-amp, the bias and the VCM buffer off; from the sequencer's pd |
| FOL | in, logic | follower select, from the sequencer's fol |
| TE1, TE2, TE3 | in, logic | test-bus gates (VOUT, NB, INP onto ATB), from the sequencer's te[1], te[2], te[3] |

The sequencer (rtl/sickle_seq.sv), in the 1.8 V logic beside the stage:

| pin | direction | what it is |
|---|---|---|
| clk | in | 16 MHz (62.5 ns), 50 % duty |
| rst_n | in | asynchronous assert, synchronised release (section 4.4) |
| mode[1:0] | in | 00 normal, 01 azhold, 10 follower, 11 power-down; asynchronous to clk, synchronised inside with gsel as one word |
| gsel[1:0] | in | 00 gain 4, 01 gain 2, 10 gain 1, 11 gain 4; asynchronous to clk, synchronised inside with mode as one word |
| tsel[1:0] | in | 00 open, 01 VOUT, 10 NB, 11 INP onto ATB, in the held modes only (power-down too); asynchronous to clk, synchronised inside |
| az, aze, amp | out | to the stage's AZ, AZE, AMP |
| azg[3:1] | out | to the stage's AZG3, AZG2, AZG1 |
| rfg[3:1] | out | to the stage's RFG3, RFG2, RFG1 |
| pd | out | to the stage's PD, and to your bias generator, which must follow it (section 5) |
| smp | out | to your SAR sampler's track switch: tracks while high, holds on its fall |
| fol | out | to the stage's FOL |
| te[3:1] | out | to the stage's TE3, TE2, TE1 |

The gain groups a gain uses:

| gsel[1:0] | gain | active groups (units) | idle groups | VIN |
|---|---|---|---|---|
| 00, 11 | 4 | 1, 2, 3 (all four units) | none | 0.8 to 1.0 V |
| 01 | 2 | 1, 2 (units 1, 2) | 3 | 0.7 to 1.1 V |
| 10 | 1 | 1 (unit 1) | 2, 3 | 0.5 to 1.3 V |

## 4. Timing

Counts are of clk's rising edges: count k of a frame begins at a rising edge,
and its first half is clk high. Times are from the frame's start (count 0).

### 4.1 Normal frame (mode 00)

```
count          0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
CLK            ==__==__==__==__==__==__==__==__==__==__==__==__==__==__==__==__==
AZ   (S4)      ============================____________________________________==
AZE  (S3)      ==========================______________________________________==
AMP  (S5)      ________________________________============================______
SMP  (sampler) ________________________________==========================________
```

An active gain group's AZGk (its S1) is AZ and its RFGk (its S2) is AMP,
edge for edge; an idle group's AZGk stays low and its RFGk high through the
frame (section 4.5).

| edge | count | time from the frame's start |
|---|---|---|
| AZ and AZE rise | 0 | 0 |
| AZE falls (S3 opens first: bottom-plate order) | 6, at clk's fall | 406.25 ns |
| AZ falls (S4 and the active groups' S1 open) | 7 | 437.5 ns |
| AMP and SMP rise (one clock of non-overlap) | 8 | 500 ns |
| SMP falls: your sampler holds | 14, at clk's fall | 906.25 ns |
| AMP falls (S5 and the active groups' S2 open, half a clock after the hold) | 15 | 937.5 ns |
| next frame | 16 = 0 | 1000 ns |

AZ and AMP are never high together but in power-down (section 4.2), and a
group's AZGk and RFGk never. Each switch regenerates its phase's
edge itself: phase edges of 0.1 ns and 1 ns instead of the benches' 200 ps
move the residual offset by at most 0.033 mV at any corner (row
offset_edge_rate against the startup bench's steady offset, without
mismatch, CI run at 8bcee67).

### 4.2 Held modes (01 azhold, 10 follower, 11 power-down)

```
count          0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0
AZ, AZE        ====================================================================
AMP            ____________________________________________________________________ (01, 10)
AMP            ==================================================================== (11 only)
SMP            ________________________________==========================________
FOL            ==================================================================== (10 only)
PD             ==================================================================== (11 only)
```

In azhold and follower AZ and AZE stay high through the frame and AMP stays
low: the op-amp sits in unity feedback through S3, so VOUT = INP + Vos,
where Vos is the op-amp's own (raw) offset. In azhold INP is VCM; in
follower FOL is high, SP puts VIN on INP and VOUT = VIN + Vos. The gain
groups keep their roles at the gain that gsel sets: an active group's S1
is closed (AZGk = AZ), an idle group's S2. SMP keeps its frame in every
mode, so your ADC goes on converting VOUT.

In power-down AZ, AZE and AMP are all high, the one mode where AZ and AMP
are high together: S4 and S5 together park VOUT and Cf's plate F at VREF,
and S3 ties X to them. Every gain group is idle, whatever gsel says: each
group's S2 is closed and its S1 open, so every plate sits on VREF and VIN
is unloaded. PD is high and FOL low: the op-amp, the bias and the VCM
buffer are off, NB and INP sit at 0 V, and VOUT stays at VREF through S4
and S5. SMP keeps its frame here too: your ADC converts VREF, mid-scale,
and its sampling charge comes from VREF, not from the stage's VDD.

### 4.3 A mode change

The mode pins, with the gain pins gsel as one four-bit word, pass a
two-flop synchroniser and act only at a frame boundary (count 15 to 0); az,
amp, fol, pd and the gain groups' roles change there together. The bits are
synchronised apart, so the sequencer takes a new word only if the
synchronised pins have held it for two clocks by the boundary's edge: a
change of two bits that meets the boundary waits one frame rather than
passing through a third code. A change of mode and gain written together
acts in one frame. Pins that move before the rising edge that
begins count 13 act at the coming boundary; later ones at the boundary
after (rtl/sickle_seq.sv, checked by the logic bench).

In this example the pins go to azhold in count 10 of a normal frame
and back to normal in count 10 of the held frame (counts 0 to 15 as 0 to f,
one character a count; AZE and SMP fall half a clock before AZ and AMP):

```
frame          normal (00)      azhold (01)      normal (00)
count          0123456789abcdef 0123456789abcdef 0123456789abcdef
mode pins      0000000000111111 1111111111000000 0000000000000000   (mode[0])
AZ             =======_________ ================ =======_________
AMP            ________=======_ ________________ ________=======_
SMP            ________=======_ ________=======_ ________=======_
```

Count 15 of a normal frame has AZ = AMP = 0, so leaving normal mode never
overlaps S2/S5 with S1/S4. Entering normal mode from a held mode continues
the auto-zero that the held frame began: the first normal frame's AZ is
already closed at count 0. From follower to normal, the sequencer puts one
azhold frame between, so that SP has held INP on VCM for a whole frame
before the first auto-zero whose output counts (INP moves by up to 0.3 V).
The mode-change bench (row mode_change_first_frame, section 6) runs normal,
azhold, follower, normal and normal, follower, azhold, normal at VIN = 0.8 V
at every corner: the first normal frame lies within 0.07 mV of the steady
output at worst (ss_hot), against the 0.1 mV the changes are held to. What
is left is your sampler's memory: it held VCM + Vos in the held frames, so
the first AMP moves its 2 pF by 0.59 V.

### 4.4 Reset

| when | az | aze | amp | smp | fol | pd | azg[3:1] | rfg[3:1] | te[3:1] |
|---|---|---|---|---|---|---|---|---|---|
| rst_n low (at once, asynchronous) | 1 | 1 | 0 | 0 | 0 | 0 | 111 | 000 | 000 |
| rst_n high, until the third rising clk edge after it rises | 1 | 1 | 0 | 0 | 0 | 0 | 111 | 000 | 000 |

From that third edge the first frame begins (count 0), in the mode and gain
that the pins (mode and gsel) held at the first of those edges and at the
last edge in reset (else one azhold frame at gain 4 comes first). Set the
mode and gain pins before you release rst_n, and hold rst_n low for three
clocks or more: the pin synchroniser has no reset and fills then. A reset is
azhold at gain 4 with the bus open: every group active, each S1 closed with
AZ. A group that the pins' gain leaves idle changes role at the first
boundary, with the break of section 4.5. A reset out of follower mode into
normal skips the azhold frame that a mode change puts between (section 4.3),
but the reset itself holds SP on VCM: after a three-clock reset at ss_hot,
VIN = 0.8 V, the first normal frame lay 0.038 mV from the steady output (a
scratch run of the design review, 2026-12-25, on the design before the
margin step; not a row). A reset that comes during AMP lets az (and so aze)
rise only after amp has fallen: S2/S5 open before S1/S4 close. In the
benches rst_n rises at 850 ns and the first frame begins at 1 us. The
startup row ramps VDD and the bias current up from zero over 10 us: three
frames after the release the residual offset equals its steady value
(at most 0.0015 mV difference, at ff_hot; CI run at 8bcee67).

**A reset is no wake-up.** Its release goes straight into the pins' mode at
the first boundary, with none of the three azhold frames that leaving
power-down through the pins gives (section 4.6). A reset that comes during
power-down (pd falls at once, with rst_n) and releases into normal mode
gives a first normal frame with the bias still waking: about 1.5 mV off at
ss_cold (design review, case P3). Leave power-down through the pins (any
other mode, then the wake frames); if a reset came during power-down, hold
azhold (pins 01) for three frames after the release before normal mode.

### 4.5 A gain change

The gain pins gsel[1:0] are taken with the mode pins as one word, at a
frame boundary only (section 4.3): pins that move before the rising edge
that begins count 13 act at the coming boundary, later ones at the boundary
after. Write a change of mode and gain in one write and it acts in one
frame.

At the boundary, a group whose role changes (active to idle, idle to
active, or into and out of power-down, where every group is idle) has both
its S1 and its S2 open for count 0 of the new frame, and takes its new
lines from count 1: break before make on its plate. A group that joins
samples VIN from count 1, through the rest of AZ; a group that leaves has
its plate on VREF from count 1. Groups that keep their role, and S4 and S5,
do not break. An idle group's S2 stays closed through the whole frame, the
non-overlap clock included, so its plate holds no charge and VIN does not
see it.

In this example the gain pins go from gain 4 (00) to gain 1 (10) in count
10 of the first frame and back in count 10 of the second (group 1 is
active throughout, its lines are AZ and AMP; groups 2 and 3 leave and
rejoin):

```
frame          gain 4           gain 1           gain 4
count          0123456789abcdef 0123456789abcdef 0123456789abcdef
AZ, AZG1       =======_________ =======_________ =======_________
AMP, RFG1      ________=======_ ________=======_ ________=======_
AZG2, AZG3     =======_________ ________________ _======_________
RFG2, RFG3     ________=======_ _=============== ________=======_
```

By design the first frame at a new gain is a normal frame at that gain:
S3 resets X in its AZ as in any frame, and the groups that join sample VIN
through counts 1 to 6. The logic bench checks the lines at every change of
gain and mode; no transistor bench changes the gain inside a run
(section 11).

### 4.6 Power-down and the wake-up

**Entry.** Write 11 to the mode pins, both bits in one write (section 9).
At the boundary that takes it PD rises, AZ, AZE and AMP are high together
from count 0 (section 4.2), and every group turns idle with the break of
section 4.5: S1 and S2 both open for count 0, every S2 closed from count 1.
The last normal frame is whole: its sampler held at count 14, and count 15
had AZ = AMP = 0. The bias generator turns off with PD, at that boundary;
one switched by the mode pins instead could turn off before the boundary and
starve the last normal frame (design review, case P4).

**Leaving.** Write any other mode. At the boundary that takes it PD falls,
and the sequencer gives three azhold frames (WAKE_FRAMES in the sequencer:
PD low, S3 closed, the groups back at gsel's gain) while the bias, the VCM
buffer and the op-amp wake; then the mode you asked for. A power-down
written during the wake frames is taken at the next boundary.

```
frame              n-1      n        ...      m        m+1      m+2      m+3      m+4
mode pins          00->11   11       11       11->00   00       00       00       00
mode taken         normal   p-down   p-down   p-down   azhold   azhold   azhold   normal
PD                 low      high     high     high     low      low      low      low
from PD's fall                                         1        2        3        4
```

The wake_up row counts frames from PD's fall (the frame after it is 1) to
the first normal frame whose held output lies within 0.1 mV of the steady
one: at most 4, the first normal frame itself (4 frames at every corner
in the CI run, the first normal frame within 0.005 mV of steady: -0.003
to +0.005 mV). The row counts from PD's fall, not from your write: PD falls
at the first or the second boundary after the pins move (section 4.3), so
from the pins add one or two frames.

**Condition on the bias generator.** It must follow PD (section 5): off at
PD's rise, and back at PD's fall, reaching its 10 uA with a time constant of
at most 0.25 us, as the benches' generator does. With a slower generator,
hold azhold (pins 01) for more frames before normal mode (the generator's
tail moves VCM between a frame's two samples, which the auto-zero does not
cancel): a 0.5 us generator needed six frames from PD's fall at tt on the
schematic; after the three
azhold frames the first normal frames read +2.38, +0.32 and +0.043 mV from
steady (pd bench, schematic, tt, 2026-12-26).

## 5. Operating conditions

Every figure in this datasheet assumes these conditions; the transient
benches drive the stage with them (benches/stage_fixture.spice) and the
small-signal benches use the same source impedances
(benches/open_fixture.spice).

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V; 1 mOhm source, 10 Ohm in the PSRR row |
| temperature | -40 to 85 C |
| corners | tt (1.8 V, 27 C); ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), both with high resistors and capacitors; ff_hot (1.98 V, 85 C), ff_cold (1.98 V, -40 C), both low |
| VREF | 0.9 V through 100 Ohm, with 10 pF at the pin |
| VIN | VREF +- 0.4/g at gain g (0.8 to 1.0 V at gain 4, 0.7 to 1.1 V at gain 2, 0.5 to 1.3 V at gain 1), from 1 kOhm |
| bias current | 10 uA from a source of 20 MOhm (a cascoded PFET mirror), 50 fF at the pin, drawn from the stage's VDD |
| bias generator | follows the sequencer's PD line: off at PD's rise, back at its fall with a start-up time constant of 0.25 us (at most 0.25 us in your chip: section 4.6) |
| SAR sampler | 2 pF through a 100 Ohm switch on SMP, holding its last sample between conversions |
| clock | 16 MHz, frames of 1 us |
| phase edges | 200 ps (0.1 and 1 ns in row offset_edge_rate) |
| test bus | open (TE1 to TE3 low) in every row but the azhold bench's, which loads ATB with 1 GOhm and 50 pF |
| mode and gain pins, rst_n | set before rst_n rises; rst_n low for three clocks or more |

What follows for your chip:

- **Bias current source.** A source of lower output resistance carries VDD
  ripple into the VCM chain: with 2 to 3 MOhm the fresh review found VDD
  reaching the VCM path at -31 to -39 dB (design review table, case F1),
  against the 51.0 to 54.7 dB that the vcm_psrr row shows with 20 MOhm.
  Use a cascoded mirror.
- **Bias generator and power-down.** Drive its enable from the sequencer's
  pd, not from the mode pins, and let it reach its 10 uA with a time
  constant of at most 0.25 us; a slower one needs more azhold frames after
  power-down (section 4.6).
- **VIN steps while the stage amplifies.** A VIN step during AMP reaches INP
  through SP's open VIN half (6.5 fF in the extracted core) and moves that
  frame's held output: -0.97 mV for a 0.8 V step at gain 1 at ss_hot
  (settle bench, extracted core, CI run at 8bcee67; -0.48 and -0.24 mV at
  gains 2 and 4). The settle bench prints it as vin_kick_mv at every
  corner. Change VIN in the non-overlap (count
  7) or early in AMP, or expect that error in the frame where VIN moves.
- **VREF** carries the stage's switching charge; the figures assume 10 pF at
  the pin behind 100 Ohm.
- **Load on VOUT**: the phase-margin row is for 2 pF; the stage's own wiring
  adds about 30 fF (its estimate in spice/sickle.spice). Do not load VOUT
  further. The bus gates stay open in normal mode whatever tsel says
  (section 9), so the test bus does not load VOUT there.
- **X**, the summing node, is inside the stage between the capacitors and the
  core. Each femtofarad from X to OUT adds to Cf (-0.4 % of gain per fF,
  design review R8); the stage's estimate is 8 fF from X to VSS. If you draw
  the capacitors and switches, route X alone and shielded.

## 6. The rows: every row at every corner

The table below is generated from the report.json and spec/values.csv of
each run folder. For each row: the least and greatest figure over every
corner, mismatch sample and setting it was run at; the typical figure (tt;
for a sampled row the mean of its tt samples); the worst (the figure nearest
its limit) and where; the limit; which cells the bench simulated extracted
(read from each run's cells.spice; the rest from their schematics); and the
state that signoff gave it. A row with no figure in the run says so, with
the report's reason. Below it, each corner's figures; then the run's other
checks (lock, DRC, LVS, extraction, the planted faults).

<!-- datasheet.py rows begin: generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64); edit the script or rerun it, not these lines -->

*Generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64).*

**signoff/sickle.toml**: SIGNOFF OPEN, CI run at 3b0af64; run folder build/signoff/sickle.

| row | what it is | min | typical (tt) | max | worst (where) | limit | unit | netlist | state |
|---|---|---|---|---|---|---|---|---|---|
| offset | residual input offset after auto-zero, without trim, each of 20 mismatch samples | -0.474 | 0.262 (mean of 20 samples) | 0.692 | 0.692 (ss_cold sample 1) | -1.5 to 1.5 | mV | extracted: sickle_core | met |
| offset_raw | raw op-amp input offset of the same samples, printed beside the residual (stretch row) | -2.13 | 0.252 (mean of 20 samples) | 3.07 | 3.07 (ss_cold sample 6) | none (printed) | mV | extracted: sickle_core | printed (stretch) |
| gain | closed-loop gain 4.00 within 0.6% | 3.9954 | 4.0005 | 4.0030 | 3.9954 (ff_hot) | 3.976 to 4.024 | V/V | extracted: sickle_core | met |
| settling | settling to 0.1% of a 0.8 V output step | 203 | 282 | 346 | 346 (ss_hot) | at most 400 | ns | extracted: sickle_core | met |
| phase_margin | unity-feedback auto-zero configuration, 2 pF load | 65.1 | 72.9 | 82.9 | 65.1 (ff_hot) | at least 60 | deg | extracted: sickle_core | met |
| dc_gain | op-amp DC gain | 70.74 | 78.04 | 79.88 | 70.74 (ss_hot) | at least 66 | dB | extracted: sickle_core | met |
| psrr | input-referred rejection of a 50 mVpp 100 kHz tone on VDD through a real source impedance | 49.37 | 51.26 | 52.71 | 49.37 (ss_hot) | at least 40 | dB | extracted: sickle_core | met |
| supply_current | supply current in normal operation | 430.6 | 430.6 | 430.6 | 430.6 (tt) | at most 650 | uA | extracted: sickle_core | met |
| model_agreement | real-number model against transistors, settled output, 20 input steps | 0.0498 | 0.0498 | 0.0498 | 0.0498 (tt) | at most 2 | mV | extracted: sickle_core | met |
| startup | residual offset three frames after a 10 us ramp of supply and bias current from zero, less the steady offset | 0.00 | 7e-05 | 0.00154 | 0.00154 (ff_hot) | -0.1 to 0.1 | mV | extracted: sickle_core | met |
| logic_bench | self-checking bench of the sequencer around the stage model, with a reset test that fails on any unknown output | 0 | 0 | 0 | 0 (tt) | at most 0 | failures | extracted: sickle_core | met |
| flow_setup_slack | worst setup slack of the routed sequencer at the slow corner with a 5 % derate | 2.16 | 2.16 | 2.16 | 2.16 (tt) | at least 0 | ns | gate level (sky130hd, routed) | met |
| flow_hold_slack | worst hold slack of the routed sequencer at the fast corner with a 5 % derate | 0.141 | 0.141 | 0.141 | 0.141 (tt) | at least 0 | ns | gate level (sky130hd, routed) | met |
| flow_violations | routing and DRC violations of the sequencer after the stock flow | 0 | 0 | 0 | 0 (tt) | at most 0 | violations | gate level (sky130hd, routed) | met |
| sfdr | 0.8 Vpp output sine, on the real-number model (stretch row) | 75.11 | 80.70 | 91.21 | 75.11 (ss_cold) | at least 66 | dB | extracted: sickle_core | met (stretch) |
| noise | integrated input noise 10 Hz to 500 kHz; an estimate from .noise plus sampled kT/C (stretch row) | 266 | 321 | 380 | 380 (ff_hot) | at most 150 | uVrms | extracted: sickle_core | missed (stretch) |
| offset_edge_rate | residual offset with 0.1 ns and 1 ns phase edges (review R11) | -0.0111 | 0.248 at tedge=100p; 0.237 at tedge=1n | 0.461 | 0.461 (ss_cold tedge=100p) | -1.5 to 1.5 | mV | extracted: sickle_core | met |
| vcm_buffer_pm | phase margin of the VCM buffer's loop | 84.4 | 84.6 | 84.7 | 84.4 (ss_cold) | at least 60 | deg | extracted: sickle_core | met |
| vcm_psrr | rejection of a 100 kHz VDD tone at INP, auto-zero phase held | 51.04 | 53.11 | 54.74 | 51.04 (ss_hot) | at least 50 | dB | extracted: sickle_core | met |
| offset_supply_ends | residual offset without mismatch at 1.62 V and 1.98 V (S3's charge followed VDD on the first cut) | 0.0111 | 0.28 at vdd=1.62; 0.242 at vdd=1.98 | 0.28 | 0.28 (tt vdd=1.62) | -1.5 to 1.5 | mV | extracted: sickle_core | met |
| phase_margin_ff_low_supply | auto-zero loop's phase margin at ff, 85 C, 1.62 V, low resistors and capacitors | 66.5 | not run at tt | 66.5 | 66.5 (ff_hot vdd=1.62) | at least 60 | deg | extracted: sickle_core | met |
| dc_gain_ff_low_supply | op-amp DC gain at ff, 85 C, 1.62 V, OUT up to 1.3 V | 67.10 | not run at tt | 67.10 | 67.10 (ff_hot vdd=1.62) | at least 66 | dB | extracted: sickle_core | met |
| x_out_capacitance | X to OUT and OUTS in the extracted core (review R8) | 2.08 | 2.08 | 2.08 | 2.08 (tt) | at most 0.4 | fF | extracted: sickle_core | missed (pending) |
| follower_error | VOUT - VIN in follower mode, VIN 0.8 to 1.0 V, without mismatch (review R15, fresh review F6) | -0.0432 | 0.0167 at vin=0.8; 0.0173 at vin=0.9; 0.0128 at vin=1.0 | 0.0712 | 0.0712 (ff_cold vin=0.8) | -2 to 2 | mV | extracted: sickle_core | met |
| azhold_read_error | ATB(VOUT) - ATB(INP) less V(OUT) - V(INP) over the same frames, azhold, 1 GOhm and 50 pF on ATB | -2.06e-06 | -7.48e-07 | 3.9e-05 | 3.9e-05 (ss_hot) | -0.05 to 0.05 | mV | extracted: sickle_core | met |
| azhold_tester_error | ATB(VOUT) - ATB(INP) less the op-amp's VOUT - INP during the INP read: the load rule's budget | 0.00931 | 0.0115 | 0.0137 | 0.0137 (ss_hot) | -0.1 to 0.1 | mV | extracted: sickle_core | met |
| mode_change_first_frame | first normal frame's held output after the last change, less the steady output, VIN 0.8 V | -0.0108 | -0.0056 at seq=1; -0.00552 at seq=2 | -0.00202 | -0.0108 (ss_cold seq=1) | -0.1 to 0.1 | mV | extracted: sickle_core | met |
| model_gain | the real-number model's gain, characterised at the corner (least-squares slope over the sfdr bench's sine) | 3.9955 | 4.0010 | 4.0035 | 3.9955 (ff_hot) | 3.976 to 4.024 | V/V | extracted: sickle_core | met |
| model_agreement_aim | the model's held outputs against the transistors', 20 steps, the plan's aim | 0.0498 | 0.0498 | 0.0498 | 0.0498 (tt) | at most 0.5 | mV | extracted: sickle_core | met |
| model_sampling_instant | the model against the transistors with VIN moved between S3's opening and S1's | 0.217 | 0.217 | 0.217 | 0.217 (tt) | at most 0.5 | mV | extracted: sickle_core | met |
| psrr_margin | input-referred supply rejection with room: no VDD-following node faces X in AMP (the cascoded pair) | 49.37 | 51.26 | 52.71 | 49.37 (ss_hot) | at least 46 | dB | extracted: sickle_core | met |
| psrr_tt_low_supply | input-referred supply rejection at tt on 1.62 V | 50.92 | 50.92 | 50.92 | 50.92 (tt vdd=1.62) | at least 46 | dB | extracted: sickle_core | met |
| dc_gain_margin | op-amp DC gain with room, the least over OUT at 0.5 V, VCM and 1.3 V | 70.74 | 78.04 | 79.88 | 70.74 (ss_hot) | at least 70 | dB | extracted: sickle_core | met |
| phase_margin_room | auto-zero loop's phase margin with room, 2 pF | 65.1 | 72.9 | 82.9 | 65.1 (ff_hot) | at least 65 | deg | extracted: sickle_core | met |
| phase_margin_amp | amplify phase's loop (gain 4, the SAR sampler's 100 Ohm and 2 pF tracking), its phase margin | 84.6 | 86.8 | 91.5 | 84.6 (ff_hot) | at least 60 | deg | extracted: sickle_core | met |
| frame_memory | held output after a full-scale frame against the same input after a mid-scale frame (output-referred), gain 4 | 0.00651 | 0.00651 | 0.0235 | 0.0235 (ss_hot) | at most 0.05 | mV | extracted: sickle_core | met |
| phase_margin_supply_ends | auto-zero loop's phase margin at 1.62 V and 1.98 V | 65.1 | 73.9 at vdd=1.62; 71.6 at vdd=1.98 | 73.9 | 65.1 (ff_hot vdd=1.98) | at least 65 | deg | extracted: sickle_core | met |
| settling_margin | settling to 0.1 % of a 0.8 V step with room | 203 | 282 | 346 | 346 (ss_hot) | at most 340 | ns | extracted: sickle_core | missed (pending) |
| gain_margin | closed-loop gain within 0.3 % of 4 | 3.9954 | 4.0005 | 4.0030 | 3.9954 (ff_hot) | 3.988 to 4.012 | V/V | extracted: sickle_core | met |
| gain_two_point | the tester's two-level gain check (VIN 0.8 and 1.0 V, two frames), the specification's gain limits | 3.9953 | 4.0005 | 4.0030 | 3.9953 (ff_hot) | 3.976 to 4.024 | V/V | extracted: sickle_core | met |
| offset_margin | residual input offset with room, each of the same 20 mismatch samples | -0.474 | 0.262 (mean of 20 samples) | 0.692 | 0.692 (ss_cold sample 1) | -1 to 1 | mV | extracted: sickle_core | met |
| noise_margin | input noise estimate (.noise in both phases with sampled kT/C), the margin step's bound; the stretch row's 150 stays the aim | 266 | 321 | 380 | 380 (ff_hot) | at most 250 | uVrms | extracted: sickle_core | missed (pending) |
| model_gain_typical | the real-number model's gain at typical | 4.0010 | 4.0010 | 4.0010 | 4.0010 (tt) | 3.976 to 4.024 | V/V | extracted: sickle_core | met |
| gain_gain2 | closed-loop gain at gain 2 (gsel 01), within 0.6 % | 1.9976 | 2.0004 | 2.0018 | 1.9976 (ff_hot g=2 tmax=1n) | 1.988 to 2.012 | V/V | extracted: sickle_core | met |
| gain_gain1 | closed-loop gain at gain 1 (gsel 10), within 0.6 % | 0.9988 | 1.0001 | 1.0009 | 0.9988 (ff_hot g=1 tmax=1n) | 0.994 to 1.006 | V/V | extracted: sickle_core | met |
| settling_gains | settling to 0.1 % of the 0.8 V output step at gains 2 and 1 | 196 | 279 at g=2 tmax=1n; 278 at g=1 tmax=1n | 344 | 344 (ss_hot g=2 tmax=1n) | at most 400 | ns | extracted: sickle_core | met |
| offset_gain2 | residual input offset at gain 2, 5 fixed-seed mismatch samples (+-1.5 mV x 4/g) | -0.42 | 0.999 at g=2 tmax=1n sample 1; 0.167 at g=2 tmax=1n sample 2; 0.66 at g=2 tmax=1n sample 3; 0.375 at g=2 tmax=1n sample 4; 0.735 at g=2 tmax=1n sample 5 | 1.38 | 1.38 (ss_cold g=2 tmax=1n sample 1) | -3 to 3 | mV | extracted: sickle_core | met |
| offset_gain1 | residual input offset at gain 1, 5 fixed-seed mismatch samples (+-1.5 mV x 4/g) | -0.908 | 1.98 at g=1 tmax=1n sample 1; 0.303 at g=1 tmax=1n sample 2; 1.29 at g=1 tmax=1n sample 3; 0.726 at g=1 tmax=1n sample 4; 1.44 at g=1 tmax=1n sample 5 | 2.75 | 2.75 (ss_cold g=1 tmax=1n sample 1) | -6 to 6 | mV | extracted: sickle_core | met |
| gain_two_point_gain1 | the tester's two-level gain check at gain 1 (two frames, VIN 0.5 and 1.3 V) | 1.0001 | 1.0001 | 1.0001 | 1.0001 (tt g=1) | 0.994 to 1.006 | V/V | extracted: sickle_core | met |
| pd_supply_current | supply current in power-down (the stage's VDD pin, from a transient) | 0.000862 | 0.00241 | 0.315 | 0.315 (ff_hot) | at most 1 | uA | extracted: sickle_core | met |
| wake_up | frames from PD's fall to the first normal frame within 0.1 mV of steady | 4 | 4 | 4 | 4 (tt) | at most 4 | frames | extracted: sickle_core | met |
| model_agreement_gains | the model's held outputs against the transistors', 20 steps, gains 2 and 1 | 0.0335 | 0.0335 at g=2; 0.0348 at g=1 | 0.0348 | 0.0348 (tt g=1) | at most 2 | mV | extracted: sickle_core | met |
| model_agreement_gains_aim | the model against the transistors at gains 2 and 1, the plan's aim | 0.0335 | 0.0335 at g=2; 0.0348 at g=1 | 0.0348 | 0.0348 (tt g=1) | at most 0.5 | mV | extracted: sickle_core | met |

Each corner, signoff/sickle.toml (a sampled row: the range over its mismatch samples; a row with `at`: each setting):

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | unit |
|---|---|---|---|---|---|---|
| offset | -0.174 to 0.518 (20 samples) | 0.0142 to 0.617 (20 samples) | 0.0953 to 0.692 (20 samples) | -0.474 to 0.323 (20 samples) | -0.33 to 0.458 (20 samples) | mV |
| offset_raw | -2.04 to 3.00 (20 samples) | -2.13 to 3.04 (20 samples) | -2.06 to 3.07 (20 samples) | -2.02 to 2.98 (20 samples) | -1.95 to 2.96 (20 samples) | mV |
| gain | 4.0005 | 4.0009 | 4.0030 | 3.9954 | 3.9964 | V/V |
| settling | 282 | 346 | 305 | 259 | 203 | ns |
| phase_margin | 72.9 | 76.9 | 82.9 | 65.1 | 68.5 | deg |
| dc_gain | 78.04 | 70.74 | 75.14 | 75.00 | 79.88 | dB |
| psrr | 51.26 | 49.37 | 51.51 | 52.44 | 52.71 | dB |
| supply_current | 430.6 | not asked | not asked | not asked | not asked | uA |
| model_agreement | 0.0498 | not asked | not asked | not asked | not asked | mV |
| startup | 7e-05 | 0.00 | 7e-05 | 0.00154 | 0.00 | mV |
| logic_bench | 0 | not asked | not asked | not asked | not asked | failures |
| flow_setup_slack | 2.16 | not asked | not asked | not asked | not asked | ns |
| flow_hold_slack | 0.141 | not asked | not asked | not asked | not asked | ns |
| flow_violations | 0 | not asked | not asked | not asked | not asked | violations |
| sfdr | 80.70 | 79.13 | 75.11 | 91.21 | 79.51 | dB |
| noise | 321 | 327 | 266 | 380 | 301 | uVrms |
| offset_edge_rate | 0.248 at tedge=100p; 0.237 at tedge=1n | 0.386 at tedge=100p; 0.38 at tedge=1n | 0.461 at tedge=100p; 0.456 at tedge=1n | 0.00939 at tedge=100p; -0.0111 at tedge=1n | 0.159 at tedge=100p; 0.132 at tedge=1n | mV |
| vcm_buffer_pm | 84.6 | 84.4 | 84.4 | 84.6 | 84.7 | deg |
| vcm_psrr | 53.11 | 51.04 | 52.82 | 53.52 | 54.74 | dB |
| offset_supply_ends | 0.28 at vdd=1.62; 0.242 at vdd=1.98 | not asked | not asked | 0.0111 at vdd=1.62; 0.015 at vdd=1.98 | 0.16 at vdd=1.62; 0.159 at vdd=1.98 | mV |
| phase_margin_ff_low_supply | not asked | not asked | not asked | 66.5 at vdd=1.62 | not asked | deg |
| dc_gain_ff_low_supply | not asked | not asked | not asked | 67.10 at vdd=1.62 | not asked | dB |
| x_out_capacitance | 2.08 | not asked | not asked | not asked | not asked | fF |
| follower_error | 0.0167 at vin=0.8; 0.0173 at vin=0.9; 0.0128 at vin=1.0 | -0.0428 at vin=0.8; -0.0386 at vin=0.9; -0.0432 at vin=1.0 | 0.0139 at vin=0.8; 0.0149 at vin=0.9; 0.0102 at vin=1.0 | 0.0272 at vin=0.8; 0.0277 at vin=0.9; 0.0216 at vin=1.0 | 0.0712 at vin=0.8; 0.0695 at vin=0.9; 0.0649 at vin=1.0 | mV |
| azhold_read_error | -7.48e-07 | 3.9e-05 | 4.23e-08 | -2.06e-06 | -1.16e-06 | mV |
| azhold_tester_error | 0.0115 | 0.0137 | 0.0111 | 0.0114 | 0.00931 | mV |
| mode_change_first_frame | -0.0056 at seq=1; -0.00552 at seq=2 | -0.00503 at seq=1; -0.00445 at seq=2 | -0.0108 at seq=1; -0.0108 at seq=2 | -0.00459 at seq=1; -0.00446 at seq=2 | -0.00204 at seq=1; -0.00202 at seq=2 | mV |
| model_gain | 4.0010 | 4.0010 | 4.0035 | 3.9955 | 3.9967 | V/V |
| model_agreement_aim | 0.0498 | not asked | not asked | not asked | not asked | mV |
| model_sampling_instant | 0.217 | not asked | not asked | not asked | not asked | mV |
| psrr_margin | 51.26 | 49.37 | 51.51 | 52.44 | 52.71 | dB |
| psrr_tt_low_supply | 50.92 at vdd=1.62 | not asked | not asked | not asked | not asked | dB |
| dc_gain_margin | 78.04 | 70.74 | 75.14 | 75.00 | 79.88 | dB |
| phase_margin_room | 72.9 | 76.9 | 82.9 | 65.1 | 68.5 | deg |
| phase_margin_amp | 86.8 | 88.0 | 91.5 | 84.6 | 85.7 | deg |
| frame_memory | 0.00651 | 0.0235 | 0.00824 | 0.0105 | 0.00748 | mV |
| phase_margin_supply_ends | 73.9 at vdd=1.62; 71.6 at vdd=1.98 | not asked | not asked | 66.5 at vdd=1.62; 65.1 at vdd=1.98 | not asked | deg |
| settling_margin | 282 | 346 | 305 | 259 | 203 | ns |
| gain_margin | 4.0005 | 4.0009 | 4.0030 | 3.9954 | 3.9964 | V/V |
| gain_two_point | 4.0005 | 4.0008 | 4.0030 | 3.9953 | 3.9961 | V/V |
| offset_margin | -0.174 to 0.518 (20 samples) | 0.0142 to 0.617 (20 samples) | 0.0953 to 0.692 (20 samples) | -0.474 to 0.323 (20 samples) | -0.33 to 0.458 (20 samples) | mV |
| noise_margin | 321 | 327 | 266 | 380 | 301 | uVrms |
| model_gain_typical | 4.0010 | not asked | not asked | not asked | not asked | V/V |
| gain_gain2 | 2.0004 at g=2 tmax=1n | 2.0004 at g=2 tmax=1n | 2.0018 at g=2 tmax=1n | 1.9976 at g=2 tmax=1n | 1.9983 at g=2 tmax=1n | V/V |
| gain_gain1 | 1.0001 at g=1 tmax=1n | 1.0001 at g=1 tmax=1n | 1.0009 at g=1 tmax=1n | 0.9988 at g=1 tmax=1n | 0.9992 at g=1 tmax=1n | V/V |
| settling_gains | 279 at g=2 tmax=1n; 278 at g=1 tmax=1n | 344 at g=2 tmax=1n; 344 at g=1 tmax=1n | 305 at g=2 tmax=1n; 304 at g=1 tmax=1n | 252 at g=2 tmax=1n; 252 at g=1 tmax=1n | 198 at g=2 tmax=1n; 196 at g=1 tmax=1n | ns |
| offset_gain2 | 0.999 at g=2 tmax=1n sample 1; 0.167 at g=2 tmax=1n sample 2; 0.66 at g=2 tmax=1n sample 3; 0.375 at g=2 tmax=1n sample 4; 0.735 at g=2 tmax=1n sample 5 | 1.20 at g=2 tmax=1n sample 1; 0.473 at g=2 tmax=1n sample 2; 0.915 at g=2 tmax=1n sample 3; 0.653 at g=2 tmax=1n sample 4; 0.978 at g=2 tmax=1n sample 5 | 1.38 at g=2 tmax=1n sample 1; 0.656 at g=2 tmax=1n sample 2; 1.10 at g=2 tmax=1n sample 3; 0.849 at g=2 tmax=1n sample 4; 1.16 at g=2 tmax=1n sample 5 | 0.547 at g=2 tmax=1n sample 1; -0.42 at g=2 tmax=1n sample 2; 0.112 at g=2 tmax=1n sample 3; -0.18 at g=2 tmax=1n sample 4; 0.238 at g=2 tmax=1n sample 5 | 0.857 at g=2 tmax=1n sample 1; -0.0971 at g=2 tmax=1n sample 2; 0.477 at g=2 tmax=1n sample 3; 0.149 at g=2 tmax=1n sample 4; 0.564 at g=2 tmax=1n sample 5 | mV |
| offset_gain1 | 1.98 at g=1 tmax=1n sample 1; 0.303 at g=1 tmax=1n sample 2; 1.29 at g=1 tmax=1n sample 3; 0.726 at g=1 tmax=1n sample 4; 1.44 at g=1 tmax=1n sample 5 | 2.38 at g=1 tmax=1n sample 1; 0.922 at g=1 tmax=1n sample 2; 1.80 at g=1 tmax=1n sample 3; 1.28 at g=1 tmax=1n sample 4; 1.93 at g=1 tmax=1n sample 5 | 2.75 at g=1 tmax=1n sample 1; 1.31 at g=1 tmax=1n sample 2; 2.19 at g=1 tmax=1n sample 3; 1.69 at g=1 tmax=1n sample 4; 2.33 at g=1 tmax=1n sample 5 | 1.02 at g=1 tmax=1n sample 1; -0.908 at g=1 tmax=1n sample 2; 0.215 at g=1 tmax=1n sample 3; -0.426 at g=1 tmax=1n sample 4; 0.407 at g=1 tmax=1n sample 5 | 1.67 at g=1 tmax=1n sample 1; -0.241 at g=1 tmax=1n sample 2; 0.877 at g=1 tmax=1n sample 3; 0.259 at g=1 tmax=1n sample 4; 1.09 at g=1 tmax=1n sample 5 | mV |
| gain_two_point_gain1 | 1.0001 at g=1 | not asked | not asked | not asked | not asked | V/V |
| pd_supply_current | 0.00241 | 0.00872 | 0.000862 | 0.315 | 0.00122 | uA |
| wake_up | 4 | 4 | 4 | 4 | 4 | frames |
| model_agreement_gains | 0.0335 at g=2; 0.0348 at g=1 | not asked | not asked | not asked | not asked | mV |
| model_agreement_gains_aim | 0.0335 at g=2; 0.0348 at g=1 | not asked | not asked | not asked | not asked | mV |

The run's other checks, signoff/sickle.toml:

| check | status | what the report says |
|---|---|---|
| lock: files | pass | 0 of 1 locked files are missing or changed |
| lock: limits | pass | 0 locked limits files of this name are not included |
| faults: idle_plate_on_vin | pass | caught by spec:gain_two_point_gain1: 1.62625 V/V (at least 0.994, at most 1.006) at tt g=1 |
| faults: model_unfitted | pass | caught by spec:model_agreement_aim: 1.04602 mV (at most 0.5) at tt |
| faults: gsel_no_boundary | pass | caught by spec:logic_bench: 2813 failures (at most 0) at tt |
| faults: s3_dummy_on_main_drive | pass | caught by spec:offset_supply_ends: -30.0025 mV (at least -1.5, at most 1.5) at ff_hot vdd=1.62; 6 values from -30.003 to -19.341, 6 outside |
| faults: no_nonoverlap | pass | caught by spec:logic_bench: 760 failures (at most 0) at tt |
| faults: cf_without_cxo_model | pass | caught by spec:model_gain_typical: 3.96215 V/V (at least 3.976, at most 4.024) at tt |
| faults: s3_well_on_vdd | pass | caught by spec:psrr_tt_low_supply: 44.4694 dB (at least 46) at tt vdd=1.62 |
| faults: cf_without_cxo_gain | pass | caught by spec:gain_two_point: 3.9562 V/V (at least 3.976, at most 4.024) at ff_hot; 5 values from 3.9562 to 3.9644, 5 outside |

Not applicable in this configuration: logic, liberty, arcs, reference, rebuilt, goals.

**signoff/sickle_op.toml**: SIGNOFF OPEN, CI run at 3b0af64; run folder build/signoff/sickle_op.

| row | what it is | min | typical (tt) | max | worst (where) | limit | unit | netlist | state |
|---|---|---|---|---|---|---|---|---|---|
| s3_on_resistance | S3's on-resistance at VCM, the pole inside the auto-zero loop (review R1) | 536 | 607 | 656 | 656 (ss_hot) | at most 700 | Ohm | schematic | met |
| opamp_headroom | least \|Vds\| - \|Vdsat\| of the op-amp's saturated devices, OUT at 0.5 V and 1.3 V (review R3, R4) | 100.87 | 127.01 | 142.09 | 100.87 (ss_cold) | at least 100 | mV | schematic | met |
| vcm_headroom | least \|Vds\| - \|Vdsat\| of the VCM buffer's saturated devices | 77.37 | 112.58 | 144.01 | 77.37 (ss_cold) | at least 50 | mV | schematic | met |
| follower_headroom | least \|Vds\| - \|Vdsat\| of the op-amp's saturated devices in follower mode, VIN 0.8 and 1.0 V | 46.22 | 67.38 | 87.07 | 46.22 (ss_hot) | at least 20 | mV | schematic | met |
| systematic_offset_rule | Vsg3 - Vsg6 with OUT at VCM, auto-zero phase | -8.67 | 2.10 | 13.86 | 13.86 (ff_cold) | -20 to 20 | mV | schematic | met |
| gain_schematic | closed-loop gain of the stage on its schematic | 4.0355 | 4.0355 | 4.0355 | 4.0355 (tt) | 3.988 to 4.012 | V/V | schematic | missed (pending) |

Each corner, signoff/sickle_op.toml (a sampled row: the range over its mismatch samples; a row with `at`: each setting):

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | unit |
|---|---|---|---|---|---|---|
| s3_on_resistance | 607 | 656 | 575 | 641 | 536 | Ohm |
| opamp_headroom | 127.01 | 122.28 | 100.87 | 142.09 | 106.67 | mV |
| vcm_headroom | 112.58 | 110.36 | 77.37 | 144.01 | 110.38 | mV |
| follower_headroom | 67.38 | 46.22 | 54.96 | 79.06 | 87.07 | mV |
| systematic_offset_rule | 2.10 | -8.67 | 0.521 | 3.37 | 13.86 | mV |
| gain_schematic | 4.0355 | not asked | not asked | not asked | not asked | V/V |

The run's other checks, signoff/sickle_op.toml:

| check | status | what the report says |
|---|---|---|
| lock: files | pass | 0 of 1 locked files are missing or changed |

Not applicable in this configuration: logic, liberty, arcs, reference, rebuilt, goals, faults.

**signoff/sickle_core.toml**: SIGNOFF PASS, CI run at 3b0af64; run folder build/signoff/sickle_core.

| row | what it is | min | typical (tt) | max | worst (where) | limit | unit | netlist | state |
|---|---|---|---|---|---|---|---|---|---|
| core_phase_margin | auto-zero loop of the extracted core, unity feedback through S3, fixed 2 pF on OUT | 63.7 | 72.1 | 74.3 | 63.7 (ff_hot) | at least 60 | deg | extracted: sickle_core | met |

Each corner, signoff/sickle_core.toml (a sampled row: the range over its mismatch samples; a row with `at`: each setting):

| row | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| core_phase_margin | 72.1 | 74.3 | 63.7 | deg |

The run's other checks, signoff/sickle_core.toml:

| check | status | what the report says |
|---|---|---|
| lock: files | pass | 0 of 1 locked files are missing or changed |
| drc: sickle_core | pass | no violation |
| lvs: sickle_core | pass | 93 devices and 14 ports match |
| pex: sickle_core | pass | 1636 fF and 0 resistors of wiring in build/signoff/sickle_core/netlists/sickle_core.spice |
| spec: corners | pass | tt, ss_cold, ff_hot |
| faults: pair_drain_on_n1 | pass | caught by lvs:sickle_core: nfet_01v8_lvt: 13 in the layout, 12 in the schematic (parallel ones as one); in the layout, port VSS also has 1 nfet_01v8_lvt ... |

Not applicable in this configuration: lef, rebuilt, goals.

**signoff/sickle_cross.toml**: SIGNOFF PASS, CI run at 3b0af64; run folder build/signoff/sickle_cross.

| row | what it is | min | typical (tt) | max | worst (where) | limit | unit | netlist | state |
|---|---|---|---|---|---|---|---|---|---|
| psrr_crossing | input-referred supply rejection at the passive crossings (39.3 dB at ss, -40 C, low R and C before the cascoded pair) | 51.31 | not run at tt | 52.37 | 51.31 (ff_hot_highrc) | at least 46 | dB | extracted: sickle_core | met |
| phase_margin_crossing | auto-zero loop's phase margin at the passive crossings | 72.2 | not run at tt | 74.8 | 72.2 (ff_hot_highrc) | at least 65 | deg | extracted: sickle_core | met |
| dc_gain_crossing | op-amp DC gain at the passive crossings, OUT 0.5 V to 1.3 V | 75.00 | not run at tt | 75.40 | 75.00 (ff_hot_highrc) | at least 70 | dB | extracted: sickle_core | met |

Each corner, signoff/sickle_cross.toml (a sampled row: the range over its mismatch samples; a row with `at`: each setting):

| row | ss_cold_lowrc | ff_hot_highrc | unit |
|---|---|---|---|
| psrr_crossing | 52.37 | 51.31 | dB |
| phase_margin_crossing | 74.8 | 72.2 | deg |
| dc_gain_crossing | 75.40 | 75.00 | dB |

The run's other checks, signoff/sickle_cross.toml:

| check | status | what the report says |
|---|---|---|
| lock: files | pass | 0 of 1 locked files are missing or changed |

Not applicable in this configuration: logic, liberty, arcs, reference, rebuilt, goals, faults.

<!-- datasheet.py rows end -->

### 6.1 Residual offset over 100 mismatch samples (`make mc`)

CI runs 20 fixed-seed samples a corner; `make mc` runs the same offset bench
over 100 fixed-seed samples a corner (the first 20 are CI's), outside CI,
with the extracted core, on the circuit of this release (the run at commit
54ccca4, 2026-12-25; the cells, the layout and the offset bench have not
changed since, and the sequencer's normal frame is the same; its summary is
recorded in doc/offset_mc.md). Residual offset, mV:

| corner | CI: mean | CI: sigma | CI: worst | mc: mean | mc: sigma | mc: worst | mc: outside +-1.5 mV |
|---|---|---|---|---|---|---|---|
| tt | +0.303 | 0.149 | +0.596 | +0.262 | 0.180 | +0.773 | 0 of 100 |
| ss_hot | +0.460 | 0.133 | +0.719 | +0.424 | 0.159 | +0.877 | 0 of 100 |
| ss_cold | +0.515 | 0.130 | +0.769 | +0.478 | 0.157 | +0.928 | 0 of 100 |
| ff_hot | +0.077 | 0.169 | -0.181 / +0.409 | +0.029 | 0.204 | -0.500 / +0.613 | 0 of 100 |
| ff_cold | +0.229 | 0.169 | -0.016 / +0.561 | +0.181 | 0.205 | -0.347 / +0.767 | 0 of 100 |

The raw offset over the 100 samples spans -2.94 to +4.14 mV (sigma 1.27 to
1.41 mV by corner). The worst residual, +0.93 mV at ss_cold, lies 2.9 sigma
above that corner's mean; the limit, 1.5 mV, lies 6.5 sigma above it.

## 7. Main curves

Each curve is made by scripts/datasheet.py from the waveform files of the
run named in its caption, read as the benches' own post scripts read them
(scripts/sickle_meas.py); the gain, settling time and PSRR that the curves
show are checked against the run's values.csv (the script warns of any
difference). Each corner has one colour in every plot: tt
black, ss_hot red, ss_cold blue, ff_hot orange, ff_cold green.

<!-- datasheet.py curves begin: generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64); edit the script or rerun it, not these lines -->

*Generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64).*

![Gain error over VIN](plots/gain_error.png)

*Figure 1. Gain error over VIN.* Held output of each frame of the gain bench (VIN 0.80, 1.00, 0.85, 0.95, 0.90 V, one a frame) less a line of slope 4 through the fitted output at VIN = VREF, so that what is left is the gain error (a slope) and the nonlinearity; the dashed lines are the gain row's limits. Fitted gain tt 4.0005, ss_hot 4.0009, ss_cold 4.0030, ff_hot 3.9954, ff_cold 3.9964. Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold; netlist extracted: sickle_core. Made by scripts/datasheet.py from build/signoff/sickle (CI run at 3b0af64); 17 kB.

![Settling of the 0.8 V output step](plots/settling.png)

*Figure 2. Settling of the 0.8 V output step.* Output error against its final value (the next frame's output for the same input) from AMP's rise, both directions; the settling time is the last exit from the 0.8 mV band: tt 282 ns, ss_hot 346 ns, ss_cold 305 ns, ff_hot 259 ns, ff_cold 203 ns (worse direction). The sampler holds 406 ns after AMP's rise. Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold; netlist extracted: sickle_core. Made by scripts/datasheet.py from build/signoff/sickle (CI run at 3b0af64); 28 kB.

![Auto-zero loop gain and phase](plots/loop.png)

*Figure 3. Auto-zero loop gain and phase.* Loop gain of the auto-zero loop through S3 (Tian's probe between OUT and OUTS), AZ held, 2 pF on OUT, OUT at VCM; phase margin and unity-gain frequency tt 75.5 deg at 19.2 MHz, ss_hot 80.0 deg at 15.5 MHz, ss_cold 85.8 deg at 31.6 MHz, ff_hot 66.8 deg at 17.9 MHz, ff_cold 71.3 deg at 25.3 MHz. The phase_margin row takes the least of three placements of OUT (0.5 V, VCM, 1.3 V). Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold; netlist extracted: sickle_core. Made by scripts/datasheet.py from build/signoff/sickle (CI run at 3b0af64); 17 kB.

![Supply rejection at 100 kHz](plots/psrr.png)

*Figure 4. Supply rejection at 100 kHz.* Left: the psrr row at each corner against its 40 dB limit. Right: the held outputs (one a frame, the first two frames dropped) with 50 mVpp at 100 kHz on VDD through 10 Ohm, VIN = VREF, and the fitted 100 kHz part; PSRR = 20 log (VDD's ripple at the pin / (that part / 4)). Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold; netlist extracted: sickle_core. Made by scripts/datasheet.py from build/signoff/sickle (CI run at 3b0af64); 20 kB.

![Residual and raw offset over mismatch](plots/offset.png)

*Figure 5. Residual and raw offset over mismatch.* Filled: the residual input offset after auto-zero (held VOUT - VREF)/4; hollow: the op-amp's raw offset (VOUT - INP in AZ, printed beside), each fixed-seed mismatch sample at each corner, VIN = VREF; dashed: the offset row's limits. Corners: tt, ss_hot, ss_cold, ff_hot, ff_cold; netlist extracted: sickle_core. Made by scripts/datasheet.py from build/signoff/sickle (CI run at 3b0af64); 11 kB.

<!-- datasheet.py curves end -->

![The drawn core](sickle_core_layout.png)

*The drawn core.* Written by `make layout` (layout/sickle_core.py, with
klayout.db), not by scripts/datasheet.py. 344.3 x 77.0 um (26,526 um^2 in
the CI run at 8bcee67): from the left, the bias (resistor string, filter
and decoupling gates, the folded-cascode buffer, each power-down pull
beside the device whose node it pulls), the PD inverter, the FOL
inverter, SP's two halves, S3 in its own n-well (VW) with its well switch and the well's
3.4 pF gate under it, the input pair in common centroid (ABBA over BAAB,
dummy fingers at the row ends, a guard ring) with its cascodes beside it
in common centroid too, the tail and the cascode bias, the mirror
interdigitated (ABBAABBA over BAABBAAB), the output stage with the nulling
resistor's replica, and Cc. Magic DRC and netgen LVS are
clean in that run (section 6, signoff/sickle_core.toml).

## 8. Real-number model (model/sickle_model.sv)

For your chip-level simulation, model/sickle_model.sv is a real-number
SystemVerilog model of the stage with its SAR sampler, frame by frame on
the phases that rtl/sickle_seq.sv makes. Its ports are the stage's (VDD,
VREF and VIN as `real`; AZ, AZE, AMP, SMP, FOL, TE[3:1], PD, AZG[3:1],
RFG[3:1]) and its outputs
are VOUT, the sampler's held value, and ATB with a flag that a test-bus
gate is closed. It runs in Icarus (`iverilog -g2012`) and needs
`+sickle_params=FILE`.

What it does, in its own terms:

| phase | VOUT moves towards |
|---|---|
| AZ (AZE high) | vcm + vos_raw; in follower mode VIN + vos_raw |
| AMP, gain 4 | VREF + gain (d + vos + psr_az (VDD_az - vdd0) + psr_amp (VDD - VDD_az)) + a2 d^2 + a3 d^3, with d = VIN - VREF and VDD_az the supply as S3 opened (bottom-plate sampling fixes the charge on X then) |
| AMP, gains 2 and 1 | VREF + gain_g (d + vos_g), g = 2 or 1 |
| between | holds |
| power-down (PD high) | VREF, at once and throughout |

Each move slews at `sr` until it is `sr x tau` from its target, then closes
with time constant `tau`; AMP's move starts `vstart` of the way from the AZ
level to the sampler's last held value (the sampler's 2 pF sharing charge
with OUT). The sampler follows VOUT while SMP is high; at its fall in AMP it
holds the AMP target itself. The transfer's terms are fitted to the
transistors' held outputs, which already carry the stage's settling at the
hold; a single time constant, read from the tail between 10 and 0.3 mV,
would put the hold's residual anywhere within a factor of ten, so it only
shapes VOUT before the hold. In the held modes the sampler holds VOUT. TE1
puts VOUT on ATB, TE2 NB, TE3 INP. VIN is taken as S3 opens (AZE falls),
where bottom-plate sampling fixes the charge on X.

The model reads each gain group's plate from its own lines: VIN while AZGk
is high, VREF while RFGk is high, held otherwise. The gain of a frame is the
number of units whose plate was on VIN as S3 opened, and d is the plates'
move from that instant to now, summed over the units and divided by that
number (charge conservation on X): with every plate back on VREF it is
VIN - VREF, and a plate left off VREF in AMP shows in it. In power-down VOUT
is VREF, and NB and INP on the bus read 0 V. When PD falls the model moves from
VREF to the AZ level as any move does; it has no wake-up dynamics of the
bias: the sequencer's three wake frames hold the stage in azhold while the
bias wakes (section 4.6), and a generator slower than 0.25 us is not
modelled.

Its parameters are never typed in: scripts/model_char.py writes the file
from one transistor transient of the stage (the drawn core extracted, the
other cells from their schematics) at the corner you name. It runs
thirteen VIN levels (0.801 to 0.999 V) for the gain, offset and the
quadratic and cubic terms (their standard errors are written beside them),
reads the raw offset, VCM and NB in AZ and the slew rate and time constant
from the output's fall to 0.5 V and its rise to 1.3 V, and fits the supply
terms on the specification's tone (25 mV at 100 kHz). gain_g and vos_g at
gains 2 and 1 come from one more characterising transient at that gain,
when a bench asks for it: the gain pins at that setting from reset, five
VIN levels moved 4/g as far from VREF (VOUT 0.5 to 1.3 V), and the
least-squares line through the held outputs. At gains 2 and 1 the model
therefore has no supply terms and no quadratic or cubic term. A file
without them (a characterisation at gain 4 only) stops the simulation at
the first frame at gain 2 or 1, naming the missing parameter. Every bench
that runs the model characterises first, in its own run folder; you can do the
same with `signoff sim signoff/sickle.toml sfdr --corner CORNER` and take
sickle_model.params from the run folder.

What it is good for, and what it is not:

- The agree bench runs the model and the transistor stage on 20 input
  steps over VIN 0.8 to 1.0 V (none of them a characterisation level): the
  largest difference of the held outputs is the row model_agreement, limit
  2 mV, and the project's row model_agreement_aim holds it to the plan's
  0.5 mV (a model on the ideal transfer, gain 4 and no offset, reads about
  1.5 mV: a planted fault shows the aim row refuses it). Two frames more
  move VIN between S3's opening and S1's (row model_sampling_instant). At
  gains 2 and 1 it runs the same steps moved 4/g as far from VREF, with the
  gain pins at that setting in both the model and the transistor stage:
  rows model_agreement_gains (limit 2 mV) and model_agreement_gains_aim
  (0.5 mV), 0.034 mV at gain 2 and 0.035 mV at gain 1 in the CI run.
- Its supply terms hold the stage's answer at 100 kHz only: they are the
  in-phase and quadrature parts of that answer, not two mechanisms measured
  apart. A slow VDD ramp inside AMP gave ten times less and of the other
  sign (notes/failures.md, entry 22). Other frequencies are not
  characterised.
- It has no noise, no mismatch (one characterisation is one netlist), no
  leakage droop over a held frame longer than the benches', and in follower
  mode no finite-gain or common-mode term (VOUT = VIN + vos_raw).
- The sfdr bench drives it with a coherent 0.8 Vpp output sine (67 periods
  in 1024 frames) and reports the SFDR (stretch row sfdr, limit 66 dB) and
  the model's own gain, offset and INL from the same run (row model_gain
  holds its gain to the specification's 3.976 to 4.024 at every corner).
  The quadratic and cubic terms sit near the fit's own noise (a few uV of
  harmonic at tt), so sfdr_db is a bound: the SFDR with both terms moved
  two standard errors away from zero; sfdr_fit_db, with the fitted terms,
  is printed beside it.
- The agree bench runs at typical only, and with VDD flat: the supply
  terms, the held modes (power-down too), the gain changes and the test bus
  are checked by the logic bench against the model's own equations, not
  against transistors.

## 9. The sequencer's modes and the test bus

| mode[1:0] | mode | phases | INP | VOUT | use |
|---|---|---|---|---|---|
| 00 | normal | framed AZ / AMP (4.1) | VCM | VREF + g (VIN - VREF) at SMP's fall | the product |
| 01 | azhold | AZ, AZE held (4.2) | VCM | VCM + Vos | raw offset: ATB(VOUT) - ATB(INP) |
| 10 | follower | AZ, AZE held, FOL high | VIN | VIN + Vos | the op-amp and the input path over VIN 0.8 to 1.0 V, at every gain |
| 11 | power-down | AZ, AZE, AMP held high, PD high, every group idle (4.2) | 0 V | VREF | low current; VOUT parked at VREF |

| gsel[1:0] | gain g | active groups | VIN |
|---|---|---|---|
| 00 | 4 | 1, 2, 3 (units 1 to 4) | 0.8 to 1.0 V |
| 01 | 2 | 1, 2 (units 1, 2) | 0.7 to 1.1 V |
| 10 | 1 | 1 (unit 1) | 0.5 to 1.3 V |
| 11 | 4 | as 00 | 0.8 to 1.0 V |

| tsel[1:0] | gate closed | ATB carries |
|---|---|---|
| 00 | none | nothing (open) |
| 01 | TE1 | VOUT |
| 10 | TE2 | NB, the NFET bias gate |
| 11 | TE3 | INP, the op-amp's non-inverting input |

- The mode and the gain are taken only at a frame boundary, after their
  synchroniser, as one word (sections 4.3 and 4.5). Reset gives azhold at
  gain 4 with the bus open (section 4.4).
- **Write both bits of a code in one write.** With power-down on code 11, a
  change between 01 and 10 written bit by bit passes through 11 or 00. The
  synchroniser keeps two bits that move together from acting as a third
  code, but a code that your pins hold for two clocks or more at a
  boundary is taken like any other: 11 there is a power-down, with its
  three wake frames after it (design review, case P11). The same holds for
  gsel, and for a change of mode and gain: written at once, it acts in one
  frame.
- **Power-down** (mode 11): PD turns off the op-amp, the bias and the VCM
  buffer; S4 and S5 park VOUT at VREF, every group's S2 holds its plate on
  VREF (VIN unloaded), and your ADC goes on converting VREF. Leaving it, the
  sequencer gives three azhold frames before the mode you asked for
  (section 4.6). A reset is no way out of power-down: it releases straight
  into the pins' mode, without the wake frames (section 4.4, design review,
  case P3).
- **The gains** use 4, 2 or 1 of the input units. The idle groups' plates
  sit on VREF through the whole frame: they hold no charge, load neither VIN
  nor the gain, and switch only at a change of gain (section 4.5). In the
  held modes the groups keep the gain's roles; in power-down every group is
  idle. Follower mode does not depend on gsel (VOUT = VIN + Vos at every
  gain), and is checked over VIN 0.8 to 1.0 V only (section 11).
- The bus gates close in the held modes only (azhold, follower and
  power-down): in normal mode every gate stays open whatever tsel says, so
  the bus and your tester's load never hang on VOUT while your sampler takes
  it. Select the mode first; the gate closes at the held frame's first
  clock, or 3 to 4 clocks after tsel moves. In power-down the bus works: a
  tester reads VOUT = VREF, NB = 0 V and INP = 0 V.
- tsel passes its own two-flop synchroniser and acts at any clock. Every
  change opens all three gates for one clock before the new one closes
  (break before make on the bus).
- The logic bench (row logic_bench) checks all of this in Icarus around the
  model: every change between two of the four modes, tsel's codes in each,
  changes of gain (alone, with the mode, and bit by bit), the groups' lines
  and their break clock, resets in the middle of frames, in power-down and
  in the wake frames, failing on any unknown output.

## 10. Production test

### 10.1 Set-up

Power the stage as in section 5 (the test may also run at 1.62 and 1.98 V).
Force VIN and VREF from sources whose values you measure at the pins, run the
16 MHz clock, and release rst_n after three clocks or more. Read VOUT with
the channel's own SAR ADC (its codes, converted to volts with the ADC's own
gain and offset from its test); read ATB with a DC voltmeter. In normal mode
the bus gates stay open whatever tsel says (section 9): read normal mode
through the ADC only.

### 10.2 Gain and offset (normal mode, two input levels)

1. mode = 00, gsel = 00 (gain 4), tsel = 00.
2. VIN = VIN1 = 0.8 V. Let three frames pass, then average the ADC's reading
   of VOUT over N = 128 frames: V1.
3. VIN = VIN2 = 1.0 V; the same: V2.
4. Compute, with VREF as measured at its pin:

       G   = (V2 - V1) / (VIN2 - VIN1)
       Vos = ((V1 + V2)/2 - VREF) / G - ((VIN1 + VIN2)/2 - VREF)

   Vos is the residual input offset as the offset row defines it ((held
   VOUT - VREF)/4 at VIN = VREF) and G the gain as the gain row fits it, over
   the same input range (VOUT 0.5 to 1.3 V).

Three frames: the gain bench takes each level in the frame after the input
moves, and the startup row shows the offset steady by the third frame after
release. 128 frames: the noise estimate gives at most 380 uVrms
input-referred in one held sample (ff_hot, CI run at 8bcee67), so one level
reads to about 34 uV rms (if the frames' noise is independent, which the
estimate's low-frequency part is not quite); section 10.5 turns this into
guard bands. The test takes about 0.3 ms.

**At gains 2 and 1.** Repeat steps 2 to 4 at gsel = 01 (gain 2) and
gsel = 10 (gain 1), with VIN1 and VIN2 = VREF -+ 0.4/g: 0.7 and 1.1 V at
gain 2, 0.5 and 1.3 V at gain 1, so that VOUT is 0.5 and 1.3 V again. The
gain pins act at the first or second boundary after you write them
(section 4.5): let five frames pass after the write before the first
reading. In step 4, Vos is then the residual input offset at that gain,
(held VOUT - VREF)/g at VIN = VREF, as the rows offset_gain2 and
offset_gain1 define it; their limits, +-1.5 mV x 4/g (+-3 mV at gain 2,
+-6 mV at gain 1), hold the specification's offset at the output. G is
checked against the rows gain_gain2 (1.988 to 2.012) and gain_gain1
(0.994 to 1.006). The row gain_two_point_gain1 runs this check at gain 1 at
tt in its shortest form, one frame at each level with VIN moving in the
first frame's AMP: 1.0001 at tt in the CI run.

### 10.3 Raw offset in azhold, through the test bus

1. mode = 01. The stage is held in auto-zero from the next frame boundary
   (section 4.3): VOUT = VCM + Vos_raw.
2. tsel = 01 (ATB = VOUT). Wait for the bus to settle, then read ATB:
   V_A.
3. tsel = 11 (ATB = INP). Wait, then read ATB: V_B.
4. Vos_raw = V_A - V_B.

Read VOUT first: the op-amp charges the bus from 0 V, and INP then moves it
only by the offset. The other order charges the bus through INP's
9 to 13 kOhm, which is slower.

**The load rule.** INP is VCM, the output of the VCM buffer, and its DC
output resistance is 9.3 to 12.5 kOhm over the corners (headroom bench,
rout_inp_ohm, schematic; the run of section 6). A load that draws I from
INP moves it by I times that resistance, and the shift reads as offset.
Your meter and everything on the bus must draw **under about 8 nA** from
INP (a DC input resistance **above about 150 MOhm** at VCM up to 1.12 V):
then INP moves by less than 0.1 mV. Read VOUT and INP with the same meter
and range, so its own offset cancels in V_A - V_B.

**What the azhold bench shows** with a 1 GOhm meter beside 50 pF of bus and
probe on ATB, through the test mux, at every corner (rows
azhold_read_error and azhold_tester_error, section 6): the bus reads
V(OUT) - V(INP) to better than 1 uV, and the whole procedure reads the
op-amp's own offset to within +9 to +11 uV (INP sags by that under the
meter while it is read). The bus settles to 10 uV within 2.5 us of TE1
closing and 3.8 us of TE3 closing (the slowest corner, ss_hot). Wait
100 us after each tsel change and average over a whole number of frames:
a wide margin.

### 10.4 Follower check (mode 10)

1. mode = 10: from the next frame boundary (section 4.3) FOL is high, SP
   puts VIN on INP, and VOUT = VIN + Vos.
2. For VIN = 0.8, 0.9 and 1.0 V, read VOUT (the ADC, or ATB with tsel = 01
   and the load rule above): V_k.
3. Check V_k - VIN_k against the limit of section 10.5, and that V_k follows
   VIN_k with a slope of about 1.

The check shows that the op-amp drives VOUT over its range in unity
feedback and that INP reaches VIN through SP. The follower bench (row
follower_error, without mismatch; section 6, CI run at 3b0af64) gives
VOUT - VIN of -0.043 to +0.071 mV over the corners and the three inputs,
with the follower's own part under 0.1 mV. The tail keeps at least 40 mV
of drain margin at VIN = 0.8 V (headroom bench, row follower_headroom).
Leaving follower mode for normal, the sequencer puts one azhold frame
between (section 4.3).

### 10.5 The limits a tester applies

How each limit is derived from the rows:

- **Residual offset and gain** (rows offset and gain): the row's limit,
  tightened on each side by a guard band of three standard deviations of
  the measurement (K = 3), so that a part read inside the test limit is
  inside the row's limit despite the reading's noise. With n the input
  noise of one held sample (the noise row's worst corner, an estimate) and
  N frames averaged at each level, one level reads to s = n / sqrt(N); the
  offset (the mean of two levels) to s / sqrt(2); the gain to
  4 sqrt(2) s / (VIN2 - VIN1), at the output over the input step. Your
  tester's own accuracy (its VIN and VREF sources, the ADC's calibration)
  adds to each guard band.
- **Raw offset** (row offset_raw): the row has no limit; it is printed
  beside the residual. The test limit is a screen for gross defects (a
  broken input pair, a stuck switch), not a specification: the mean of the
  run's mismatch samples plus and minus 4.5 standard deviations, rounded
  outward to 0.1 mV.
- **Follower** (row follower_error, without mismatch): the raw-offset
  screen, widened by 0.1 mV each side for the follower's own part (INP's
  level from VCM to VIN and the finite gain, under 0.1 mV beside the raw
  offset in the follower and azhold benches). That part was simulated
  without mismatch only: its spread with mismatch (the pair's random
  common-mode rejection over INP's 0.17 to 0.32 V move) is not simulated,
  and the screen's 4.5 standard deviations are what cover it.
- **Supply current** (row supply_current): the row's limit, at tt only.
- **Gain and offset at gains 2 and 1** (rows gain_gain2, gain_gain1,
  offset_gain2, offset_gain1; section 10.2): the rows' limits, with the
  guard bands the table gives. The noise row is simulated at gain 4 only
  (section 11).
- **Power-down current** (row pd_supply_current; section 10.6): the row's
  limit, 1 uA, less the meter's accuracy; the row runs at every corner.
- **Wake-up** (row wake_up): not a limit the tester reads, but the frames it
  discards after power-down (section 10.6).

The table (10.5) is generated by scripts/datasheet.py from the same run
folders as section 6; do not edit it by hand:

<!-- datasheet.py tester begin: generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64); edit the script or rerun it, not these lines -->

*Generated by scripts/datasheet.py from build/signoff/sickle, build/signoff/sickle_op, build/signoff/sickle_core, build/signoff/sickle_cross (CI run at 3b0af64).*

Inputs, from CI run at 3b0af64: input noise of one held sample at most 380 uVrms (the noise row's worst corner, an estimate); 128 frames averaged at each input level, so one level reads to 34 uV rms input-referred; guard band 3 of those standard deviations. The tester's own accuracy (its source for VIN and VREF, and the readout's gain and offset) adds to each guard band and is not in these figures.

| test | row and its limit | the run's range | guard band | limit the tester applies |
|---|---|---|---|---|
| residual offset, normal mode, from VIN = 0.8 and 1.0 V | offset, -1.5 to 1.5 mV | -0.474 to 0.692 mV (100 sample runs over the five corners) | 71 uV | -1.43 to 1.43 mV |
| gain, the same two readings | gain, 3.976 to 4.024 | 3.9954 to 4.0030 | 0.0029 | 3.9789 to 4.0211 |
| raw offset, azhold, ATB(VOUT) - ATB(INP) | offset_raw, none (printed) | -2.13 to 3.07 mV, mean 0.25, standard deviation 1.37 (100 sample runs over the five corners) | a screen, not a specification: mean +- 4.5 standard deviations | -5.9 to 6.4 mV |
| follower, mode 10, VOUT - VIN at VIN = 0.8, 0.9, 1.0 V | follower_error, -2 to 2 mV (without mismatch) | -0.0432 to 0.0712 mV | the raw-offset screen, widened by 0.1 mV each side for the follower's own part (INP from VCM to VIN, finite gain: under 0.1 mV without mismatch, follower against azhold bench) | -6.0 to 6.5 mV |
| residual offset at gain 2, VIN = VREF -+ 0.2 V | offset_gain2, -3 to 3 mV | -0.42 to 1.38 mV (25 sample runs) | 143 uV | -2.86 to 2.86 mV |
| gain at gain 2, the same two readings | gain_gain2, 1.988 to 2.012 | 1.9976 to 2.0018 | 0.0014 | 1.9894 to 2.0106 |
| residual offset at gain 1, VIN = VREF -+ 0.4 V | offset_gain1, -6 to 6 mV | -0.908 to 2.75 mV (25 sample runs) | 285 uV | -5.71 to 5.71 mV |
| gain at gain 1, the same two readings | gain_gain1, 0.994 to 1.006 | 0.9988 to 1.0009 | 0.0007 | 0.9947 to 1.0053 |
| supply current in power-down, mode 11, the bias generator off | pd_supply_current, at most 1 uA | 0.000862 to 0.315 uA | the meter's accuracy | at most 1 uA less the meter's accuracy |
| supply current, normal mode | supply_current, at most 650 uA (tt) | 430.6 uA at tt only | the meter's accuracy | at most 650 uA less the meter's accuracy |

<!-- datasheet.py tester end -->

### 10.6 Power-down current and the wake check

1. After section 10.2 at gain 4 (V1 read at VIN1 = 0.8 V), write mode = 11,
   both bits in one write. PD rises at the first or second boundary after
   the write (section 4.6).
2. Wait at least three frames after PD's rise (five after the write), with
   your bias generator off (it follows PD). Read the current into the
   stage's VDD pin: at most 1 uA (row pd_supply_current), less your meter's
   accuracy. The row's figure is the stage's own current; a generator that
   shares the pin adds its own off current.
3. Optionally, with tsel = 10 and then 11, read NB and INP on the bus:
   0 V each; tsel = 01 reads VOUT = VREF (section 9).
4. Write mode = 00 (the bus gates open at the boundary that takes it). PD
   falls at the first or second boundary after the write; the sequencer
   gives three azhold frames, then normal frames.
5. Discard the first four frames after PD's fall (counting the pins'
   latency: the frame of the write and the five after it), then read V1
   again as in section 10.2, step 2: it should agree with the reading
   before power-down within the reading's noise.

The current across the corners in the CI run is 0.0009 uA (ss_cold) to
0.315 uA (ff_hot: M6, the op-amp's output device, off but leaking into
VOUT at VREF); 0.0024 uA at tt. The
fourth frame after PD's fall, the first normal one, is the one the row
wake_up holds within 0.1 mV of steady at every corner (section 4.6);
discarding it too leaves the reading clear of the wake-up.

## 11. What is estimated and what is not covered

**Estimated.** The input-noise row is an estimate, and a stretch row: .noise
in each phase with the sources present in both phases weighted by their two
samples 500 ns apart (README, "Noise estimate", with its breakdown by
source). It gives 266 to 380 uVrms (the run of section 6) against the
stretch bound of 150 uVrms and the margin step's 250 uVrms: missed. Its
main parts are the op-amp's noise sampled in AZ (the sink M7 and the pair)
and the VCM buffer's noise on INP (notes/failures.md, entries 18 and 32).
A transient at tt with the leading generators as seeded sources checks the
estimate's method (`make tnoise`, doc/tnoise.md). A design that meets the
row is on a branch, not yet on this stage (README, "The noise step, not
landed").
The tester's guard bands in 10.5 lean on it.

**Not met** (signoff/pending and notes/failures.md; figures from the run of
section 6 unless named):

- the settling with the margin step's room: 346 ns at ss_hot against
  340 ns (the specification's 400 ns is met; entry 35);
- the X-to-OUT capacitance: 2.076 fF against the 0.4 fF budget (design
  review R8; entry 21); its effect on the gain is taken out by drawing Cf
  short, and the gain rows hold on the extracted core; the schematic alone
  therefore gives a gain of 4.0355 at tt (entry 33);
- the noise stretch row and the margin step's noise bound (above).

**Not covered by any row:**

- only the core is drawn; the capacitor array, the bottom-plate switches and
  the test mux are schematics with estimated wire loads, and the extraction
  is of capacitance only (no wire resistance); the gain groups' new S1 and
  S2 switch cells (one unit and two units) are schematics too, not drawn;
- mismatch: 20 fixed-seed samples a corner in the offset rows, 5 in the
  offset rows at gains 2 and 1; the gain, settling and PSRR rows run without
  mismatch, so the capacitor ratio's mismatch is not in the gain figures at
  any gain; the offset's mismatch samples run at each corner's own supply,
  the supply ends without mismatch (row offset_supply_ends);
- the SAR sampler is an ideal 100 Ohm switch onto 2 pF: the ADC's
  comparator kick-back and its reference are not modelled;
- the supply is clean but for the PSRR row's single 100 kHz tone: no
  ground bounce, no substrate or coupling noise from the digital logic
  beside the stage;
- the test bus loaded while the stage runs in normal mode (the gates are
  open then; their leakage onto VOUT with a load on the bus is not
  simulated); the azhold bench loads it in azhold only;
- resets in the middle of a frame on transistors: the logic bench covers
  them in zero-delay simulation, where the order "AMP falls before AZ
  rises" (section 4.4), and a group's S1 line falling before its S2 line
  rises (design review, case P7), cannot show; mode changes at VIN other
  than 0.8 V;
- a change of gain on transistors: the logic bench checks the lines and
  their break clock around the model; no transistor bench changes gsel
  inside a run (section 4.5);
- the input noise at gains 2 and 1: the noise row is at gain 4 only;
- follower mode beyond VIN 0.8 to 1.0 V: it is checked there at every gain,
  not over gain 1's 0.5 to 1.3 V, where the review found about 1 mV more at
  VIN = 0.5 V at ss_cold, the tail in triode (design review, case P10);
- a VIN step while the stage amplifies: it moves that frame's held output
  (about 1 mV for 0.8 V at gain 1 at ss_hot, section 5); the settle bench
  prints it as vin_kick_mv at every corner, and no row limits it;
- a reset during power-down: it releases into the pins' mode without the
  wake frames, and the first normal frame was about 1.5 mV off at ss_cold
  (design review, case P3); not mended in the sequencer: leave power-down
  through the pins, or hold azhold for three frames after such a reset
  (section 4.4);
- the bias generator: the benches' is an ideal 10 uA source that follows PD
  with a single 0.25 us start-up pole, not a circuit; a 0.5 us one was run
  once, at tt on the schematic (section 4.6);
- the model at gains 2 and 1 is linear (no supply, quadratic or cubic
  terms), and it has no wake-up dynamics (section 8);
- the model's supply coupling at frequencies other than 100 kHz (section 8);
- mismatch beyond CI's 20 samples a corner: `make mc` runs 100 a corner
  outside CI, recorded in doc/offset_mc.md;
- operation outside 1.62 to 1.98 V or -40 to 85 C, a bias current other
  than 10 uA from 20 MOhm, ageing, ESD and the pads.

## 12. Documents cited

- sickle-zero specification (the project's specification; its rows are
  those of section 6).
- sickle-zero: architecture and budgets, sections "Timing", "Modes
  (sequencer)" and "Budgets".
- README.md, sections "Results", "Conditions the figures assume" and
  "Noise estimate".
- doc/design_review.rst, the design review table: cases R1 to R15, S1, C1 to
  C11, F1 to F8, M1 to M10, and section "The modes step", cases P1 to P12.
- notes/failures.md, entries 17 to 28 and "Crossings".
- doc/offset_mc.md, the summary of `make mc`.
- signoff/pending, the project's list of what is not met.
