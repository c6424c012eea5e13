// tb_model: runs the real-number model under the sequencer, in normal mode,
// for the agree and sfdr benches (scripts/agree.py, scripts/sfdr.py).
//
// Plusargs:
//   +sickle_params=FILE  the model's parameters (scripts/model_char.py)
//   +vdd=V               the corner's supply
//   +steps=FILE          VIN for frames 1, 2, ... one value a line; each is
//                        set at count 10 of the frame before, as the
//                        transistor benches do, or at the count given as a
//                        second number on its line
//   +sine=A +cycles=M +frames=N
//                        VIN = VREF + A sin(2 pi M k / N), k the frame from 1,
//                        moved at every falling clock edge (coherent:
//                        M cycles in N frames of 1 us)
//   +gsel=N              the sequencer's gsel pins from the start: 0 gain 4
//                        (the default), 1 gain 2, 2 gain 1
//   +out=FILE            one line a frame (0, from reset, and 1 to N):
//                        frame, time of the hold
//                        (ns), az and amp at the hold, VIN as S3 opened,
//                        the sampler's held value
//
// The clock and reset follow benches/seq_frame.spice: rising edges at
// k x 62.5 ns, rst_n released at 850 ns, count 0 of frame 0 at 1 us.

`timescale 1ns/1ps

module tb_model;

    localparam real TCLK = 62.5;
    localparam real VREF = 0.9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       az, aze, amp, smp, fol, pd;
    logic [3:1] te, azg, rfg;
    logic [1:0] gsel = 2'b00;
    real        vdd, vin, vout, vsamp, atb;
    logic       atb_on;
    real        vref = VREF;

    sickle_seq u_seq (
        .clk(clk), .rst_n(rst_n), .mode(2'b00), .tsel(2'b00), .gsel(gsel),
        .az(az), .aze(aze), .amp(amp), .smp(smp), .fol(fol), .te(te),
        .pd(pd), .azg(azg), .rfg(rfg)
    );

    sickle_model u_model (
        .vdd(vdd), .vref(vref), .vin(vin), .az(az), .aze(aze), .amp(amp),
        .smp(smp), .fol(fol), .te(te), .pd(pd), .azg(azg), .rfg(rfg),
        .vout(vout), .vsamp(vsamp), .atb(atb), .atb_on(atb_on)
    );

    // gsel from the start: the pin synchroniser fills in reset.
    initial begin
        integer gs;
        if ($value$plusargs("gsel=%d", gs)) begin
            if (gs < 0 || gs > 2) $fatal(1, "tb_model: +gsel=%0d, not 0, 1 or 2", gs);
            gsel = 2'(gs);
        end
    end

    initial begin
        #(TCLK / 2);
        forever begin
            #(TCLK / 2) clk = 1'b1;
            #(TCLK / 2) clk = 1'b0;
        end
    end

    // Stimulus.
    real    steps[$];
    real    at_count[$];
    real    amp_sine;
    integer cycles, nframes, fd_out;
    logic   sine;
    string  path;

    initial begin
        integer fd, n;
        real v, c;
        string line;
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_model: no +vdd");
        vin = VREF;
        sine = 1'b0;
        if ($value$plusargs("steps=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "tb_model: cannot open %s", path);
            while (!$feof(fd)) begin
                line = "";
                n = $fgets(line, fd);
                if (n <= 1) continue;
                n = $sscanf(line, "%f %f", v, c);
                if (n < 1)
                    $fatal(1, "tb_model: unparsed step %s", line);
                steps.push_back(v);
                at_count.push_back((n == 2) ? c : 10.0);
            end
            $fclose(fd);
            nframes = steps.size();
        end else if ($value$plusargs("sine=%f", amp_sine)) begin
            sine = 1'b1;
            if (!$value$plusargs("cycles=%d", cycles) ||
                !$value$plusargs("frames=%d", nframes))
                $fatal(1, "tb_model: +sine needs +cycles and +frames");
        end else $fatal(1, "tb_model: no +steps or +sine");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_model: no +out");
        fd_out = $fopen(path, "w");
        if (fd_out == 0) $fatal(1, "tb_model: cannot write %s", path);
        $fdisplay(fd_out, "frame t_hold_ns az amp vin_s held");
        #(1.0) rst_n = 1'b0;
        #(849.0) rst_n = 1'b1;
    end

    // VIN steps: frame j's level at count 10 (or its own) of frame j - 1.
    initial begin
        #(1.0);
        wait (sine === 1'b0 || sine === 1'b1);
        if (!sine) begin
            for (int j = 1; j <= steps.size(); j++) begin
                #(1000.0 + (j - 1) * 1000.0 + at_count[j - 1] * TCLK - $realtime);
                vin = steps[j - 1];
            end
        end
    end

    // VIN sine, moved at every falling clock edge (away from AZ's fall).
    always @(negedge clk) if (sine) begin
        vin = VREF + amp_sine *
              $sin(2.0 * 3.14159265358979 * cycles * ($realtime - 1000.0)
                   / (1000.0 * nframes));
    end

    // The record: at each hold (smp falls), 5 ns after.
    integer frame = -1;
    real    vin_az;
    always @(negedge aze) vin_az = vin;
    logic   smp_was = 1'b0;
    always @(smp) begin
        if (smp_was === 1'b1 && smp === 1'b0) record();
        smp_was = smp;
    end
    task automatic record;
        #(5.0);
        frame = frame + 1;
        $fdisplay(fd_out, "%0d %0.3f %b %b %0.9f %0.9f", frame, $realtime,
                  az, amp, vin_az, vsamp);
        if (frame >= nframes) begin
            $fclose(fd_out);
            $display("tb_model done: %0d frames", frame);
            $finish(0);
        end
    endtask

endmodule
