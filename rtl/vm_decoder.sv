`timescale 1ns / 1ps

// Phase code to sign and magnitude per axis
//
// The low four bits pick a step within the quadrant, with I = c(r) and
// Q = c(16 - r) from the cosine table. Each step of the two high bits turns
// (I, Q) into (-Q, I), which delays the output phasor I - jQ by 90 degrees.
module vm_decoder (
    input  logic [5:0] CODE,
    output logic       SIGN_I,
    output logic [4:0] MAGNITUDE_I,
    output logic       SIGN_Q,
    output logic [4:0] MAGNITUDE_Q
);

    // round(31.3 cos(step x 5.625 deg))
    function automatic logic [4:0] cosine(input logic [4:0] step);
        case (step)
            5'd0, 5'd1, 5'd2: cosine = 5'd31;
            5'd3:             cosine = 5'd30;
            5'd4:             cosine = 5'd29;
            5'd5:             cosine = 5'd28;
            5'd6:             cosine = 5'd26;
            5'd7:             cosine = 5'd24;
            5'd8:             cosine = 5'd22;
            5'd9:             cosine = 5'd20;
            5'd10:            cosine = 5'd17;
            5'd11:            cosine = 5'd15;
            5'd12:            cosine = 5'd12;
            5'd13:            cosine = 5'd9;
            5'd14:            cosine = 5'd6;
            5'd15:            cosine = 5'd3;
            default:          cosine = 5'd0;
        endcase
    endfunction

    logic [1:0] quadrant;
    logic [3:0] step;
    logic [4:0] in_phase, quadrature;
    logic       negative_i, negative_q;

    assign quadrant   = CODE[5:4];
    assign step       = CODE[3:0];
    assign in_phase   = cosine({1'b0, step});
    assign quadrature = cosine(5'd16 - {1'b0, step});

    // Quadrant rotation
    always_comb begin
        case (quadrant)
            2'd0: begin
                MAGNITUDE_I = in_phase;   negative_i = 1'b0;
                MAGNITUDE_Q = quadrature; negative_q = 1'b0;
            end
            2'd1: begin
                MAGNITUDE_I = quadrature; negative_i = 1'b1;
                MAGNITUDE_Q = in_phase;   negative_q = 1'b0;
            end
            2'd2: begin
                MAGNITUDE_I = in_phase;   negative_i = 1'b1;
                MAGNITUDE_Q = quadrature; negative_q = 1'b1;
            end
            default: begin
                MAGNITUDE_I = quadrature; negative_i = 1'b0;
                MAGNITUDE_Q = in_phase;   negative_q = 1'b1;
            end
        endcase
    end

    // A zero magnitude carries a positive sign
    assign SIGN_I = negative_i && (MAGNITUDE_I != 5'd0);
    assign SIGN_Q = negative_q && (MAGNITUDE_Q != 5'd0);

endmodule
