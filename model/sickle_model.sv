// sickle_model: real-number model of the sickle-zero stage, frame by frame
// on the phases that rtl/sickle_seq.sv makes, with the SAR sampler (2 pF on
// SMP) that loads it in the channel.
//
// Parameters (read by name from the file given by +sickle_params=FILE, which
// scripts/model_char.py writes from a transistor run of the extracted stage
// at the bench's corner; none is typed in here):
//   gain, vos            VOUT = VREF + gain (d + vos) + a2 d^2 + a3 d^3,
//   a2, a3               d = VIN - VREF, VIN sampled as S3 opens (AZE falls:
//                        bottom-plate sampling fixes X's charge then)
//   vos_raw, vcm, vnb    the op-amp's raw offset (VOUT - INP in AZ), INP, NB
//   psr_az, psr_amp      input-referred offset per volt of VDD: at S3's
//                        opening (against vdd0), and moved from then to now
//   vdd0                 the supply at which vos holds
//   sr, tau              slew rate (V/ns) and linear time constant (ns)
//   vstart               AMP's move starts this share of the way from the AZ
//                        level to the sampler's last held value
//
// Transfer:
//   AZ (aze high)        OUT -> vcm + vos_raw; follower (fol): VIN + vos_raw
//   AMP (amp high)       OUT -> VREF + gain (d + vos + psr_az (vdd_az - vdd0)
//                               + psr_amp (VDD - vdd_az)) + a2 d^2 + a3 d^3
//   between phases       OUT holds its target
// Each move slews at sr until it is sr tau from its target, then closes
// exponentially with tau (both memoryless, so a new target mid-move starts a
// new move from where OUT is). The sampler follows OUT while smp is high; at
// its fall in AMP it holds the AMP target: the transfer's terms are fitted
// to the transistors' held outputs, which carry the stage's settling at the
// hold already (a single time constant would not: the hold sits far down
// the tail, where it misses the residual by a factor of ten either way). In
// the held modes it holds OUT. The test bus: te[1] VOUT, te[2] NB, te[3] INP; atb_on is
// low with the bus open (atb then holds its last value).

`timescale 1ns/1ps

module sickle_model #(
    parameter real TSTEP = 0.25          // ns between output updates
) (
    input  real        vdd,              // supply at the stage's pin (V)
    input  real        vref,             // VREF (V)
    input  real        vin,              // VIN (V)
    input  logic       az,               // S1, S4
    input  logic       aze,              // S3
    input  logic       amp,              // S2, S5
    input  logic       smp,              // SAR sampler tracks while high
    input  logic       fol,              // SP: VIN onto INP
    input  logic [3:1] te,               // test-bus gates
    output real        vout,             // VOUT (V)
    output real        vsamp,            // the sampler's held value (V)
    output real        atb,              // test bus (V), while atb_on
    output logic       atb_on
);

    real gain, vos, a2, a3, vos_raw, vcm, vnb, psr_az, psr_amp, vdd0, sr, tau;
    real vstart;

    // Parameter file: "name = value" lines, '#' comments. A missing, unknown
    // or repeated name stops the simulation.
    task automatic load(input string path);
        integer fd, n, bit_i;
        logic [12:0] got;
        string line, name;
        real v;
        got = '0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "sickle_model: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            n = $fgets(line, fd);
            if (n <= 1 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s = %f", name, v) != 2)
                $fatal(1, "sickle_model: unparsed line in %s: %s", path, line);
            if (name == "gain") begin gain = v; bit_i = 0; end
            else if (name == "vos") begin vos = v; bit_i = 1; end
            else if (name == "a2") begin a2 = v; bit_i = 2; end
            else if (name == "a3") begin a3 = v; bit_i = 3; end
            else if (name == "vos_raw") begin vos_raw = v; bit_i = 4; end
            else if (name == "vcm") begin vcm = v; bit_i = 5; end
            else if (name == "vnb") begin vnb = v; bit_i = 6; end
            else if (name == "psr_az") begin psr_az = v; bit_i = 7; end
            else if (name == "psr_amp") begin psr_amp = v; bit_i = 8; end
            else if (name == "vdd0") begin vdd0 = v; bit_i = 9; end
            else if (name == "sr") begin sr = v; bit_i = 10; end
            else if (name == "tau") begin tau = v; bit_i = 11; end
            else if (name == "vstart") begin vstart = v; bit_i = 12; end
            else $fatal(1, "sickle_model: unknown parameter %s", name);
            if (got[bit_i]) $fatal(1, "sickle_model: %s given twice", name);
            got[bit_i] = 1'b1;
        end
        $fclose(fd);
        if (got !== 13'h1fff)
            $fatal(1, "sickle_model: %s lacks parameters (mask %h)", path, got);
        if (sr <= 0.0 || tau <= 0.0)
            $fatal(1, "sickle_model: sr and tau must be positive");
    endtask

    // The move under way: from v0 at t0 towards vt.
    real v0, t0, vt;
    // Held inputs of the frame.
    real vin_s, vref_s, vdd_az;
    logic ready = 1'b0;

    function automatic real settle(input real from, input real to,
                                   input real dt);
        real e0, vl, ts, s;
        e0 = to - from;
        vl = sr * tau;
        s  = (e0 >= 0.0) ? 1.0 : -1.0;
        if (s * e0 > vl) begin
            ts = (s * e0 - vl) / sr;
            if (dt < ts) return from + s * sr * dt;
            return to - s * vl * $exp(-(dt - ts) / tau);
        end
        return to - e0 * $exp(-dt / tau);
    endfunction

    function automatic real now_value();
        return settle(v0, vt, $realtime - t0);
    endfunction

    function automatic real az_level();
        return (fol ? vin : vcm) + vos_raw;
    endfunction

    function automatic real amp_level();
        real d;
        d = vin_s - vref_s;
        return vref_s + gain * (d + vos + psr_az * (vdd_az - vdd0)
                                + psr_amp * (vdd - vdd_az))
               + a2 * d * d + a3 * d * d * d;
    endfunction

    task automatic move_to(input real target, input real from);
        v0 = from;
        t0 = $realtime;
        vt = target;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("sickle_params=%s", path))
            $fatal(1, "sickle_model: no +sickle_params=FILE");
        load(path);
        vin_s  = vref;
        vref_s = vref;
        vdd_az = vdd0;
        v0 = vcm + vos_raw;
        vt = v0;
        t0 = 0.0;
        vout = v0;
        vsamp = v0;
        atb = 0.0;
        atb_on = 1'b0;
        ready = 1'b1;
    end

    // Phase events.
    always @(posedge aze) if (ready) move_to(az_level(), now_value());
    always @(negedge aze) if (ready) begin
        vdd_az = vdd;
        vin_s  = vin;
        vref_s = vref;
    end
    always @(posedge amp) if (ready) begin
        real va;
        va = now_value();
        move_to(amp_level(), va + vstart * (vsamp - va));
    end
    // A new target while a phase holds (VIN in follower mode, VDD in AMP).
    always @(vin or vdd or fol) if (ready) begin
        if (aze === 1'b1 && amp !== 1'b1) begin
            if (az_level() != vt) move_to(az_level(), now_value());
        end else if (amp === 1'b1) begin
            if (amp_level() != vt) move_to(amp_level(), now_value());
        end
    end

    // The hold.
    always @(negedge smp) if (ready && amp === 1'b1) vsamp = amp_level();

    // Outputs, every TSTEP.
    always begin
        #(TSTEP);
        if (ready) begin
            vout = now_value();
            if (smp === 1'b1) vsamp = vout;
            atb_on = |te;
            if (te[1] === 1'b1)      atb = vout;
            else if (te[2] === 1'b1) atb = vnb;
            else if (te[3] === 1'b1) atb = fol ? vin : vcm;
        end
    end

endmodule
