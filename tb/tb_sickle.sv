// tb_sickle: self-checking logic bench of the sequencer around the stage's
// real-number model (the logic bench, scripts/logic.py; row logic_bench).
//
// Reference: the timing table, the modes, the gains and the break rule of
// rtl/sickle_seq.sv's header, worked out from the pins as sampled at each
// rising clock edge. Counting edges from rst_n's rise (edge 1 is the
// first), frame f begins at edge 3 + 16 f. Its word {mode, gsel} is the
// pins' at its edges minus 2 and minus 3 if the two agree; else the frame
// before's mode and gain go on. The mode taken: power-down whenever the word
// asks it; out of power-down, WAKE_FRAMES azhold frames before the word's
// mode (counted from the first frame that leaves power-down); one azhold
// frame between follower and normal. Before frame 0, and in reset: azhold
// at gain 4, pd = 0. Gain: gsel 00 and 11 gain 4 (groups 1, 2, 3 active),
// 01 gain 2 (groups 1, 2), 10 gain 1 (group 1); in power-down no group is
// active. An active group's lines are az and amp, an idle group's azg = 0,
// rfg = 1; a group whose role differs from the frame before's has both
// lines low in count 0 (reset's state counting as gain 4, azhold).
// The test bus after edge k, in a held mode (power-down too), closes the
// gate of the pins held at edge k - 2 if they equal those of edge k - 3,
// else none (00 for edges in reset); in normal mode, none.
//
// Checks, every quarter clock (an eighth of a clock off the edges), from
// 10 ns on, in reset too:
//   - no output unknown (X or Z; the XOR of all outputs is X if any bit
//     is): the reset test fails on any;
//   - az, aze, amp, smp, fol, te, pd, azg and rfg as the reference says;
//     each bit toggles at most once a quarter clock (a glitch counts twice);
//   - az and amp high together only in power-down (and then pd high), azg[k]
//     and rfg[k] never together, aze never without az, smp never outside its
//     frame; the two overlaps also at any instant that outlasts a picosecond.
// And of the model, in each mode:
//   - normal: the sampler's held value within 2 mV of the model's transfer
//     at the frame's gain (its parameters, VIN as S3 opened; 2 mV is the
//     agreement bound): at gain 4 with the nonlinearity and supply terms,
//     at gains 2 and 1 VREF + gain_g (d + vos_g);
//   - azhold (the wake frames too): VOUT = vcm + vos_raw; follower: VOUT =
//     VIN + vos_raw (each within 10 uV, read at count 12 of a held frame);
//     power-down: VOUT = VREF; the raw offset through the bus within 1 uV;
//   - the test bus: TE1 reads VOUT, TE2 NB, TE3 INP (in power-down VREF, 0
//     and 0); the raw offset read through it, ATB(VOUT) - ATB(INP), equals
//     vos_raw in azhold.
//
// Stimulus: three normal frames from reset; the modes in an order that makes
// every change between two of the four modes once (0 1 2 3 0 2 1 3 2 0 3 1
// 0), three frames each (six after power-down: its wake frames), the gain
// moved with the mode at some of the boundaries, the pins moved in
// mid-frame; tsel walked through its four codes in the held modes; the gain
// codes in an order that makes every change between two of the four once,
// in normal mode (two frames each) and in azhold and follower; mode and gain
// moved together at counts 13 to 15 and on either side of the edges that
// take them; staggered changes (one bit, then another a clock later, at
// counts 11 to 15); power-down left and asked again in a wake frame; resets
// in the middle of each mode (normal in AMP at gains 4 and 2, in count 6
// after aze fell; azhold at gain 1; follower; power-down, with the pins
// staying on it and leaving it), in a gain change's break clock and in a
// wake frame.
//
// Ends printing "checks = N", "held_checks", "mode_checks", "bus_checks" and
// "failures = M"; exits non-zero if M > 0 or if it checked too little.

`timescale 1ns/1ps

module tb_sickle;

    localparam real TCLK = 62.5;
    localparam real VREF = 0.9;
    localparam int  WAKE_FRAMES = 3;
    localparam logic [1:0] NORMAL = 2'b00, AZHOLD = 2'b01, FOLLOWER = 2'b10,
                           POWERDOWN = 2'b11;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode = 2'b00;
    logic [1:0] tsel = 2'b00;
    logic [1:0] gsel = 2'b00;
    logic       az, aze, amp, smp, fol, pd;
    logic [3:1] te, azg, rfg;
    real        vdd, vin, vout, vsamp, atb;
    real        vref = VREF;
    logic       atb_on;

    sickle_seq dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .tsel(tsel), .gsel(gsel),
        .az(az), .aze(aze), .amp(amp), .smp(smp), .fol(fol), .te(te),
        .pd(pd), .azg(azg), .rfg(rfg)
    );

    sickle_model u_model (
        .vdd(vdd), .vref(vref), .vin(vin), .az(az), .aze(aze), .amp(amp),
        .smp(smp), .fol(fol), .te(te), .pd(pd), .azg(azg), .rfg(rfg),
        .vout(vout), .vsamp(vsamp), .atb(atb), .atb_on(atb_on)
    );

    initial begin
        #(TCLK / 2);
        forever begin
            #(TCLK / 2) clk = 1'b1;
            #(TCLK / 2) clk = 1'b0;
        end
    end

    // The groups a gain code makes active (bit k-1 for group k).
    function automatic logic [3:1] groups_of(input logic [1:0] g);
        return (g == 2'b01) ? 3'b011 : (g == 2'b10) ? 3'b001 : 3'b111;
    endfunction

    function automatic integer units_of(input logic [3:1] grp);
        return (grp == 3'b111) ? 4 : (grp == 3'b011) ? 2 : 1;
    endfunction

    // Pins at every rising edge (abs_edges, never reset), and the edges since
    // rst_n rose (edges; 0 in reset). The reference's frame under way, taken
    // at each frame's first edge: its mode, its gain's groups, the wake
    // frames still to come, and the groups whose role changed at its start.
    localparam int NEDGE = 16384;
    integer     abs_edges = 0, edges = 0, base = 0;
    logic [3:0] word_at [0:NEDGE-1];     // {mode, gsel}
    logic [1:0] tsel_at [0:NEDGE-1];
    logic [1:0] ref_mode = AZHOLD;
    logic [3:1] ref_grp = 3'b111, ref_brk = 3'b000;
    integer     ref_wake = 0;

    function automatic logic [3:1] active(input logic [1:0] m,
                                          input logic [3:1] grp);
        return (m == POWERDOWN) ? 3'b000 : grp;
    endfunction

    task automatic next_frame(input logic [3:0] w2, input logic [3:0] w3);
        logic       agree;
        logic [1:0] want;
        logic [3:1] act_was;
        agree  = (w2 == w3);
        want   = w2[3:2];
        act_was = active(ref_mode, ref_grp);
        if (agree) ref_grp = groups_of(w2[1:0]);
        if (agree && want == POWERDOWN) begin
            ref_mode = POWERDOWN;
            ref_wake = 0;
        end else if (ref_mode == POWERDOWN) begin
            if (agree) begin                      // the first wake frame
                ref_mode = AZHOLD;
                ref_wake = WAKE_FRAMES - 1;
            end
        end else if (ref_wake > 0) begin          // a later wake frame
            ref_mode = AZHOLD;
            ref_wake = ref_wake - 1;
        end else if (agree) begin
            ref_mode = (ref_mode == FOLLOWER && want == NORMAL) ? AZHOLD : want;
        end
        ref_brk = act_was ^ active(ref_mode, ref_grp);
    endtask

    always @(posedge clk) begin
        abs_edges = abs_edges + 1;
        if (abs_edges >= NEDGE) $fatal(1, "tb_sickle: run longer than its pin record");
        word_at[abs_edges] = {mode, gsel};
        tsel_at[abs_edges] = tsel;
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (edges == 1) base = abs_edges - 1;
            if (edges >= 3 && (edges - 3) % 16 == 0)
                next_frame(word_at[abs_edges - 2], word_at[abs_edges - 3]);
        end
    end
    always @(negedge rst_n) begin
        edges = 0;
        ref_mode = AZHOLD;
        ref_grp = 3'b111;
        ref_brk = 3'b000;
        ref_wake = 0;
    end

    // tsel as the bus synchroniser saw it at edge k since release (00 before).
    function automatic logic [1:0] pins_tsel(input integer k);
        return (k >= 1) ? tsel_at[base + k] : 2'b00;
    endfunction

    // Expected outputs now.
    logic       e_az, e_aze, e_amp, e_smp, e_fol, e_pd;
    logic [3:1] e_te, e_azg, e_rfg, e_grp;
    logic [1:0] e_mode;
    integer     count, frame;
    task automatic expect_now;
        logic first_half;
        logic [1:0] ts2, ts3;
        logic [3:1] act;
        first_half = clk;
        if (!rst_n || edges < 3) begin
            count = -1; frame = -1; e_mode = AZHOLD; e_grp = 3'b111;
            e_az = 1'b1; e_aze = 1'b1; e_amp = 1'b0; e_smp = 1'b0;
            e_fol = 1'b0; e_pd = 1'b0;
            e_azg = 3'b111; e_rfg = 3'b000;
        end else begin
            count = (edges - 3) % 16;
            frame = (edges - 3) / 16;
            e_mode = ref_mode;
            e_grp = ref_grp;
            e_smp = ((count >= 8) && (count <= 13)) || (count == 14 && first_half);
            if (e_mode == NORMAL) begin
                e_az  = (count <= 6);
                e_aze = (count <= 5) || (count == 6 && first_half);
                e_amp = (count >= 8) && (count <= 14);
            end else begin
                e_az = 1'b1; e_aze = 1'b1; e_amp = (e_mode == POWERDOWN);
            end
            e_fol = (e_mode == FOLLOWER);
            e_pd  = (e_mode == POWERDOWN);
            act = active(e_mode, e_grp);
            for (int k = 1; k <= 3; k++) begin
                if (count == 0 && ref_brk[k]) begin
                    e_azg[k] = 1'b0; e_rfg[k] = 1'b0;
                end else if (act[k]) begin
                    e_azg[k] = e_az; e_rfg[k] = e_amp;
                end else begin
                    e_azg[k] = 1'b0; e_rfg[k] = 1'b1;
                end
            end
        end
        if (!rst_n || edges < 3) e_te = 3'b000;
        else begin
            ts2 = pins_tsel(edges - 2);
            ts3 = pins_tsel(edges - 3);
            if (ts2 != ts3 || ref_mode == NORMAL) e_te = 3'b000;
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
                $display("FAIL t=%0.3f ns edges=%0d count=%0d mode=%b groups=%b: %s",
                         $realtime, edges, count, e_mode, e_grp, what);
        end
    endtask

    task automatic check_real(input string what, input real got,
                              input real want, input real tol);
        checks = checks + 1;
        if (!(got - want <= tol && want - got <= tol)) begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL t=%0.3f ns count=%0d mode=%b groups=%b: %s = %0.6f V, want %0.6f +- %0.6f",
                         $realtime, count, e_mode, e_grp, what, got, want, tol);
        end
    endtask

    // Toggle counters since the last sample, one a bit.
    integer tg_az = 0, tg_aze = 0, tg_amp = 0, tg_smp = 0, tg_fol = 0, tg_pd = 0;
    integer tg_te [1:3] = '{0, 0, 0};
    integer tg_azg [1:3] = '{0, 0, 0};
    integer tg_rfg [1:3] = '{0, 0, 0};
    always @(az)  tg_az  = tg_az  + 1;
    always @(aze) tg_aze = tg_aze + 1;
    always @(amp) tg_amp = tg_amp + 1;
    always @(smp) tg_smp = tg_smp + 1;
    always @(fol) tg_fol = tg_fol + 1;
    always @(pd)  tg_pd  = tg_pd  + 1;
    for (genvar k = 1; k <= 3; k++) begin : g_toggle
        always @(te[k])  tg_te[k]  = tg_te[k]  + 1;
        always @(azg[k]) tg_azg[k] = tg_azg[k] + 1;
        always @(rfg[k]) tg_rfg[k] = tg_rfg[k] + 1;
    end

    function automatic logic toggles_ok();
        logic ok;
        ok = tg_az <= 1 && tg_aze <= 1 && tg_amp <= 1 && tg_smp <= 1 &&
             tg_fol <= 1 && tg_pd <= 1;
        for (int k = 1; k <= 3; k++)
            ok = ok && tg_te[k] <= 1 && tg_azg[k] <= 1 && tg_rfg[k] <= 1;
        return ok;
    endfunction

    // Every quarter clock.
    initial begin
        #(TCLK / 8);
        forever begin
            expect_now;
            if (started) begin
                check($sformatf("an output is unknown: az %b aze %b amp %b smp %b fol %b te %b pd %b azg %b rfg %b",
                                az, aze, amp, smp, fol, te, pd, azg, rfg),
                      (^{az, aze, amp, smp, fol, te, pd, azg, rfg}) !== 1'bx);
                check("az",  az  === e_az);
                check("aze", aze === e_aze);
                check("amp", amp === e_amp);
                check("smp", smp === e_smp);
                check("fol", fol === e_fol);
                check("te",  te  === e_te);
                check("pd",  pd  === e_pd);
                check($sformatf("azg %b, want %b", azg, e_azg), azg === e_azg);
                check($sformatf("rfg %b, want %b", rfg, e_rfg), rfg === e_rfg);
                check("az and amp together outside power-down",
                      !(az === 1'b1 && amp === 1'b1) || (pd === 1'b1 && e_mode == POWERDOWN));
                check("azg and rfg of a group together", (azg & rfg) === 3'b000);
                check("aze without az", !(aze === 1'b1 && az !== 1'b1));
                check("glitch", toggles_ok());
                check("the bus drives without a gate", atb_on === (|te));
            end
            tg_az = 0; tg_aze = 0; tg_amp = 0; tg_smp = 0; tg_fol = 0; tg_pd = 0;
            for (int k = 1; k <= 3; k++) begin
                tg_te[k] = 0; tg_azg[k] = 0; tg_rfg[k] = 0;
            end
            #(TCLK / 4);
        end
    end

    // Overlaps at any instant that outlasts a picosecond.
    always @(az or amp or pd) if (started && az === 1'b1 && amp === 1'b1 && pd !== 1'b1) begin
        #(0.001);
        if (az === 1'b1 && amp === 1'b1 && pd !== 1'b1)
            check("az and amp overlap outside power-down", 1'b0);
    end
    always @(azg or rfg) if (started && (azg & rfg) !== 3'b000) begin
        #(0.001);
        if ((azg & rfg) !== 3'b000) check("azg and rfg overlap", 1'b0);
    end

    // The model in each mode.
    real vin_az;
    integer held_checks = 0, mode_checks = 0, bus_checks = 0;
    integer held_at [1:4] = '{0, 0, 0, 0};   // normal frames at 1, 2, 4 units
    integer pd_checks = 0;
    always @(negedge aze) vin_az = vin;
    always @(negedge smp) if (started && rst_n && e_mode == NORMAL && count == 14) begin
        real d, want;
        integer units;
        units = units_of(e_grp);
        #(5.0);
        d = vin_az - vref;
        if (units == 4)
            want = vref + u_model.gain * (d + u_model.vos
                   + u_model.psr_az * (vdd - u_model.vdd0))
                   + u_model.a2 * d * d + u_model.a3 * d * d * d;
        else if (units == 2)
            want = vref + u_model.gain2 * (d + u_model.vos2);
        else
            want = vref + u_model.gain1 * (d + u_model.vos1);
        check_real($sformatf("normal, gain of %0d units: held output", units),
                   vsamp, want, 2e-3);
        held_checks = held_checks + 1;
        held_at[units] = held_at[units] + 1;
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
        if (started && rst_n && count == 12 && frame >= 0 && e_mode != NORMAL) begin
            if (e_mode == POWERDOWN) begin
                check_real("power-down: VOUT", vout, vref, 1e-9);
                pd_checks = pd_checks + 1;
            end else if (e_mode == FOLLOWER)
                check_real("follower: VOUT", vout, vin + u_model.vos_raw, 1e-5);
            else
                check_real("azhold: VOUT", vout, u_model.vcm + u_model.vos_raw, 1e-5);
            mode_checks = mode_checks + 1;
            if (te === 3'b001) begin
                check_real("bus: ATB(VOUT)", atb, vout, 1e-9);
                atb_vout = atb;
                have_vout = 1'b1;
            end else if (te === 3'b010) begin
                check_real("bus: ATB(NB)", atb,
                           (e_mode == POWERDOWN) ? 0.0 : u_model.vnb, 1e-9);
            end else if (te === 3'b100) begin
                check_real("bus: ATB(INP)", atb,
                           (e_mode == POWERDOWN) ? 0.0 :
                           (e_mode == FOLLOWER) ? vin : u_model.vcm, 1e-9);
                atb_inp = atb;
                if (e_mode == AZHOLD && have_vout)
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

    task automatic release_reset(input real low_ns);
        rst_n = 1'b0;
        #(low_ns) rst_n = 1'b1;
    endtask

    // Every change between two of four codes once: 0 1 2 3 0 2 1 3 2 0 3 1 0.
    integer order [13] = '{0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0};
    // The gain moved with the mode at some of those changes.
    integer gorder [13] = '{0, 0, 1, 1, 2, 2, 0, 3, 1, 2, 0, 1, 0};
    // Where the pins move before a boundary: count and share of the clock.
    integer pos_c [8] = '{13, 13, 14, 14, 14, 15, 15, 15};
    real    pos_x [8] = '{0.5, 0.95, 0.05, 0.5, 0.95, 0.05, 0.5, 0.95};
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
        // the modes, three frames each (six after power-down), pins moved at
        // count 5 of the frame before; tsel on VOUT, then INP or NB, then open
        f = 3;
        for (int i = 1; i < 13; i++) begin
            wait_count(f, 5, 0.37);
            mode = order[i][1:0];
            gsel = gorder[i][1:0];
            vin = 0.8 + 0.015 * i;
            wait_count(f + 1, 3, 0.2);  tsel = 2'b01;
            wait_count(f + 2, 3, 0.6);  tsel = (i % 2) ? 2'b11 : 2'b10;
            wait_count(f + 3, 3, 0.1);  tsel = 2'b00;
            f = f + ((order[i - 1] == 3) ? 6 : 3);
        end
        // VOUT then INP on the bus across two azhold frames: the raw offset
        wait_count(f, 5, 0.5); mode = AZHOLD; tsel = 2'b01;
        wait_count(f + 2, 2, 0.5); tsel = 2'b11;
        wait_count(f + 3, 2, 0.5); tsel = 2'b00; mode = NORMAL;
        f = f + 4;
        // the gain codes in normal mode, two frames each, VIN moved in AMP
        for (int i = 1; i < 13; i++) begin
            wait_count(f, 5 + (i % 4) * 2, 0.45);
            gsel = order[i][1:0];
            wait_count(f + 1, 10, 0.3); vin = 0.81 + 0.014 * i;
            f = f + 2;
        end
        // and in azhold and follower, one frame each
        wait_count(f, 5, 0.5); mode = AZHOLD;
        f = f + 2;
        for (int i = 1; i < 13; i++) begin
            wait_count(f, 9, 0.5);
            gsel = order[i][1:0];
            if (i == 7) mode = FOLLOWER;
            f = f + 1;
        end
        // mode and gain together, on either side of the edges that take them
        // (counts 14 and 15 sample the word that the boundary compares);
        // once a pair with power-down and back, once normal and azhold
        wait_count(f, 3, 0.5); mode = NORMAL; gsel = 2'b00; vin = 0.97;
        f = f + 3;
        for (int i = 0; i < 8; i++) begin
            wait_count(f, pos_c[i], pos_x[i]);
            {mode, gsel} = (i % 2) ? 4'b0001 : 4'b1110;
            f = f + ((i % 2) ? 7 : 2);       // the wake frames, then a frame
        end
        for (int i = 0; i < 8; i++) begin
            wait_count(f, pos_c[i], pos_x[i]);
            {mode, gsel} = (i % 2) ? 4'b0010 : 4'b0101;
            f = f + 2;
        end
        // staggered: one bit, then another a clock later, at counts 11 to 15
        // (a mode bit then a gain bit, and the other way round)
        wait_count(f, 3, 0.5); {mode, gsel} = 4'b0000;
        f = f + 2;
        for (int c = 11; c <= 15; c++) begin
            wait_count(f, c, 0.5);  mode[0] = 1'b1;     // azhold
            wait_count(f, c + 1, 0.5); gsel[1] = 1'b1;  // gain 1
            f = f + 2;
            wait_count(f, c, 0.5);  gsel[1] = 1'b0;     // gain 4
            wait_count(f, c + 1, 0.5); mode[0] = 1'b0;  // normal
            f = f + 2;
            wait_count(f, c, 0.5);  gsel[0] = 1'b1;     // gain 2
            wait_count(f, c + 1, 0.5); mode[1] = 1'b1;  // follower
            f = f + 2;
            wait_count(f, c, 0.5);  mode[1] = 1'b0;     // normal (azhold first)
            wait_count(f, c + 1, 0.5); gsel[0] = 1'b0;  // gain 4
            f = f + 3;
        end
        // power-down left, and asked again in the second wake frame
        wait_count(f, 5, 0.5); {mode, gsel} = 4'b1100;
        wait_count(f + 2, 5, 0.5); {mode, gsel} = 4'b0010;
        wait_count(f + 4, 5, 0.5); {mode, gsel} = 4'b1110;
        wait_count(f + 6, 5, 0.5); {mode, gsel} = 4'b0001;
        f = f + 11;
        // resets. In AMP at gain 2 (count 10)
        wait_count(f, 10, 0.5); release_reset(170.0);
        // in AMP at gain 4 (count 14, first half: smp high)
        mode = NORMAL; gsel = 2'b00;
        wait_count(2, 14, 0.2); release_reset(210.0);
        // in count 6's second half (aze low, az high)
        wait_count(2, 6, 0.7); release_reset(333.0);
        // in azhold at gain 1 (idle groups on VREF)
        mode = AZHOLD; gsel = 2'b10;
        wait_count(2, 9, 0.3); release_reset(140.0);
        // in the break clock of a gain change (count 0, gain 1 to gain 4)
        gsel = 2'b00;
        wait_count(1, 5, 0.5); gsel = 2'b10;
        wait_count(2, 5, 0.5); gsel = 2'b00;
        wait_count(3, 0, 0.5); release_reset(190.0);
        // in power-down, the pins staying on it: the release goes straight
        // back to power-down
        mode = POWERDOWN; tsel = 2'b01;
        wait_count(2, 7, 0.5); release_reset(150.0);
        // in power-down, the pins on normal: the release goes to normal
        // without wake frames
        wait_count(2, 9, 0.5); mode = NORMAL; gsel = 2'b01; tsel = 2'b00;
        release_reset(150.0);
        // in a wake frame (the second)
        wait_count(1, 5, 0.5); mode = POWERDOWN; gsel = 2'b00;
        wait_count(3, 5, 0.5); mode = FOLLOWER;
        wait_count(5, 11, 0.5); release_reset(260.0);
        // follower, then reset in its second frame with the bus on INP
        mode = FOLLOWER; tsel = 2'b11;
        wait_count(2, 10, 0.4); rst_n = 1'b0;
        #(120.0) rst_n = 1'b1; mode = NORMAL; tsel = 2'b00; gsel = 2'b00;
        wait_count(3, 0, 0.5);
        $display("checks = %0d", checks);
        $display("held_checks = %0d", held_checks);
        $display("mode_checks = %0d", mode_checks);
        $display("bus_checks = %0d", bus_checks);
        $display("held outputs at gains 4, 2, 1: %0d, %0d, %0d; power-down frames: %0d",
                 held_at[4], held_at[2], held_at[1], pd_checks);
        // enough checked: the model's output in every mode and gain, the bus
        if (held_checks < 30 || held_at[2] < 5 || held_at[1] < 5 ||
            pd_checks < 10 || mode_checks < 60 || bus_checks < 10 ||
            checks < 100000) begin
            $display("too little checked");
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
