// sickle_model: real-number model of the sickle-zero stage, frame by frame
// on the phases that rtl/sickle_seq.sv makes, with the SAR sampler (2 pF on
// SMP) that loads it in the channel.
//
// Parameters (read by name from the file given by +sickle_params=FILE, which
// scripts/model_char.py writes from a transistor run of the extracted stage
// at the bench's corner; none is typed in here):
//   gain, vos            gain 4: VOUT = VREF + gain (d + vos) + a2 d^2 + a3 d^3,
//   a2, a3               d = VIN - VREF, VIN sampled as S3 opens (AZE falls:
//                        bottom-plate sampling fixes X's charge then)
//   gain2, vos2          gain 2 (two units on VIN), and its input-referred
//                        residual offset; optional (below)
//   gain1, vos1          gain 1 (one unit on VIN), likewise
//   vos_raw, vcm, vnb    the op-amp's raw offset (VOUT - INP in AZ), INP, NB
//   psr_az, psr_amp      input-referred offset per volt of VDD: at S3's
//                        opening (against vdd0), and moved from then to now
//   vdd0                 the supply at which vos holds
//   sr, tau              slew rate (V/ns) and linear time constant (ns)
//   vstart               AMP's move starts this share of the way from the AZ
//                        level to the sampler's last held value
// gain2, vos2, gain1 and vos1 may be left out of the file (a characterisation
// at gain 4 only): a frame at gain 2 or 1 then stops the simulation, naming
// the missing parameter.
//
// The input units: four, in three gain groups of n = 1, 1, 2 units, each
// group k with its bottom plate on its own lines: VIN while azg[k] is high
// (S1), VREF while rfg[k] is high (S2), held (floating) otherwise. The
// frame's setting g is the number of units whose plate was on VIN as S3
// opened (AZE falls): 4, 2 or 1, with gain_g, vos_g the parameters above
// (gain, vos at g = 4).
//
// Transfer:
//   AZ (aze high)        OUT -> vcm + vos_raw; follower (fol): VIN + vos_raw
//   AMP (amp high)       charge conservation on X, S3 open:
//                        d   = (1 / g) sum_k n_k (V_k(S3 opens) - V_k(now))
//                        OUT -> VREF_s + gain_g (d + vos_g)
//                        and at g = 4 as the transistors were fitted:
//                               + gain (psr_az (vdd_az - vdd0)
//                                       + psr_amp (VDD - vdd_az))
//                               + a2 d^2 + a3 d^3
//                        (VREF_s, vdd_az: VREF and VDD as S3 opened). With
//                        every plate back on VREF, d = VIN_s - VREF; a plate
//                        left off VREF in AMP shows in d.
//   between phases       OUT holds its target
//   power-down (pd)      OUT = VREF at once and throughout (S4 and S5 park
//                        VOUT on VREF; the op-amp is off). When pd falls the
//                        sequencer is in azhold, and OUT moves from VREF to
//                        the AZ level as any move does. The bias waking is not
//                        modelled: the sequencer's wake frames hold the stage
//                        in azhold (rtl/sickle_seq.sv) while it does.
// Each move slews at sr until it is sr tau from its target, then closes
// exponentially with tau (both memoryless, so a new target mid-move starts a
// new move from where OUT is). The sampler follows OUT while smp is high; at
// its fall in AMP it holds the AMP target: the transfer's terms are fitted
// to the transistors' held outputs, which carry the stage's settling at the
// hold already (a single time constant would not: the hold sits far down
// the tail, where it misses the residual by a factor of ten either way). In
// the held modes it holds OUT. The test bus: te[1] VOUT, te[2] NB, te[3] INP;
// in power-down NB and INP read 0 (bias and VCM buffer off). atb_on is low
// with the bus open (atb then holds its last value).

`timescale 1ns/1ps

module sickle_model #(
    parameter real TSTEP = 0.25          // ns between output updates
) (
    input  real        vdd,              // supply at the stage's pin (V)
    input  real        vref,             // VREF (V)
    input  real        vin,              // VIN (V)
    input  logic       az,               // S4
    input  logic       aze,              // S3
    input  logic       amp,              // S5
    input  logic       smp,              // SAR sampler tracks while high
    input  logic       fol,              // SP: VIN onto INP
    input  logic [3:1] te,               // test-bus gates
    input  logic       pd,               // power-down
    input  logic [3:1] azg,              // S1 of each gain group: VIN
    input  logic [3:1] rfg,              // S2 of each gain group: VREF
    output real        vout,             // VOUT (V)
    output real        vsamp,            // the sampler's held value (V)
    output real        atb,              // test bus (V), while atb_on
    output logic       atb_on
);

    real gain, vos, a2, a3, vos_raw, vcm, vnb, psr_az, psr_amp, vdd0, sr, tau;
    real vstart, gain2, vos2, gain1, vos1;

    // Parameter file: "name = value" lines, '#' comments. A missing (but
    // gain2, vos2, gain1, vos1), unknown or repeated name stops the
    // simulation.
    localparam int NPAR = 17;
    localparam logic [NPAR-1:0] NEEDED = 17'h01fff;   // all but the last four
    logic [NPAR-1:0] got;
    string param_file;

    task automatic load(input string path);
        integer fd, n, bit_i;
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
            else if (name == "gain2") begin gain2 = v; bit_i = 13; end
            else if (name == "vos2") begin vos2 = v; bit_i = 14; end
            else if (name == "gain1") begin gain1 = v; bit_i = 15; end
            else if (name == "vos1") begin vos1 = v; bit_i = 16; end
            else $fatal(1, "sickle_model: unknown parameter %s", name);
            if (got[bit_i]) $fatal(1, "sickle_model: %s given twice", name);
            got[bit_i] = 1'b1;
        end
        $fclose(fd);
        if ((got & NEEDED) !== NEEDED)
            $fatal(1, "sickle_model: %s lacks parameters (mask %h)", path, got);
        if (sr <= 0.0 || tau <= 0.0)
            $fatal(1, "sickle_model: sr and tau must be positive");
    endtask

    // The frame's gain and residual offset at g units on VIN; a gain the
    // file lacks stops the simulation.
    real gain_g, vos_g;
    task automatic take_gain(input integer units);
        case (units)
            4: begin gain_g = gain; vos_g = vos; end
            2: begin
                if (!got[13]) $fatal(1, "sickle_model: a frame at gain 2 and no gain2 in %s", param_file);
                if (!got[14]) $fatal(1, "sickle_model: a frame at gain 2 and no vos2 in %s", param_file);
                gain_g = gain2; vos_g = vos2;
            end
            1: begin
                if (!got[15]) $fatal(1, "sickle_model: a frame at gain 1 and no gain1 in %s", param_file);
                if (!got[16]) $fatal(1, "sickle_model: a frame at gain 1 and no vos1 in %s", param_file);
                gain_g = gain1; vos_g = vos1;
            end
            default: $fatal(1, "sickle_model: %0d units on VIN as S3 opened (azg = %b): no such gain",
                            units, azg);
        endcase
    endtask

    // The groups' bottom plates: units n_k, the voltage held while both
    // switches are open, and the voltage as S3 opened.
    function automatic integer n_units(input integer k);
        return (k == 3) ? 2 : 1;        // groups 1, 2: one unit; group 3: two
    endfunction
    real v_held [1:3];
    real v_az   [1:3];
    integer g;                          // units on VIN as S3 opened

    function automatic real plate(input integer k);
        if (azg[k] === 1'b1) return vin;
        if (rfg[k] === 1'b1) return vref;
        return v_held[k];
    endfunction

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

    // Input-referred signal: the plates' charge moved since S3 opened, per
    // unit of the frame's setting.
    function automatic real d_in();
        real q;
        q = 0.0;
        for (int k = 1; k <= 3; k++) q += n_units(k) * (v_az[k] - plate(k));
        return q / g;
    endfunction

    function automatic real amp_level();
        real d, v;
        d = d_in();
        v = vref_s + gain_g * (d + vos_g);
        if (g == 4)
            v += gain * (psr_az * (vdd_az - vdd0) + psr_amp * (vdd - vdd_az))
                 + a2 * d * d + a3 * d * d * d;
        return v;
    endfunction

    task automatic move_to(input real target, input real from);
        v0 = from;
        t0 = $realtime;
        vt = target;
    endtask

    initial begin
        if (!$value$plusargs("sickle_params=%s", param_file))
            $fatal(1, "sickle_model: no +sickle_params=FILE");
        load(param_file);
        vin_s  = vref;
        vref_s = vref;
        vdd_az = vdd0;
        g = 4;
        gain_g = gain;
        vos_g = vos;
        for (int k = 1; k <= 3; k++) begin
            v_held[k] = vref;
            v_az[k] = vref;
        end
        v0 = vcm + vos_raw;
        vt = v0;
        t0 = 0.0;
        vout = v0;
        vsamp = v0;
        atb = 0.0;
        atb_on = 1'b0;
        ready = 1'b1;
    end

    // Phase events. AMP's move starts at amp's rise; lines that move on the
    // same clock edge (the groups' rfg) may come before or after it in the
    // same instant, so a new target then keeps that start (amp_t, amp_from).
    real amp_t = -1.0, amp_from;
    logic pd_was = 1'b0;
    always @(pd) if (ready) begin
        if (pd === 1'b1) move_to(vref, vref);
        else if (pd_was === 1'b1) move_to(az_level(), vref);
        pd_was = pd;
    end
    always @(posedge aze) if (ready && pd !== 1'b1) move_to(az_level(), now_value());
    always @(negedge aze) if (ready) begin
        vdd_az = vdd;
        vin_s  = vin;
        vref_s = vref;
        g = 0;
        for (int k = 1; k <= 3; k++) begin
            v_az[k] = plate(k);
            if (azg[k] === 1'b1) g += n_units(k);
        end
        take_gain(g);
    end
    always @(posedge amp) if (ready && pd !== 1'b1) begin
        real va;
        va = now_value();
        amp_t = $realtime;
        amp_from = va + vstart * (vsamp - va);
        move_to(amp_level(), amp_from);
    end
    // A new target while a phase holds (VIN in follower mode, VDD in AMP, a
    // plate's line in AMP, VREF in power-down). A plate whose switch opens
    // keeps the voltage it was on, set here before the target is worked out.
    logic [3:1] azg_was = 3'b000, rfg_was = 3'b000;
    always @(vin or vdd or vref or fol or azg or rfg) if (ready) begin
        for (int k = 1; k <= 3; k++) begin
            if (azg_was[k] === 1'b1 && azg[k] !== 1'b1) v_held[k] = vin;
            if (rfg_was[k] === 1'b1 && rfg[k] !== 1'b1) v_held[k] = vref;
        end
        azg_was = azg;
        rfg_was = rfg;
        if (pd === 1'b1) begin
            if (vt != vref) move_to(vref, vref);
        end else if (aze === 1'b1 && amp !== 1'b1) begin
            if (az_level() != vt) move_to(az_level(), now_value());
        end else if (amp === 1'b1) begin
            if (amp_level() != vt)
                move_to(amp_level(), ($realtime == amp_t) ? amp_from : now_value());
        end
    end

    // The hold.
    always @(negedge smp) if (ready && amp === 1'b1 && pd !== 1'b1) vsamp = amp_level();

    // Outputs, every TSTEP.
    always begin
        #(TSTEP);
        if (ready) begin
            vout = (pd === 1'b1) ? vref : now_value();
            if (smp === 1'b1) vsamp = vout;
            atb_on = |te;
            if (te[1] === 1'b1)      atb = vout;
            else if (te[2] === 1'b1) atb = (pd === 1'b1) ? 0.0 : vnb;
            else if (te[3] === 1'b1) atb = (pd === 1'b1) ? 0.0 : (fol ? vin : vcm);
        end
    end

endmodule
