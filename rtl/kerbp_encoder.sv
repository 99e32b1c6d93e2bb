// kerbp phase encoder

module kerbp_encoder (
    input  logic clk,
    input  logic rst_n,
    output logic ga,
    output logic gb,
    output logic x1,
    output logic ix1,
    output logic x2,
    output logic ix2,
    output logic run
);

    logic [1:0] sync;

    // synchronize the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // start the phases at a slot boundary, so the first p1 is a whole slot
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) run <= 1'b0;
        else        run <= sync[1];
    end

    // divide by two on the mid-slot edges, ga high from mid-p1 to mid-p2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ga <= 1'b0;
            gb <= 1'b1;
        end else if (sync[1]) begin
            ga <= ~ga;
            gb <= ga;
        end
    end

    // toggle x1 in the middle of p2 and x2 in the middle of p1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1  <= 1'b0;
            ix1 <= 1'b1;
            x2  <= 1'b0;
            ix2 <= 1'b1;
        end else begin
            if (ga) begin
                x1  <= ~x1;
                ix1 <= x1;
            end
            if (sync[1] && !ga) begin
                x2  <= ~x2;
                ix2 <= x2;
            end
        end
    end

endmodule
