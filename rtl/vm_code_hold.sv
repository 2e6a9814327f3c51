`timescale 1ns / 1ps

// Decoder input hold
//
// One AND gate per code bit, kept as its own level through synthesis, so
// that a live CODE bus stops at these gates and toggles nothing in the
// decoder while EN is low.
(* keep_hierarchy *)
module vm_code_hold (
    input  logic       EN,
    input  logic [5:0] CODE,
    output logic [5:0] HELD
);

    assign HELD = CODE & {6{EN}};

endmodule
