// sickle_seq: phase sequencer of the sickle-zero auto-zeroed SC gain-of-4 stage.
//
// 16 MHz clk, 62.5 ns; one frame = 16 clocks = 1 us, count 0..15:
//
//   count          0..5   6                 7   8..13  14                15
//   az  (S1, S4)   1      1                 0   0      0                 0
//   aze (S3)       1      1 until clk falls 0   0      0                 0
//   amp (S2, S5)   0      0                 0   1      1                 0
//   smp (sampler)  0      0                 0   1      1 until clk falls 0
//
// aze falls half a clock before az (bottom-plate order: S3 opens first), and
// smp half a clock before amp (R9: the ADC holds before S2/S5 open).
//
// Glitch-free outputs: az and amp are flops on the rising edge, decoded from
// the next count. aze = az_q & aze_n and smp = amp_q & smp_n, where aze_n and
// smp_n are flops on the falling edge: the two inputs of each AND never change
// on the same edge, and on reset both only move the same way (aze: both rise,
// smp: both fall), so no hazard.
//
// Reset: rst_n low asserts asynchronously and gives the held auto-zero state
// az = aze = 1, amp = smp = 0, fol = 0, te = 0. Release is synchronised by two
// flops on the rising edge; the counter is parked at 15 in reset, so count 0
// (the first frame) starts at the third rising edge of clk after rst_n rises
// (rst_n rising more than the setup time before the first of those edges).
//
// Not built in this issue: the modes and the test-bus decode. mode and tsel
// are kept as ports but unused; fol and te are tied to 0 (bus open). A later
// issue adds them: mode 00 normal, 01 azhold, 10 follower, 11 as azhold, each
// through a two-flop synchroniser acting at the frame boundary (count 15 to
// 0); tsel 00 open, 01 VOUT (te1), 10 NB (te2), 11 INP (te3).

`timescale 1ns/1ps

module sickle_seq (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous assert, synchronous release
    input  logic [1:0] mode,    // unused in this issue (see above)
    input  logic [1:0] tsel,    // unused in this issue (see above)
    output logic       az,      // S1, S4
    output logic       aze,     // S3, early auto-zero
    output logic       amp,     // S2, S5
    output logic       smp,     // SAR sampler tracks; holds on its fall
    output logic       fol,     // follower mode: tied 0 in this issue
    output logic [3:1] te       // test-bus enables: tied 0 in this issue
);

    // Reset synchroniser: asynchronous assert, release on the second rising edge.
    logic rst_m, rst_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_m <= 1'b0;
            rst_s <= 1'b0;
        end else begin
            rst_m <= 1'b1;
            rst_s <= rst_m;
        end
    end

    // Frame counter, parked at 15 in reset so the first rising edge after the
    // synchronised release begins count 0.
    logic [3:0] cnt;
    logic [3:0] cnt_nx;
    assign cnt_nx = cnt + 4'd1;

    // Rising-edge phase flops, decoded from the count about to begin.
    logic az_q, amp_q;
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) begin
            cnt   <= 4'd15;
            az_q  <= 1'b1;   // held auto-zero
            amp_q <= 1'b0;
        end else begin
            cnt   <= cnt_nx;
            az_q  <= (cnt_nx <= 4'd6);
            amp_q <= (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);
        end
    end

    // Falling-edge early-end flops: low for the half clock that cuts aze in
    // count 6 and smp in count 14. aze_n resets high and smp_n low, so that on
    // reset each AND sees both its inputs move the same way.
    logic aze_n, smp_n;
    always_ff @(negedge clk or negedge rst_s) begin
        if (!rst_s) begin
            aze_n <= 1'b1;
            smp_n <= 1'b0;
        end else begin
            aze_n <= (cnt != 4'd6);
            smp_n <= (cnt != 4'd14);
        end
    end

    assign az  = az_q;
    assign aze = az_q & aze_n;
    assign amp = amp_q;
    assign smp = amp_q & smp_n;

    // Modes and test bus not built in this issue (see the header).
    assign fol = 1'b0;
    assign te  = 3'b000;

    // mode and tsel are read by a later issue.
    logic unused_ok;
    assign unused_ok = ^{mode, tsel};

endmodule
