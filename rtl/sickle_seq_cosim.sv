// sickle_seq_cosim: thin wrapper of sickle_seq for ngspice's d_cosim (Icarus).
// Simulation only; not synthesised.
//
// One input vector and one output vector, MSB first as d_cosim lists them:
//   din  = {clk, rst_n, mode[1], mode[0], tsel[1], tsel[0], gsel[1], gsel[0]}
//   dout = {az_b, aze_b, amp, smp, fol, te[3], te[2], te[1], pd,
//           azg_b[3], azg_b[2], azg_b[1], rfg[3], rfg[2], rfg[1]}
//
// az, aze and azg leave inverted (az_b, aze_b, azg_b) and the frame's
// dac_bridges invert them back (~ on the bridge inputs, benches/seq_frame.spice).
// d_cosim starts every output at 0 and the RTL's flops are unknown until
// their first event, so with this polarity the all-zero start is exactly the
// reset state (az = aze = 1, azg = 111, amp = smp = fol = pd = 0, te = 0,
// rfg = 000), at the DC operating point too.
//
// d_cosim passes an input only when it changes, so a rst_n that is low from
// t = 0 gives the RTL no falling edge; rst_i copies rst_n once at time 0
// (after the RTL's processes have started) and on every change, which turns
// that level into the edge that asserts the asynchronous reset.

`timescale 1ns/1ps

module sickle_seq_cosim (
    input  logic [7:0]  din,
    output logic [14:0] dout
);

    logic rst_i;
    initial begin
        rst_i = 1'b1;
        #0 rst_i = din[6];
        forever @(din[6]) rst_i = din[6];
    end

    logic       az, aze, amp, smp, fol, pd;
    logic [3:1] te, azg, rfg;

    sickle_seq u_seq (
        .clk  (din[7]),
        .rst_n(rst_i),
        .mode (din[5:4]),
        .tsel (din[3:2]),
        .gsel (din[1:0]),
        .az   (az),
        .aze  (aze),
        .amp  (amp),
        .smp  (smp),
        .fol  (fol),
        .te   (te),
        .pd   (pd),
        .azg  (azg),
        .rfg  (rfg)
    );

    assign dout = {~az, ~aze, amp, smp, fol, te, pd, ~azg, rfg};

endmodule
