// tb_sickle_seq: self-checking Icarus testbench of rtl/sickle_seq.sv.
//
// The reference is the timing table of architecture.md, evaluated from the
// number of rising clock edges since rst_n rose (count 0 begins at the third
// rising edge after release) and from the clock's half (high = first half of
// a count). Every quarter clock, an eighth clock off the edges, each output is compared
// with the table, and each output may have toggled at most once since the
// previous sample (a zero-width glitch in the RTL counts as two toggles).
// Each frame, az, aze, amp and smp must each toggle exactly twice.
//
// Stimulus: several frames, mode and tsel changed at random (fol and te must
// stay 0 in this issue), and two asynchronous resets in the middle of frames:
// one in count 14's first half (smp high, cut at once) and one in count 6's
// second half (aze low, forced back high), each released off the clock edges.
//
// Ends printing exactly one line, "N passed, M failed", and exits non-zero if
// M > 0 or if the run checked too little.

`timescale 1ns/1ps

module tb_sickle_seq;

    localparam real TCLK = 62.5;   // 16 MHz

    logic       clk = 1'b0;
    logic       rst_n;          // X until 1 ns, then low: a real negedge
    logic [1:0] mode = 2'b00;
    logic [1:0] tsel = 2'b00;
    logic       az, aze, amp, smp, fol;
    logic [3:1] te;

    sickle_seq dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .tsel(tsel),
        .az(az), .aze(aze), .amp(amp), .smp(smp), .fol(fol), .te(te)
    );

    // Clock: rises at 62.5 ns, then every 62.5 ns.
    initial begin
        #(TCLK / 2);
        forever begin
            #(TCLK / 2) clk = 1'b1;
            #(TCLK / 2) clk = 1'b0;
        end
    end

    // Reference state: rising edges since rst_n rose, 0 while in reset.
    integer edges = 0;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges = 0;
        else        edges = edges + 1;
    end

    // Expected outputs from the table.
    logic e_az, e_aze, e_amp, e_smp;
    integer count;
    logic first_half;
    task automatic expect_now;
        first_half = clk;   // clk high in a count's first half
        if (!rst_n || edges < 3) begin
            count = -1;     // held auto-zero
            e_az = 1'b1; e_aze = 1'b1; e_amp = 1'b0; e_smp = 1'b0;
        end else begin
            count = (edges - 3) % 16;
            e_az  = (count <= 6);
            e_aze = (count <= 5) || (count == 6 && first_half);
            e_amp = (count >= 8) && (count <= 14);
            e_smp = ((count >= 8) && (count <= 13)) || (count == 14 && first_half);
        end
    endtask

    // Toggle counters, since the last sample and since the frame began.
    integer tg_az = 0, tg_aze = 0, tg_amp = 0, tg_smp = 0, tg_other = 0;
    integer fr_az = 0, fr_aze = 0, fr_amp = 0, fr_smp = 0;
    always @(az)  begin tg_az  = tg_az  + 1; fr_az  = fr_az  + 1; end
    always @(aze) begin tg_aze = tg_aze + 1; fr_aze = fr_aze + 1; end
    always @(amp) begin tg_amp = tg_amp + 1; fr_amp = fr_amp + 1; end
    always @(smp) begin tg_smp = tg_smp + 1; fr_smp = fr_smp + 1; end
    always @(fol or te) tg_other = tg_other + 1;

    integer passed = 0, failed = 0, samples = 0, frames = 0;
    logic   started = 1'b0;

    task automatic check(input string what, input logic got, input logic want);
        if (got === want) passed = passed + 1;
        else begin
            failed = failed + 1;
            if (failed <= 10)
                $display("FAIL t=%0.3f ns count=%0d %s = %b, want %b",
                         $realtime, count, what, got, want);
        end
    endtask

    task automatic check_toggles(input string what, input integer n);
        if (n <= 1) passed = passed + 1;
        else begin
            failed = failed + 1;
            if (failed <= 10)
                $display("FAIL t=%0.3f ns %s toggled %0d times in a quarter clock",
                         $realtime, what, n);
        end
    endtask

    // Sample every quarter clock, an eighth of a clock off the edges.
    initial begin
        #(TCLK / 8);
        forever begin
            expect_now;
            if (started) begin
                check("az",  az,  e_az);
                check("aze", aze, e_aze);
                check("amp", amp, e_amp);
                check("smp", smp, e_smp);
                check("fol", fol, 1'b0);
                check("te",  (te === 3'b000), 1'b1);
                check_toggles("az",  tg_az);
                check_toggles("aze", tg_aze);
                check_toggles("amp", tg_amp);
                check_toggles("smp", tg_smp);
                check("fol/te quiet", (tg_other == 0), 1'b1);
                samples = samples + 1;
            end
            tg_az = 0; tg_aze = 0; tg_amp = 0; tg_smp = 0; tg_other = 0;
            #(TCLK / 4);
        end
    end

    // Per-frame toggle count: at each count 0 following a whole frame.
    logic whole = 1'b0;
    always @(posedge clk) begin
        #(TCLK / 8);
        expect_now;
        if (count == 0) begin
            if (whole) begin
                check("az toggles x2",  (fr_az  == 2), 1'b1);
                check("aze toggles x2", (fr_aze == 2), 1'b1);
                check("amp toggles x2", (fr_amp == 2), 1'b1);
                check("smp toggles x2", (fr_smp == 2), 1'b1);
                frames = frames + 1;
            end
            whole = 1'b1;
            fr_az = 0; fr_aze = 0; fr_amp = 0; fr_smp = 0;
        end
        if (count < 0) whole = 1'b0;
    end

    // mode and tsel wander: outputs must not care in this issue.
    always begin
        #(TCLK * 5.3);
        mode = $urandom;
        tsel = $urandom;
    end

    // Stimulus.
    initial begin
        // reset asserted at 1 ns; outputs checked from 10 ns, in reset too
        #(1.0) rst_n = 1'b0;
        #(9.0) started = 1'b1;
        #(840.0) rst_n = 1'b1;                   // count 0 at 1000 ns
        // run 4 frames, then reset in count 14's first half of frame 4
        #(1000.0 - 850.0 + 4 * 1000.0 + 14 * TCLK + 10.0) rst_n = 1'b0;
        #(200.0) rst_n = 1'b1;                   // off the edges
        // 3 frames, then reset in count 6's second half
        wait (edges == 3 + 3 * 16 + 6);
        #(TCLK / 2 + 10.0) rst_n = 1'b0;
        #(333.0) rst_n = 1'b1;
        wait (edges == 3 + 4 * 16);
        #(TCLK * 2);
        // enough checked: 11 whole frames (per-frame toggle counts) and
        // about 900 quarter-clock samples of 11 checks each are expected
        if (frames < 10 || samples < 800) failed = failed + 1;
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $finish_and_return(1);
        $finish(0);
    end

endmodule
