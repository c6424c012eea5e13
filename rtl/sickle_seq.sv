// sickle_seq: phase sequencer of the sickle-zero auto-zeroed SC stage
// (gain 4, 2 or 1).
//
// 16 MHz clk, 62.5 ns; one frame = 16 clocks = 1 us, count 0..15.
// Normal mode:
//
//   count          0..5   6                 7   8..13  14                15
//   az  (S4)       1      1                 0   0      0                 0
//   aze (S3)       1      1 until clk falls 0   0      0                 0
//   amp (S5)       0      0                 0   1      1                 0
//   smp (sampler)  0      0                 0   1      1 until clk falls 0
//   azg[k] (S1)    az in an active group, 0 in an idle one
//   rfg[k] (S2)    amp in an active group, 1 in an idle one
//
// aze falls half a clock before az (bottom-plate order: S3 opens first), and
// smp half a clock before amp (R9: the ADC holds before S2/S5 open).
//
// Switches: az closes S4 (VREF onto Cf's plate F), amp S5 (VOUT onto F), aze
// S3. The four input units are in three gain groups, each with its own S1
// (azg[k]: VIN onto the group's bottom plate) and S2 (rfg[k]: VREF onto it):
//
//   group   units        gsel[1:0]   gain   active groups
//   1       unit 1       00, 11      4      1, 2, 3
//   2       unit 2       01          2      1, 2
//   3       units 3, 4   10          1      1
//
// An active group's lines are az and amp (the same flops' timing, so at
// gain 4 every line is az or amp). An idle group's plate sits on VREF the
// whole frame (azg = 0, rfg = 1, the non-overlap clock included): it holds
// no charge and VIN does not see it.
//
// Modes, mode[1:0]:
//   00 normal     the frame above
//   01 azhold     az = aze = 1, amp = 0: VOUT = VCM + Vos (raw offset)
//   10 follower   as azhold, with fol = 1: SP puts VIN on INP, VOUT = VIN + Vos
//   11 power-down pd = 1; az = aze = amp = 1 (S4 and S5 together park VOUT and
//                 F at VREF, S3 ties X to them); every group idle (every
//                 plate on VREF, VIN unloaded); fol = 0
// az and amp are high together in power-down only. smp keeps its frame in
// every mode, so the channel's ADC goes on converting VOUT in the held modes
// (azhold, follower, power-down). From follower to normal, one azhold frame
// comes between: SP is back on VCM for a whole frame before the first
// auto-zero whose output counts (INP moves by up to 0.3 V). Leaving
// power-down (any other mode taken at a boundary), WAKE_FRAMES = 3 azhold
// frames (pd = 0) come before the requested mode, for the bias to wake; a
// power-down requested in them is taken at once. A reset is no wake: its
// release goes to the pins' mode at the first boundary (the channel leaves
// power-down through the pins).
//
// Pin synchroniser: mode and gsel pass a two-flop synchroniser as one 4-bit
// word, taken only at the frame boundary (count 15 to 0), and only if the
// synchronised word equals its copy one clock older. The bits are
// synchronised apart, so a change that meets the boundary could otherwise
// give one frame of a third word; such a change waits a frame. A change of
// mode and gain written together acts in one frame. az, amp, fol, pd and the
// groups' roles change at the boundary together, with count 15 of a normal
// frame having az = amp = 0 (every active group's plate floating).
//
// Break before make on the plates: at a boundary where a group changes role
// (active to idle, idle to active, into or out of power-down's all-idle),
// azg[k] and rfg[k] are both 0 for count 0 of the new frame and take their
// new values from count 1. S4 and S5 need no break: both go to VREF or VOUT.
//
// Test bus, tsel[1:0] (through its own two-flop synchroniser, taken at any
// clock): 00 open, 01 VOUT (te1), 10 NB (te2), 11 INP (te3), in the held
// modes only: in normal mode every gate stays open, so the bus and the
// tester's load never hang on VOUT while the sampler takes it. A change opens
// every gate for one clock before the new one closes (break before make on
// the bus); a change of mode opens or closes them at the frame boundary.
//
// Reset: rst_n low asserts asynchronously and gives azhold at gain 4 with the
// bus open: az = aze = 1, amp = smp = 0, fol = pd = 0, te = 0, azg = 111,
// rfg = 000 (so every line is today's az or amp). Release is synchronised by
// two flops; the counter is parked at 15 in reset, so count 0 of the first
// frame starts at the third rising edge of clk after rst_n rises, in the mode
// and gain that the pins held at the first of those edges and the last edge
// before it (else in azhold at gain 4, the reset state, for one frame).
// rst_n must be low for three clocks or more: the pin synchroniser has no
// reset and fills then.
//
// Glitch-free outputs: every output is a flop, or an AND or OR of flops
// whose inputs never move in opposite directions on one edge. az_q, amp_q,
// pd_q, azg_q and rfg_q are flops on the rising edge, decoded from the next
// count, mode and gain. aze = az & aze_n and smp = smp_q & smp_n, where aze_n
// and smp_n are flops on the falling edge: the two inputs of each AND never
// change on the same edge, and on reset both only move the same way.
// amp = amp_q | pd_q: amp_q is the normal frame's AMP and 0 in power-down,
// and pd_q changes only at boundaries, where amp_q is 0 before and after.
// az = az_q & ~amp_q: the two are never 1 together, so az is az_q, except
// when a reset comes during AMP: then amp_q falls and az_q rises at once, and
// az (so aze) rises only after amp has fallen (break before make between S5
// and S4, by a gate). Each group likewise: azg[k] = azg_q[k] & ~rfg_q[k],
// rfg[k] = rfg_q[k] & ~azg_q[k]; in a frame the two flops never change on
// one edge (the break clock), and a reset that finds rfg_q[k] high (AMP, or
// an idle group) raises azg[k] only after rfg[k] has fallen.

`timescale 1ns/1ps

module sickle_seq (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous assert, synchronous release
    input  logic [1:0] mode,    // 00 normal, 01 azhold, 10 follower, 11 power-down
    input  logic [1:0] tsel,    // 00 open, 01 VOUT, 10 NB, 11 INP
    input  logic [1:0] gsel,    // 00 gain 4, 01 gain 2, 10 gain 1, 11 gain 4
    output logic       az,      // S4: VREF onto Cf's plate
    output logic       aze,     // S3, early auto-zero
    output logic       amp,     // S5: VOUT onto Cf's plate
    output logic       smp,     // SAR sampler tracks; holds on its fall
    output logic       fol,     // SP: VIN onto INP (follower mode)
    output logic [3:1] te,      // test-bus gates: VOUT, NB, INP
    output logic       pd,      // power-down (bias off)
    output logic [3:1] azg,     // S1 of gain groups 3..1: VIN onto the plate
    output logic [3:1] rfg      // S2 of gain groups 3..1: VREF onto the plate
);

    localparam logic [1:0] NORMAL    = 2'b00;
    localparam logic [1:0] AZHOLD    = 2'b01;
    localparam logic [1:0] FOLLOWER  = 2'b10;
    localparam logic [1:0] POWERDOWN = 2'b11;

    // Azhold frames between power-down and the requested mode: the bias and
    // the VCM buffer wake while S3 holds the op-amp in unity feedback.
    localparam int WAKE_FRAMES = 3;

    // Active groups of a gain code (bit k-1 for group k).
    function automatic logic [3:1] groups_of(input logic [1:0] g);
        case (g)
            2'b01:   return 3'b011;   // gain 2: units 1, 2
            2'b10:   return 3'b001;   // gain 1: unit 1
            default: return 3'b111;   // gain 4: all four units
        endcase
    endfunction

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

    // Pin synchroniser, mode and gsel as one word: free-running, no reset,
    // so that it holds the pins by the first frame (rst_n must stay low for
    // three clocks or more). sel_d is the agreement copy.
    logic [3:0] sel_m, sel_s, sel_d;
    always_ff @(posedge clk) begin
        sel_m <= {mode, gsel};
        sel_s <= sel_m;
        sel_d <= sel_s;
    end
    logic       agree;
    logic [1:0] mode_req, gsel_req;
    assign agree    = (sel_s == sel_d);
    assign mode_req = sel_s[3:2];
    assign gsel_req = sel_s[1:0];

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
    // synchronised release begins count 0. Mode and gain are taken at that
    // boundary. wake_q: wake frames still to come after this one.
    logic [3:0] cnt, cnt_nx;
    logic [1:0] mode_q, mode_nx, wake_q, wake_nx;
    logic [3:1] grp_q, grp_nx;          // the applied gain's groups
    logic       boundary;
    assign cnt_nx   = cnt + 4'd1;
    assign boundary = (cnt == 4'd15);

    always_comb begin
        mode_nx = mode_q;
        wake_nx = wake_q;
        grp_nx  = grp_q;
        if (boundary) begin
            if (agree) grp_nx = groups_of(gsel_req);
            if (agree && mode_req == POWERDOWN) begin
                mode_nx = POWERDOWN;
                wake_nx = 2'd0;
            end else if (mode_q == POWERDOWN) begin
                if (agree) begin
                    mode_nx = AZHOLD;
                    wake_nx = 2'(WAKE_FRAMES - 1);
                end
            end else if (wake_q != 2'd0) begin
                mode_nx = AZHOLD;
                wake_nx = wake_q - 2'd1;
            end else if (agree) begin
                mode_nx = (mode_q == FOLLOWER && mode_req == NORMAL) ? AZHOLD
                                                                    : mode_req;
            end
        end
    end

    logic       az_q, amp_q, fol_q, pd_q;
    logic [3:1] azg_q, rfg_q;
    logic       held_nx, pd_nx;
    assign held_nx = (mode_nx != NORMAL);
    assign pd_nx   = (mode_nx == POWERDOWN);

    // The frame's lines as an active group sees them, from the next count.
    logic az_nx, amp_nx;
    assign az_nx  = held_nx || (cnt_nx <= 4'd6);
    assign amp_nx = !held_nx && (cnt_nx >= 4'd8) && (cnt_nx <= 4'd14);

    // Groups' roles now and in the next clock; a role change (only at a
    // boundary) opens both of the group's switches for that clock.
    logic [3:1] act_q, act_nx, brk_nx;
    assign act_q  = pd_q  ? 3'b000 : grp_q;
    assign act_nx = pd_nx ? 3'b000 : grp_nx;
    assign brk_nx = act_q ^ act_nx;

    // Rising-edge phase flops, decoded from the count and mode about to begin.
    always_ff @(posedge clk or negedge rst_s) begin
        if (!rst_s) begin
            cnt    <= 4'd15;
            mode_q <= AZHOLD;
            wake_q <= 2'd0;
            grp_q  <= 3'b111;      // gain 4
            az_q   <= 1'b1;        // held auto-zero
            amp_q  <= 1'b0;
            fol_q  <= 1'b0;
            pd_q   <= 1'b0;
            azg_q  <= 3'b111;
            rfg_q  <= 3'b000;
        end else begin
            cnt    <= cnt_nx;
            mode_q <= mode_nx;
            wake_q <= wake_nx;
            grp_q  <= grp_nx;
            az_q   <= az_nx;
            amp_q  <= amp_nx;
            fol_q  <= (mode_nx == FOLLOWER);
            pd_q   <= pd_nx;
            for (int k = 1; k <= 3; k++) begin
                azg_q[k] <= act_nx[k] && !brk_nx[k] && az_nx;
                rfg_q[k] <= act_nx[k] ? amp_nx : !brk_nx[k];
            end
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

    // Test-bus gates, held modes only (power-down too): one clock all open
    // whenever the synchronised tsel moves.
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
    assign amp = amp_q | pd_q;
    assign smp = smp_q & smp_n;
    assign fol = fol_q;
    assign te  = te_q;
    assign pd  = pd_q;
    assign azg = azg_q & ~rfg_q;
    assign rfg = rfg_q & ~azg_q;

endmodule
