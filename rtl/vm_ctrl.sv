`timescale 1ns / 1ps

// Steering control of the vector modulator
//
// The phase code is decoded into a sign and a 5-bit binary magnitude for
// each axis and registered, so every steering line moves on the same clock
// edge. The clock gate at the root of the clock net opens only while EN is
// high and the decoded state differs from the registered one, so a static
// code or power-down leaves just the gate's latch toggling. EN also holds the
// decoder's inputs at zero, and a code presented while EN is low is loaded on
// the first clock edge after EN rises.
module vm_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [5:0] CODE,
    output logic       SI,
    output logic [4:0] MI,
    output logic       SQ,
    output logic [4:0] MQ
);

    logic        clock_gated;
    logic        gate_enable;
    logic [5:0]  code_held;
    logic        sign_i, sign_q;
    logic [4:0]  magnitude_i, magnitude_q;
    logic [11:0] state_decoded;

    vm_code_hold code_hold (
        .EN   (EN),
        .CODE (CODE),
        .HELD (code_held)
    );

    vm_decoder decoder (
        .CODE        (code_held),
        .SIGN_I      (sign_i),
        .MAGNITUDE_I (magnitude_i),
        .SIGN_Q      (sign_q),
        .MAGNITUDE_Q (magnitude_q)
    );

    assign state_decoded = {sign_i, magnitude_i, sign_q, magnitude_q};

    // The comparison starts at the register, which the gated clock launches,
    // and settles in the high phase while the gate's latch is closed. In
    // power-down the hold parks the decoder at code 0, so the comparison
    // stays still however CODE moves.
    assign gate_enable = EN && (state_decoded != {SI, MI, SQ, MQ});

    vm_clock_gate clock_gate (
        .CLK  (CLK),
        .EN   (gate_enable),
        .GCLK (clock_gated)
    );

    // Steering register, reset to code 0 (I = +31, Q = 0)
    always_ff @(posedge clock_gated or negedge RST_N)
        if (!RST_N)
            {SI, MI, SQ, MQ} <= {1'b0, 5'd31, 1'b0, 5'd0};
        else
            {SI, MI, SQ, MQ} <= state_decoded;

endmodule
