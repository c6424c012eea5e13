// tb_sickle: self-checking logic bench of the sequencer around the stage's
// real-number model (the logic bench, scripts/logic.py; row logic_bench).
//
// Reference: the timing table and the modes of rtl/sickle_seq.sv's header,
// worked out from the pins as sampled at each rising clock edge: counting
// edges from rst_n's rise (edge 1 is the first), frame f begins at edge
// 3 + 16 f in the mode the pins held at its edges minus 2 and minus 3 if
// the two agree, else in the mode of the frame before (azhold for frame 0),
// with one azhold frame between follower and normal;
// the test bus after edge k, in a held mode, closes the gate of the pins
// held at edge k - 2 if they equal those of edge k - 3, else none (00 for
// edges in reset); in normal mode, none.
//
// Checks, every quarter clock (an eighth of a clock off the edges), from
// 10 ns on, in reset too:
//   - no output unknown (X or Z; the XOR of all outputs is X if any bit
//     is): the reset test fails on any;
//   - az, aze, amp, smp, fol and te as the reference says; each toggles at
//     most once a quarter clock (a glitch counts twice);
//   - az and amp never high together, nor aze without az, nor smp outside
//     its frame.
// And of the model, in each mode:
//   - normal: the sampler's held value within 2 mV of the model's transfer
//     (its parameters, VIN as S3 opened; 2 mV is the agreement bound);
//   - azhold and reserved: VOUT = vcm + vos_raw; follower: VOUT = VIN +
//     vos_raw (each within 10 uV, read at count 12 of a held frame);
//     the raw offset through the bus within 1 uV;
//   - the test bus: TE1 reads VOUT, TE2 NB, TE3 INP; the raw offset read
//     through it, ATB(VOUT) - ATB(INP), equals vos_raw in azhold.
//
// Stimulus: three normal frames from reset; the modes in an order that makes
// every change between two of the four modes once (0 1 2 3 0 2 1 3 2 0 3 1
// 0), three frames each, the pins moved in mid-frame; tsel walked through its
// four codes in the held modes; resets in the middle of frames (in AMP with
// smp high, in count 6 after aze fell, in follower mode).
//
// Ends printing "checks = N" and "failures = M" and exits non-zero if M > 0
// or if it checked too little.

`timescale 1ns/1ps

module tb_sickle;

    localparam real TCLK = 62.5;
    localparam real VREF = 0.9;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode = 2'b00;
    logic [1:0] tsel = 2'b00;
    logic       az, aze, amp, smp, fol;
    logic [3:1] te;
    real        vdd, vin, vout, vsamp, atb;
    real        vref = VREF;
    logic       atb_on;

    sickle_seq dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .tsel(tsel),
        .az(az), .aze(aze), .amp(amp), .smp(smp), .fol(fol), .te(te)
    );

    sickle_model u_model (
        .vdd(vdd), .vref(vref), .vin(vin), .az(az), .aze(aze), .amp(amp),
        .smp(smp), .fol(fol), .te(te), .vout(vout), .vsamp(vsamp),
        .atb(atb), .atb_on(atb_on)
    );

    initial begin
        #(TCLK / 2);
        forever begin
            #(TCLK / 2) clk = 1'b1;
            #(TCLK / 2) clk = 1'b0;
        end
    end

    // Pins at every rising edge (abs_edges, never reset), and the edges since
    // rst_n rose (edges; 0 in reset). ref_mode is the reference's mode of
    // the frame under way, taken at each frame's first edge.
    localparam int NEDGE = 16384;
    integer     abs_edges = 0, edges = 0, base = 0;
    logic [1:0] mode_at [0:NEDGE-1];
    logic [1:0] tsel_at [0:NEDGE-1];
    logic [1:0] ref_mode = 2'b01;
    always @(posedge clk) begin
        abs_edges = abs_edges + 1;
        if (abs_edges >= NEDGE) $fatal(1, "tb_sickle: run longer than its pin record");
        mode_at[abs_edges] = mode;
        tsel_at[abs_edges] = tsel;
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (edges == 1) base = abs_edges - 1;
            if (edges >= 3 && (edges - 3) % 16 == 0 &&
                mode_at[abs_edges - 2] == mode_at[abs_edges - 3])
                ref_mode = (ref_mode == 2'b10 && mode_at[abs_edges - 2] == 2'b00)
                           ? 2'b01 : mode_at[abs_edges - 2];
        end
    end
    always @(negedge rst_n) begin
        edges = 0;
        ref_mode = 2'b01;
    end

    // tsel as the bus synchroniser saw it at edge k since release (00 before).
    function automatic logic [1:0] pins_tsel(input integer k);
        return (k >= 1) ? tsel_at[base + k] : 2'b00;
    endfunction

    // Expected outputs now.
    logic       e_az, e_aze, e_amp, e_smp, e_fol;
    logic [3:1] e_te;
    logic [1:0] e_mode;
    integer     count, frame;
    task automatic expect_now;
        logic first_half;
        logic [1:0] ts2, ts3;
        first_half = clk;
        if (!rst_n || edges < 3) begin
            count = -1; frame = -1; e_mode = 2'b01;
            e_az = 1'b1; e_aze = 1'b1; e_amp = 1'b0; e_smp = 1'b0;
            e_fol = 1'b0;
        end else begin
            count = (edges - 3) % 16;
            frame = (edges - 3) / 16;
            e_mode = ref_mode;
            e_smp = ((count >= 8) && (count <= 13)) || (count == 14 && first_half);
            if (e_mode == 2'b00) begin
                e_az  = (count <= 6);
                e_aze = (count <= 5) || (count == 6 && first_half);
                e_amp = (count >= 8) && (count <= 14);
            end else begin
                e_az = 1'b1; e_aze = 1'b1; e_amp = 1'b0;
            end
            e_fol = (e_mode == 2'b10);
        end
        if (!rst_n || edges < 3) e_te = 3'b000;
        else begin
            ts2 = pins_tsel(edges - 2);
            ts3 = pins_tsel(edges - 3);
            if (ts2 != ts3 || ref_mode == 2'b00) e_te = 3'b000;
            else case (ts2)
                2'b01:   e_te = 3'b001;
                2'b10:   e_te = 3'b010;
                2'b11:   e_te = 3'b100;
                default: e_te = 3'b000;
            endcase
        end
    endtask

    integer checks = 0, failures = 0;
    logic   started = 1'b0;

    task automatic check(input string what, input logic ok);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0.3f ns edges=%0d count=%0d mode=%b: %s",
                         $realtime, edges, count, e_mode, what);
        end
    endtask

    task automatic check_real(input string what, input real got,
                              input real want, input real tol);
        checks = checks + 1;
        if (!(got - want <= tol && want - got <= tol)) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0.3f ns count=%0d mode=%b: %s = %0.6f V, want %0.6f +- %0.6f",
                         $realtime, count, e_mode, what, got, want, tol);
        end
    endtask

    // Toggle counters since the last sample.
    integer tg_az = 0, tg_aze = 0, tg_amp = 0, tg_smp = 0, tg_fol = 0, tg_te = 0;
    always @(az)  tg_az  = tg_az  + 1;
    always @(aze) tg_aze = tg_aze + 1;
    always @(amp) tg_amp = tg_amp + 1;
    always @(smp) tg_smp = tg_smp + 1;
    always @(fol) tg_fol = tg_fol + 1;
    always @(te)  tg_te  = tg_te  + 1;

    // Every quarter clock.
    initial begin
        #(TCLK / 8);
        forever begin
            expect_now;
            if (started) begin
                check($sformatf("an output is unknown: az %b aze %b amp %b smp %b fol %b te %b",
                                az, aze, amp, smp, fol, te),
                      (^{az, aze, amp, smp, fol, te}) !== 1'bx);
                check("az",  az  === e_az);
                check("aze", aze === e_aze);
                check("amp", amp === e_amp);
                check("smp", smp === e_smp);
                check("fol", fol === e_fol);
                check("te",  te  === e_te);
                check("az and amp together", !(az === 1'b1 && amp === 1'b1));
                check("aze without az", !(aze === 1'b1 && az !== 1'b1));
                check("glitch", tg_az <= 1 && tg_aze <= 1 && tg_amp <= 1 &&
                                tg_smp <= 1 && tg_fol <= 1 && tg_te <= 1);
                check("the bus drives without a gate", atb_on === (|te));
            end
            tg_az = 0; tg_aze = 0; tg_amp = 0; tg_smp = 0; tg_fol = 0; tg_te = 0;
            #(TCLK / 4);
        end
    end

    // Overlap at any instant that outlasts a picosecond.
    always @(az or amp) if (started && az === 1'b1 && amp === 1'b1) begin
        #(0.001);
        if (az === 1'b1 && amp === 1'b1) check("az and amp overlap", 1'b0);
    end

    // The model in each mode.
    real vin_az;
    integer held_checks = 0, mode_checks = 0, bus_checks = 0;
    always @(negedge aze) vin_az = vin;
    always @(negedge smp) if (started && rst_n && e_mode == 2'b00 && count == 14) begin
        real d, want;
        #(5.0);
        d = vin_az - vref;
        want = vref + u_model.gain * (d + u_model.vos
               + u_model.psr_az * (vdd - u_model.vdd0))
               + u_model.a2 * d * d + u_model.a3 * d * d * d;
        check_real("normal: held output", vsamp, want, 2e-3);
        held_checks = held_checks + 1;
    end
    // Count 12 of a held frame (the model has settled by then). The raw
    // offset is read through the bus as a tester does: ATB(VOUT) in one
    // frame, ATB(INP) in a later one of the same stretch of azhold.
    logic [1:0] seg_mode = 2'b00;
    logic       have_vout = 1'b0;
    real        atb_vout, atb_inp;
    always @(posedge clk) begin
        #(TCLK / 4);
        expect_now;
        if (started && rst_n && count == 12 && frame >= 0) begin
            if (e_mode != seg_mode) have_vout = 1'b0;
            seg_mode = e_mode;
        end
        if (started && rst_n && count == 12 && frame >= 0 && e_mode != 2'b00) begin
            if (e_mode == 2'b10)
                check_real("follower: VOUT", vout, vin + u_model.vos_raw, 1e-5);
            else
                check_real("azhold: VOUT", vout, u_model.vcm + u_model.vos_raw, 1e-5);
            mode_checks = mode_checks + 1;
            if (te === 3'b001) begin
                check_real("bus: ATB(VOUT)", atb, vout, 1e-9);
                atb_vout = atb;
                have_vout = 1'b1;
            end else if (te === 3'b010) begin
                check_real("bus: ATB(NB)", atb, u_model.vnb, 1e-9);
            end else if (te === 3'b100) begin
                check_real("bus: ATB(INP)", atb,
                           (e_mode == 2'b10) ? vin : u_model.vcm, 1e-9);
                atb_inp = atb;
                if (e_mode != 2'b10 && have_vout)
                    check_real("bus: raw offset ATB(VOUT) - ATB(INP)",
                               atb_vout - atb_inp, u_model.vos_raw, 1e-6);
            end
            if (te !== 3'b000) bus_checks = bus_checks + 1;
        end
    end

    // Stimulus.
    task automatic wait_count(input integer f, input integer c, input real frac);
        wait (edges == 3 + 16 * f + c);
        #(TCLK * frac);
    endtask

    // Every change between two modes once: 0 1 2 3 0 2 1 3 2 0 3 1 0.
    integer order [13] = '{0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0};
    integer f;
    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        vin = 0.85;
        #(1.0) rst_n = 1'b0;              // X until 1 ns, then reset
        #(9.0) started = 1'b1;            // checked from 10 ns, in reset too
        #(840.0) rst_n = 1'b1;            // frame 0 at 1000 ns, normal
        // three normal frames, VIN moved in AMP
        wait_count(0, 10, 0.3); vin = 0.95;
        wait_count(1, 10, 0.3); vin = 0.82;
        wait_count(2, 10, 0.3); vin = 0.99;
        // the modes, three frames each, pins moved at count 5 of the frame
        // before; tsel on VOUT, then INP or NB, then open
        f = 3;
        for (int i = 1; i < 13; i++) begin
            wait_count(f, 5, 0.37);
            mode = order[i][1:0];
            vin = 0.8 + 0.015 * i;
            wait_count(f + 1, 3, 0.2);  tsel = 2'b01;
            wait_count(f + 2, 3, 0.6);  tsel = (i % 2) ? 2'b11 : 2'b10;
            wait_count(f + 3, 3, 0.1);  tsel = 2'b00;
            f = f + 3;
        end
        // VOUT then INP on the bus across two azhold frames: the raw offset
        wait_count(f, 5, 0.5); mode = 2'b01; tsel = 2'b01;
        wait_count(f + 2, 2, 0.5); tsel = 2'b11;
        wait_count(f + 3, 2, 0.5); tsel = 2'b00; mode = 2'b00;
        f = f + 4;
        // reset in AMP (count 14, first half: smp high)
        wait_count(f, 14, 0.2); rst_n = 1'b0;
        #(210.0) rst_n = 1'b1;
        // reset in count 6's second half (aze low, az high)
        wait_count(2, 6, 0.7); rst_n = 1'b0;
        #(333.0) rst_n = 1'b1;
        // follower, then reset in its second frame with the bus on INP
        mode = 2'b10; tsel = 2'b11;
        wait_count(2, 10, 0.4); rst_n = 1'b0;
        #(120.0) rst_n = 1'b1; mode = 2'b00; tsel = 2'b00;
        wait_count(3, 0, 0.5);
        $display("checks = %0d", checks);
        $display("held_checks = %0d", held_checks);
        $display("mode_checks = %0d", mode_checks);
        $display("bus_checks = %0d", bus_checks);
        // enough checked: the model's output in every mode and the bus
        if (held_checks < 10 || mode_checks < 12 || bus_checks < 6 ||
            checks < 20000) begin
            $display("too little checked");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
