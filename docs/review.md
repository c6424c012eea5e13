# sickle-zero: review table

The project's table of the findings R1 to R15 of the plan's design review
(sickle-zero design review of the plan, one section a finding). Each row
names the bench, row or test that covers the finding, or the step of the
work where that cover comes. "Runs" means the bench exists and runs at all
five corners in `signoff run signoff/sickle.toml`; whether its row is met is
in the run's report and, where not, in signoff/pending.

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 S3's Ron is a pole in the AZ loop | Ron3 <= 0.7 kOhm at ss_cold; PM >= 60 deg with S3 in the loop | loop bench (row phase_margin); headroom bench (ron_s3_ohm) | runs at all corners |
| R2 mid-rail gates barely conduct at ss_cold | INP = VCM ~ 1.15 V referred to VSS; S3 PFET-led; wide bottom-plate switches | headroom bench (ron_s3_ohm, ron_s1_ohm) at all corners; bias block (VCM from the bench current through RV) | runs at all corners |
| R3 pair and tail headroom at ss_cold | least Vds - Vdsat of every op-amp device at VOUT 0.5 and 1.3 V, and in follower mode at VIN 0.8 and 1.0 V | headroom bench (the project's row opamp_headroom, headroom_mv >= 100 mV) for VOUT 0.5 and 1.3 V | normal mode runs; the follower placements come with the sequencer's modes (signoff/pending, follower bench) |
| R4 M6 out of saturation at 1.3 V; gain only at mid-range | loop gain at OUT 0.5 V, VCM, 1.3 V, the lowest reported | loop bench (row dc_gain: a0_db, the lowest of three placements); gain bench | runs at all corners |
| R5 gain budget | A1 >= 40 dB, A2 >= 32 dB; 66 dB at every corner | loop bench (dc_gain), gain bench (gain) | runs at all corners |
| R6 triode Rz off at ss_cold | Rz on the first-stage side, well on its source, gate from an M6 replica | op-amp (M8, MR6, MR8, MR9); loop bench (phase_margin) at all corners | runs at all corners |
| R7 loop bench could not open the loop | OUT and OUTS separate core ports; probe between them; T falls with frequency | loop bench with Tian's probe; scripts/post_loop.py refuses a loop gain that does not fall with frequency | runs at all corners |
| R8 X-to-OUT capacitance adds to Cf | Cxo <= 0.4 fF, reported from the extracted core | gain bench on the extracted core | comes with the drawn core (signoff/pending, drawn core) |
| R9 the hold raced S2/S5 | SMP falls half a clock before AMP; switched 2 pF sampler in offset, gain, settle | rtl/sickle_seq.sv and its testbench (tb/tb_sickle_seq.sv, `make tb-seq`); benches/stage_fixture.spice; scripts/sickle_meas.py checks SMP's fall at count 14.5 in every framed frame | runs |
| R10 settling of 0.8 V plus drift | settle from the held previous output, both directions | settle bench (row settling), up 0.5 -> 1.3 V and down 1.3 -> 0.5 V | runs at all corners |
| R11 dummies defeated by drive skew | delay-matched drives; offset at 0.1, 0.2 and 1 ns edges | switch cells' drives; offset bench at 200 ps (row offset) and the project's row offset_edge_rate at 0.1 and 1 ns | runs at all corners |
| R12 raw offset read after the loop opened | vos_raw_mv over count 5, while AZE is high | offset bench (vos_raw_mv); tests/test_meas.py: a run whose AZE falls before the count-5 window and a window past AZE's fall are both refused | runs; tests pass |
| R13 PSRR budget | stage PSRR with a 10 Ohm source; the op-amp's own printed beside | psrr bench (row psrr, psrr_db); loop bench prints opamp_psrr_db | runs at all corners |
| R14 noise sampled in AZ; X floating in the bench | .noise in AZ and AMP with a noiseless DC path at X, kT/C terms, an estimate | noise bench (stretch row noise, vn_in_uvrms) | runs at all corners |
| R15 follower mode had no bench | follower bench at VIN 0.8, 0.9, 1.0 V at all corners | follower bench | comes with the sequencer's modes (signoff/pending, follower bench) |
