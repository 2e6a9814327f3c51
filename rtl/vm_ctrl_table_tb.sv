`timescale 1ns / 1ps

// Decoder table writer: every code through vm_ctrl, one line per code
module vm_ctrl_table_tb;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [5:0] CODE = 6'd0;
    logic       SI, SQ;
    logic [4:0] MI, MQ;

    string path;
    int    file;

    vm_ctrl dut (.*);

    always #10 CLK = ~CLK;

    initial begin
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no output file given (+table=PATH)");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        $fwrite(file, "# code SI MI SQ MQ\n");

        // Reset after time zero, so that the register's process sees an edge
        #2 RST_N = 1'b0;
        #23 RST_N = 1'b1;

        // The register is clocked only when the decoded state changes, and
        // after reset it already holds code 0's state. Code 32 is loaded
        // first, so that the row of code 0 also comes from the decoder.
        EN = 1'b1;
        CODE = 6'd32;
        @(posedge CLK) #5;

        // Each code is presented 5 ns after an edge, which leaves the
        // decoder and the comparison most of a cycle to settle in the
        // gate-level run, and read 5 ns after the edge that loads it.
        for (int code = 0; code < 64; code++) begin
            CODE = code;
            @(posedge CLK) #5;
            // Icarus returns 1 from $isunknown on a concatenation even when
            // every bit is known, so the test reduces the bits with XOR.
            if ((^{SI, MI, SQ, MQ}) === 1'bx)
                $fatal(1, "unknown output at code %0d", code);
            $fwrite(file, "%0d %0d %0d %0d %0d\n", code, SI, MI, SQ, MQ);
        end

        $fclose(file);
        $finish;
    end

endmodule
