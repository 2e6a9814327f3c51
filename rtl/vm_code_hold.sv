`timescale 1ns / 1ps

// Decoder input hold for power-down

// Synthesis keeps this level apart from the decoder. Merged into it, the
// gates could move behind the first decoder stages, and a live CODE bus
// would toggle those in power-down.
(* keep_hierarchy *)
module vm_code_hold (
    input  logic       EN,
    input  logic [5:0] CODE,
    output logic [5:0] HELD
);

    assign HELD = CODE & {6{EN}};

endmodule
