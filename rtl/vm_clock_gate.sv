`timescale 1ns / 1ps

// Latch-based clock gate
module vm_clock_gate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);

    logic enable_latched;

    // The latch is open only while CLK is low, so EN can move at any time
    // in the low phase without a glitch on GCLK.
    always_latch
        if (!CLK)
            enable_latched <= EN;

    assign GCLK = CLK & enable_latched;

endmodule
