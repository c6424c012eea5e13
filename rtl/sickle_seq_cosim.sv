// sickle_seq_cosim: thin wrapper of sickle_seq for ngspice's d_cosim (Icarus).
// Simulation only; not synthesised.
//
// One input vector and one output vector, MSB first as d_cosim lists them:
//   din  = {clk, rst_n, mode[1], mode[0], tsel[1], tsel[0]}
//   dout = {az_b, aze_b, amp, smp, fol, te[3], te[2], te[1]}
//
// az and aze leave inverted (az_b, aze_b) and the frame's dac_bridges invert
// them back (~ on the bridge inputs, benches/seq_frame.spice). d_cosim starts
// every output at 0 and the RTL's flops are unknown until their first event,
// so with this polarity the all-zero start is exactly the reset state
// (az = aze = 1, amp = smp = fol = te = 0), at the DC operating point too.
//
// d_cosim passes an input only when it changes, so a rst_n that is low from
// t = 0 gives the RTL no falling edge; rst_i copies rst_n once at time 0
// (after the RTL's processes have started) and on every change, which turns
// that level into the edge that asserts the asynchronous reset.

`timescale 1ns/1ps

module sickle_seq_cosim (
    input  logic [5:0] din,
    output logic [7:0] dout
);

    logic rst_i;
    initial begin
        rst_i = 1'b1;
        #0 rst_i = din[4];
        forever @(din[4]) rst_i = din[4];
    end

    logic       az, aze, amp, smp, fol;
    logic [3:1] te;

    sickle_seq u_seq (
        .clk  (din[5]),
        .rst_n(rst_i),
        .mode (din[3:2]),
        .tsel (din[1:0]),
        .az   (az),
        .aze  (aze),
        .amp  (amp),
        .smp  (smp),
        .fol  (fol),
        .te   (te)
    );

    assign dout = {~az, ~aze, amp, smp, fol, te};

endmodule
