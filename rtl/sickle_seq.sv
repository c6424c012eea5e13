// sickle_seq: phase sequencer of the sickle-zero auto-zeroed SC gain-of-4 stage.
//
// 16 MHz clk, 62.5 ns; one frame = 16 clocks = 1 us, count 0..15.
// Normal mode:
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
// Modes, mode[1:0]:
//   00 normal     the frame above
//   01 azhold     az = aze = 1, amp = 0: VOUT = VCM + Vos (raw offset)
//   10 follower   as azhold, with fol = 1: SP puts VIN on INP, VOUT = VIN + Vos
//   11 reserved   as azhold (output parked)
// smp keeps its frame in every mode, so the channel's ADC goes on converting
// VOUT in the held modes. mode passes a two-flop synchroniser and is taken
// only at the frame boundary (count 15 to 0), and only if the synchronised
// pair equals its copy one clock older: the two bits are synchronised apart,
// so a change that meets the boundary could otherwise give one frame of a
// third mode (00 to 11 through 10, follower); such a change waits a frame.
// az, amp and fol change at the boundary together, with count 15 of the old
// frame having az = amp = 0 in normal mode. From follower to normal, one
// azhold frame comes between: SP is back on VCM for a whole frame before
// the first auto-zero whose output counts (INP moves by up to 0.3 V).
//
// Test bus, tsel[1:0] (through its own two-flop synchroniser, taken at any
// clock): 00 open, 01 VOUT (te1), 10 NB (te2), 11 INP (te3), in the held
// modes only: in normal mode every gate stays open, so the bus and the
// tester's load never hang on VOUT while the sampler takes it. A change opens
// every gate for one clock before the new one closes (break before make on
// the bus); a change of mode opens or closes them at the frame boundary.
//
// Reset: rst_n low asserts asynchronously and gives azhold with the bus open:
// az = aze = 1, amp = smp = 0, fol = 0, te = 0. Release is synchronised by two
// flops; the counter is parked at 15 in reset, so count 0 of the first frame
// starts at the third rising edge of clk after rst_n rises, in the mode that
// the pins held at the first of those edges and the last edge before it
// (else in azhold, the reset mode, for one frame). rst_n must be low for
// three clocks or more: the mode synchroniser has no reset and fills then.
//
// Glitch-free outputs: az and amp are flops on the rising edge, decoded from
// the next count and mode. aze = az & aze_n and smp = smp_q & smp_n, where
// aze_n and smp_n are flops on the falling edge: the two inputs of each AND
// never change on the same edge, and on reset both only move the same way.
// az = az_q & ~amp_q: the two are never 1 together in a frame, so az is
// az_q, except when a reset comes during AMP: then amp_q falls and az_q rises
// at once, and az (so aze) rises only after amp has fallen (break before make
// between S2/S5 and S1/S4, by a gate).

`timescale 1ns/1ps

module sickle_seq (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous assert, synchronous release
    input  logic [1:0] mode,    // 00 normal, 01 azhold, 10 follower, 11 reserved
    input  logic [1:0] tsel,    // 00 open, 01 VOUT, 10 NB, 11 INP
    output logic       az,      // S1, S4
    output logic       aze,     // S3, early auto-zero
    output logic       amp,     // S2, S5
    output logic       smp,     // SAR sampler tracks; holds on its fall
    output logic       fol,     // SP: VIN onto INP (follower mode)
    output logic [3:1] te       // test-bus gates: VOUT, NB, INP
);

    localparam logic [1:0] NORMAL   = 2'b00;
    localparam logic [1:0] AZHOLD   = 2'b01;
    localparam logic [1:0] FOLLOWER = 2'b10;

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

    // Mode synchroniser: free-running, no reset, so that it holds the pins
    // by the first frame (rst_n must stay low for three clocks or more).
    logic [1:0] mode_m, mode_s, mode_d;
    always_ff @(posedge clk) begin
        mode_m <= mode;
        mode_s <= mode_m;
        mode_d <= mode_s;
    end

    // Test-select synchroniser, held at 00 (bus open) while rst_n is low.
    logic [1:0] tsel_m, tsel_s, tsel_d;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tsel_m <= 2'b00;
            tsel_s <= 2'b00;
            tsel_d <= 2'b00;
        end else begin
            tsel_m <= tsel;
            tsel_s <= tsel_m;
            tsel_d <= tsel_s;
        end
    end

    // Frame counter, parked at 15 in reset so the first rising edge after the
    // synchronised release begins count 0. The mode is taken at that boundary.
    logic [3:0] cnt, cnt_nx;
    logic [1:0] mode_q, mode_nx;
    logic       held_nx;
    assign cnt_nx  = cnt + 4'd1;
    logic [1:0] mode_take;
    assign mode_take = (mode_q == FOLLOWER && mode_s == NORMAL) ? AZHOLD : mode_s;
    assign mode_nx   = (cnt == 4'd15 && mode_s == mode_d) ? mode_take : mode_q;
    assign held_nx = (mode_nx != NORMAL);

    // Rising-edge phase flops, decoded from the count and mode about to begin.
    logic az_q, amp_q, fol_q;
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) begin
            cnt    <= 4'd15;
            mode_q <= AZHOLD;
            az_q   <= 1'b1;   // held auto-zero
            amp_q  <= 1'b0;
            fol_q  <= 1'b0;
        end else begin
            cnt    <= cnt_nx;
            mode_q <= mode_nx;
            az_q   <= held_nx || (cnt_nx <= 4'd6);
            amp_q  <= !held_nx && (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);
            fol_q  <= (mode_nx == FOLLOWER);
        end
    end

    // Falling-edge early-end flops: low for the half clock that cuts aze in
    // count 6 (normal mode only) and smp in count 14. aze_n resets high and
    // smp_n low, so that on reset each AND sees both its inputs move the same
    // way.
    logic aze_n, smp_n;
    always_ff @(negedge clk or negedge rst_s) begin
        if (!rst_s) begin
            aze_n <= 1'b1;
            smp_n <= 1'b0;
        end else begin
            aze_n <= !((cnt == 4'd6) && (mode_q == NORMAL));
            smp_n <= (cnt != 4'd14);
        end
    end

    // Held modes frame smp too: the sampler's own frame, counts 8 to 14.
    logic smp_q;
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) smp_q <= 1'b0;
        else        smp_q <= (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);
    end

    // Test-bus gates, held modes only: one clock all open whenever the
    // synchronised tsel moves.
    logic [3:1] te_q;
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) te_q <= 3'b000;
        else if (tsel_s != tsel_d || !held_nx) te_q <= 3'b000;
        else begin
            case (tsel_s)
                2'b01:   te_q <= 3'b001;   // VOUT
                2'b10:   te_q <= 3'b010;   // NB
                2'b11:   te_q <= 3'b100;   // INP
                default: te_q <= 3'b000;   // open
            endcase
        end
    end

    assign az  = az_q & ~amp_q;
    assign aze = az & aze_n;
    assign amp = amp_q;
    assign smp = smp_q & smp_n;
    assign fol = fol_q;
    assign te  = te_q;

endmodule
