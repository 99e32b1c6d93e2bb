// kerbp phase encoder testbench
`timescale 1ns / 1ps

module kerbp_encoder_tb;

    localparam real PERIOD = 23.364;
    localparam real SETTLE = PERIOD / 4;
    localparam int RUN_PERIODS = 40;
    localparam int RESET_PERIODS = 3;
    localparam int RELEASES = 6;

    logic clk = 1'b0;
    logic rst_n;
    wire ga, gb, x1, ix1, x2, ix2, run;

    kerbp_encoder dut (.*);

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    // reference state, counted from the release of rst_n
    bit released = 0;
    int rises = 0;
    bit running = 0;

    // A declaration's initial value makes no edge, so the asynchronous reset
    // would never fire: drive it low from an initial block at time 0.
    initial rst_n = 1'b0;

    // slots end on falling edges, the encoder switches in mid-slot
    initial forever #(PERIOD / 2) clk = ~clk;

    // follow the release through two rising edges and one falling edge
    always @(posedge clk) if (released) rises++;
    always @(negedge clk) if (released && rises >= 2) running = 1;

    always @(rst_n) begin
        released = rst_n === 1'b1;
        rises = 0;
        running = 0;
    end

    // expected outputs: ga rises in mid-p1 and falls in mid-p2, x2 toggles
    // in mid-p1 and x1 in mid-p2
    function automatic logic [6:0] expected();
        int middles = running ? (rises > 2 ? rises - 2 : 0) : 0;
        logic ga_ref = middles % 2;
        logic x2_ref = ((middles + 1) / 2) % 2;
        logic x1_ref = (middles / 2) % 2;
        return {ga_ref, ~ga_ref, x1_ref, ~x1_ref, x2_ref, ~x2_ref, running};
    endfunction

    task automatic check(string where);
        logic [6:0] seen = {ga, gb, x1, ix1, x2, ix2, run};
        logic [6:0] want = expected();
        checks++;
        if ($isunknown(seen)) begin
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if ($isunknown(seen[bit_index])) unknowns++;
        end
        if (seen !== want) begin
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if (seen[bit_index] !== want[bit_index]) failures++;
            if (failures <= 20)
                $display("mismatch at %0.3f ns (%s): ga gb x1 ix1 x2 ix2 run = %b, expected %b",
                         $realtime, where, seen, want);
        end
    endtask

    // compare a quarter period after every edge of either polarity
    always @(posedge clk) begin
        #(SETTLE);
        check("after rising edge");
    end

    always @(negedge clk) begin
        #(SETTLE);
        check("after falling edge");
    end

    // reset release and assertion points, in periods after a falling edge
    function automatic real release_at(int index);
        case (index)
            0: return 0.10;
            1: return 0.35;
            2: return 0.45;
            3: return 0.60;
            4: return 0.85;
            default: return 0.95;
        endcase
    endfunction

    function automatic real assert_at(int index);
        case (index)
            0: return 0.60;
            1: return 0.10;
            2: return 0.30;
            3: return 0.80;
            4: return 0.40;
            default: return 0.15;
        endcase
    endfunction

    task automatic at_fraction(real fraction);
        @(negedge clk);
        #(fraction * PERIOD);
    endtask

    initial begin
        $display("encoder_tb: reset from time 0, %0d releases", RELEASES);
        repeat (RESET_PERIODS) @(negedge clk);

        for (int index = 0; index < RELEASES; index++) begin
            at_fraction(release_at(index));
            rst_n = 1'b1;

            // stop each run at a different point of the four-slot sequence
            repeat (RUN_PERIODS + index) @(negedge clk);

            // assert reset mid-run and check that it acts without a clock edge
            at_fraction(assert_at(index));
            rst_n = 1'b0;
            #2 check("after reset assertion");
            repeat (RESET_PERIODS) @(negedge clk);
            $display("encoder_tb: release %0d of %0d done, %0d checks, %0d failures",
                     index + 1, RELEASES, checks, failures);
        end

        #(PERIOD);
        $display("encoder_tb summary: checks %0d failures %0d unknowns %0d",
                 checks, failures, unknowns);
        $finish;
    end

endmodule
