`timescale 1ns / 1ps

// Codes 0 to 63 through vm_ctrl and vm_model, one line per registered code
module vm_model_sweep_tb;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [5:0] CODE = 6'd0;
    logic       SI, SQ;
    logic [4:0] MI, MQ;
    real        frequency_hz = 2.44e9;
    real        in_re = 1.0;
    real        in_im = 0.0;
    real        out_re, out_im;

    string table_path, sweep_path;
    int    file;
    real   magnitude, previous;

    localparam real PI = 3.14159265358979323846;

    vm_ctrl ctrl (.*);

    vm_model model (.*);

    // 50 MHz
    always #10 CLK = ~CLK;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no table given (+table=PATH)");
        if (!$value$plusargs("sweep=%s", sweep_path))
            $fatal(1, "no output file given (+sweep=PATH)");
        void'($value$plusargs("frequency_hz=%f", frequency_hz));
        model.load_table(table_path);
        file = $fopen(sweep_path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", sweep_path);
        $fwrite(file, "# code, steering bits, and out/in of the model at %g Hz\n", frequency_hz);

        // Reset after time zero, so that the register's process sees an edge
        #2 RST_N = 1'b0;
        #23 RST_N = 1'b1;
        EN = 1'b1;

        // wait out the wake-up, in steps of one clock period
        previous = -1.0;
        magnitude = 0.0;
        for (int step = 0; magnitude == 0.0 || magnitude != previous; step++) begin
            if (step == 5000)
                $fatal(1, "the model's output has not settled 100 us after EN rose");
            previous = magnitude;
            @(negedge CLK);
            magnitude = $sqrt(out_re * out_re + out_im * out_im);
        end

        for (int code = 0; code < 64; code++) begin
            @(negedge CLK) CODE = code;
            @(negedge CLK);
            if ((^{SI, MI, SQ, MQ}) === 1'bx)
                $fatal(1, "unknown steering bits at code %0d", code);
            magnitude = $sqrt(out_re * out_re + out_im * out_im);
            if (!(magnitude > 0.0))
                $fatal(1, "no output at code %0d", code);
            $fwrite(file, "code %0d SI %0d MI %0d SQ %0d MQ %0d gain_db %.6f phase_deg %.6f\n",
                    code, SI, MI, SQ, MQ, 20.0 * $log10(magnitude),
                    $atan2(out_im, out_re) * 180.0 / PI);
        end

        $fclose(file);
        $finish;
    end

endmodule
