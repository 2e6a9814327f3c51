`timescale 1ns / 1ps

// Latch-based clock gate
module vm_clock_gate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);

    logic enable_latched;

    always_latch
        if (!CLK)
            enable_latched <= EN;

    assign GCLK = CLK & enable_latched;

endmodule
