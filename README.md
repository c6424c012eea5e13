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

This is the first cut: every block on transistors, simulated from its
schematic. Corners and mismatch are being closed; the core is not drawn yet.
What is not met or not built stands in [signoff/pending](signoff/pending).

## Block diagram

```
            S1 (AZ)        Cs = 4 x 250 fF MIM
  VIN  -----o/o-----+-----||-----+
                    B            |                S3 (AZE), dummies on X
  VREF -----o/o-----+            X ----+-----o/o------ OUTS --+
            S2 (AMP)             |     |                      |
            S4 (AZ)        Cf    |    -|\                     |
  VREF -----o/o-----+-----||-----+     |  >---- OUT ----------+---- VOUT --> SAR sampler
                    F   250 fF     +---|/                     |
  VOUT -----o/o-----+              |     sickle_opamp         +--o/o-- ATB (sickle_tmux:
            S5 (AMP)              INP <-- SP <-- VCM (sickle_bias, buffered)   VOUT, NB, INP)
                                             <-- VIN (follower mode)
  rtl/sickle_seq.sv: 16 MHz clock -> AZ (S1, S4), AZE (S3), AMP (S2, S5), SMP (sampler)
```

| block | file | what it is |
|---|---|---|
| bias | spice/sickle_bias.spice | 10 uA bench current into a resistor chain: NB and a VCM of ~ 1.15 V referred to VSS, copied to INP by a unity-gain buffer |
| op-amp | spice/sickle_opamp.spice | two-stage Miller op-amp, LVT NFET pair, triode-PFET Rz with a replica of M6, Cc 3 pF MIM |
| X switch | spice/sickle_swx.spice | PFET-led LVT transmission gate with half-size dummies and delay-matched drives (S3, SP) |
| bottom-plate switch | spice/sickle_sw.spice | LVT transmission gate with half-size dummies and matched drives (S1, S2, S4, S5) |
| capacitors | spice/sickle_caps.spice | five cap_mim_m3_1 units of 250 fF, top plates on X |
| test mux | spice/sickle_tmux.spice | three transmission gates onto the analog test bus |
| core, stage | spice/sickle_core.spice, spice/sickle.spice | bias, op-amp, S3, SP (OUT and OUTS separate); the whole stage |
| sequencer | rtl/sickle_seq.sv | frame counter and the four phases; simulated in the benches through ngspice's d_cosim with Icarus |

## Results

Figures on the schematic (no layout yet), from `signoff run
signoff/sickle.toml` in `.ci/run` at commit 7896aa9 on 2026-12-25 (five
corners; the offset rows with 20 fixed-seed mismatch samples at each).
"Worst" is the figure nearest its limit.

| row | limit | worst (where) | range over the runs | state |
|---|---|---|---|---|
| residual input offset | -1.5 to 1.5 mV | -3.70 mV (ff_hot, sample 10) | -3.70 to -0.24 mV; tt -0.82 to -0.47 | missed at ff_hot and ff_cold (pending) |
| raw op-amp offset (printed beside) | none | | -0.18 to 3.57 mV | printed |
| closed-loop gain | 3.976 to 4.024 | 3.9869 (ss_hot) | 3.9869 to 3.9981 | met |
| settling, 0.1 % of 0.8 V | at most 400 ns | 373 ns (ss_hot) | 256 to 373 ns | met |
| phase margin, AZ, 2 pF | at least 60 deg | 56.7 deg (ff_hot) | 56.7 to 72.8 deg | missed at ff_hot and ff_cold (pending) |
| op-amp DC gain | at least 66 dB | 67.6 dB (ff_hot) | 67.6 to 75.6 dB | met |
| PSRR, 100 kHz, 50 mVpp through 10 Ohm | at least 40 dB | 35.2 dB (ss_cold) | 35.2 to 51.7 dB | missed at ss_cold, ff_cold, ff_hot (pending) |
| supply current, tt | at most 650 uA | 253.8 uA | | met |
| model agreement | at most 2 mV | | | model not built (pending) |
| input noise, estimate (stretch) | at most 150 uVrms | 352 uVrms (ff_hot) | 251 to 352 uVrms | missed (pending) |
| typical gain (own row) | 3.976 to 4.024 | 3.9954 (tt) | | met |
| typical offset (own row) | -1.5 to 1.5 mV | -0.66 mV (tt) | | met |
| offset at 0.1 and 1 ns edges (own row) | -1.5 to 1.5 mV | -3.47 mV (ff_hot, 1 ns) | -3.47 to -0.41 mV | missed at ff (pending) |
| S3 on-resistance (own row) | at most 700 Ohm | 644 Ohm (ss_hot) | 205 to 644 Ohm | met |
| op-amp saturation margin (own row) | at least 100 mV | 83.6 mV (ss_cold, M1) | 83.6 to 363 mV | missed at ss_cold (pending) |

## Running it

The project needs `signoff`, the sign-off command installed on the design
machine, beside ngspice 45 (with d_cosim), Icarus Verilog, Yosys and the
sky130A kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

The stage's main job, every bench at every corner judged against the
specification:

    make signoff

The tests (the measurement scripts' cases in tests/cases/ and the
sequencer's self-checking testbench):

    make test

While working, one bench at one corner: `make sim BENCH=gain CORNER=tt`.
`.ci/run` installs what the project uses, runs both commands and prints the
pending list.

## Where things are

- spice/: one block a file, sizes with their reasons beside the devices.
- rtl/, tb/: the sequencer and its testbench.
- benches/: plain ngspice decks, one a row of the specification, and the
  fixtures they share; scripts/: the Python that turns their waveforms into
  figures (numpy, scipy).
- signoff/: the configuration (signoff/sickle.toml), the locked limits
  (signoff/sickle.limits.toml) and the pending list.
- docs/review.md: the design review's findings R1 to R15 and what covers
  each; doc/design_review.rst: cases from the second review.
- notes/failures.md: each design failure, its cause and its fix.
