`timescale 1ns / 1ps

// Bit-level ports for d_cosim, in the pin order of vm_ctrl_cells
module vm_ctrl_cosim (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic CODE0,
    input  logic CODE1,
    input  logic CODE2,
    input  logic CODE3,
    input  logic CODE4,
    input  logic CODE5,
    output logic SI,
    output logic MI0,
    output logic MI1,
    output logic MI2,
    output logic MI3,
    output logic MI4,
    output logic SQ,
    output logic MQ0,
    output logic MQ1,
    output logic MQ2,
    output logic MQ3,
    output logic MQ4
);

    vm_ctrl ctrl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .EN    (EN),
        .CODE  ({CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
        .SI    (SI),
        .MI    ({MI4, MI3, MI2, MI1, MI0}),
        .SQ    (SQ),
        .MQ    ({MQ4, MQ3, MQ2, MQ1, MQ0})
    );

endmodule
