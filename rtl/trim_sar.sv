// Pulse-width trim search

module trim_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM_EN,
    input  logic       TOO_LONG,
    input  logic [4:0] FUSE,
    output logic [4:0] TRIM,
    output logic       TRIM_HALF,
    output logic [4:0] CODE,
    output logic       DONE
);

    // bit under test, one-hot, zero while idle
    logic [4:0] test_bit;
    logic       judge;

    // bits kept after this step's judgement
    logic [4:0] kept;
    assign kept = TOO_LONG ? TRIM & ~test_bit : TRIM;

    // Each step takes two cycles. The pulse of the cycle in which TRIM changes starts only td after
    // that edge, so the new code may not have settled in the bank by then. The next cycle's pulse
    // is made wholly with the step's code, the core latches its TOO_LONG about 90 ns after that
    // cycle's edge, and the search reads it at the following edge.
    // TRIM_EN is taken without a synchroniser because the tester drives it in step with CLK.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            TRIM      <= '0;
            TRIM_HALF <= 1'b1;
            CODE      <= '0;
            DONE      <= 1'b0;
            test_bit  <= '0;
            judge     <= 1'b0;
        end else if (!TRIM_EN) begin
            TRIM      <= FUSE;
            TRIM_HALF <= 1'b1;
            DONE      <= 1'b0;
            test_bit  <= '0;
            judge     <= 1'b0;
        end else if (!DONE) begin
            if (test_bit == '0) begin
                // start from the MSB alone
                TRIM      <= 5'b10000;
                TRIM_HALF <= 1'b0;
                CODE      <= '0;
                test_bit  <= 5'b10000;
                judge     <= 1'b0;
            end else if (!judge) begin
                judge <= 1'b1;
            end else begin
                // drop the bit if the pulse was too long, then try the next one
                judge    <= 1'b0;
                test_bit <= test_bit >> 1;
                if (test_bit[0]) begin
                    TRIM      <= kept;
                    CODE      <= kept;
                    TRIM_HALF <= 1'b1;
                    DONE      <= 1'b1;
                end else begin
                    TRIM <= kept | (test_bit >> 1);
                end
            end
        end
    end

endmodule
