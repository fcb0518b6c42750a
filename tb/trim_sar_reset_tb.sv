// Trim search reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 195.3;
    localparam real CHECK_DELAY = 150.0;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       TRIM_EN = 1'b0;
    logic       TOO_LONG = 1'b0;
    logic [4:0] FUSE = 5'b10110;
    logic [4:0] TRIM;
    logic       TRIM_HALF;
    logic [4:0] CODE;
    logic       DONE;
    logic       running = 1'b0;
    int         unknowns = 0;

    trim_sar dut (.*);

    always #(PERIOD / 2) if (running) CLK = ~CLK;

    task automatic count(input string when);
        logic [11:0] outputs;
        int found = 0;
        outputs = {TRIM, TRIM_HALF, CODE, DONE};
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) found++;
        if (found > 0) $display("trim_sar_reset_tb: %0d unknown output bits %s (TRIM %b, TRIM_HALF %b, CODE %b, DONE %b)",
                                found, when, TRIM, TRIM_HALF, CODE, DONE);
        unknowns += found;
    endtask

    task automatic reset_and_count(input string label);
        // assert reset with the clock stopped, then run it in reset
        running = 1'b0;
        #(PERIOD) RST_N = 1'b0;
        #(PERIOD) count($sformatf("in reset without a clock, %s", label));
        running = 1'b1;
        repeat (3) @(posedge CLK);
        #(CHECK_DELAY) count($sformatf("in reset with the clock, %s", label));

        // release and watch a few cycles
        RST_N = 1'b1;
        #1 count($sformatf("at release, %s", label));
        for (int cycle = 1; cycle <= 4; cycle++) begin
            @(posedge CLK);
            #(CHECK_DELAY) count($sformatf("%0d cycles after release, %s", cycle, label));
        end
        $display("trim_sar_reset_tb: %s done", label);
    endtask

    initial begin
        reset_and_count("TOO_LONG low");
        TOO_LONG = 1'bx;
        reset_and_count("TOO_LONG unknown");
        $display("unknown output bits = %0d", unknowns);
        $finish;
    end

endmodule
