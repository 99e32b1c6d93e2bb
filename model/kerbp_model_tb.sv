// kerbp model testbench

`timescale 1ps / 1fs

module kerbp_model_tb;

    localparam real SLOT_PS = 1.0e12 / 42.8e6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] trim;
    int seed;
    real amplitude, frequency, phase;
    logic decision, path_b;
    real y1, y2;
    int samples, discard, code, written, seen, out;
    string file;

    kerbp_model #(`KERBP_PARAMETERS) dut (
        .clk, .rst_n, .trim, .seed, .amplitude, .frequency, .phase,
        .decision, .path_b, .y1, .y2
    );

    always #(SLOT_PS / 2) clk = ~clk;

    // read the run's settings
    initial begin
        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("discard=%d", discard)
            || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency)
            || !$value$plusargs("phase=%f", phase) || !$value$plusargs("code=%d", code)
            || !$value$plusargs("seed=%d", seed) || !$value$plusargs("out=%s", file)) begin
            $display("kerbp_model_tb: error: a setting is missing (samples, discard, amplitude, frequency, phase, code, seed, out)");
            $finish(1);
        end
        trim = code[3:0];
        out = $fopen(file, "w");
        if (out == 0) begin
            $display("kerbp_model_tb: error: can't write %s", file);
            $finish(1);
        end
        written = 0;
        seen = 0;
        #(2.5 * SLOT_PS) rst_n = 1'b1;
    end

    // write the decisions from the first path A decision after the discard
    always @(negedge clk) if (rst_n) begin
        seen++;
        if (seen > discard && (written > 0 || !path_b)) begin
            $fwrite(out, "%0d\n", decision ? 1 : -1);
            written++;
            if (written == samples) begin
                $fclose(out);
                $display("kerbp_model_tb: %0d decisions written", written);
                $finish(0);
            end
        end
    end

endmodule
