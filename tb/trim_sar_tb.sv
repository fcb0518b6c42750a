// Trim search testbench

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD = 195.3;
    localparam real TARGET = 78.0;
    localparam real START_DELAY = 6.0;
    localparam real LATCH_DELAY = 90.0;
    localparam real CHECK_DELAY = 150.0;
    localparam real MARGIN = 0.1;
    localparam int  BITS = 5;
    localparam int  SHORTEST_SEARCH = 1 + 2 * BITS;
    localparam int  LONGEST_SEARCH = 40;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       TRIM_EN = 1'b0;
    logic       TOO_LONG = 1'b0;
    logic [4:0] FUSE = '0;
    logic [4:0] TRIM;
    logic       TRIM_HALF;
    logic [4:0] CODE;
    logic       DONE;

    real   slope;
    real   offset;
    real   half_step;
    real   case_offset;
    string case_name;
    int    cases = 0;
    int    failures = 0;

    trim_sar dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Model the core. Its pulse takes the code that TRIM holds td after the edge, and its strobe
    // flip-flop shows 90 ns after the edge whether that pulse was too long.
    always @(posedge CLK) begin : core
        real width;
        #(START_DELAY);
        width = case_offset + slope * TRIM + (TRIM_HALF ? half_step : 0.0);
        #(LATCH_DELAY - START_DELAY);
        TOO_LONG = width > TARGET;
    end

    function automatic int expected_code(real first_width);
        int code = 0;
        for (int trial = 0; trial < 2 ** BITS; trial++)
            if (first_width + slope * trial <= TARGET) code = trial;
        return code;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (TRIM %0d, TRIM_HALF %b, CODE %0d, DONE %b at %0.1f ns)",
                     case_name, what, TRIM, TRIM_HALF, CODE, DONE, $realtime);
        end
    endtask

    task automatic next_cycle();
        @(posedge CLK);
        #(CHECK_DELAY);
    endtask

    task automatic run_case(input string name, input real first_width, input logic [4:0] fuse);
        int expected;
        int cycles;
        int last_change;
        logic [4:0] last_trim;
        logic [4:0] result;

        case_name = name;
        case_offset = first_width;
        expected = expected_code(first_width);
        cases++;

        // hold TRIM_EN low on a fuse code
        FUSE = fuse;
        repeat (3) begin
            next_cycle();
            check(TRIM === fuse, "TRIM does not follow FUSE while TRIM_EN is low");
            check(TRIM_HALF === 1'b1, "TRIM_HALF is not high while TRIM_EN is low");
            check(DONE === 1'b0, "DONE is not low while TRIM_EN is low");
        end

        // raise TRIM_EN and search until DONE
        TRIM_EN = 1'b1;
        cycles = 0;
        last_change = 1;
        last_trim = TRIM;
        do begin
            next_cycle();
            cycles++;
            if (cycles > 1 && TRIM !== last_trim) begin
                check(cycles - last_change >= 2, "a search code was held for less than two cycles");
                last_change = cycles;
            end
            last_trim = TRIM;
            if (DONE !== 1'b1) check(TRIM_HALF === 1'b0, "TRIM_HALF is not low during the search");
        end while (DONE !== 1'b1 && cycles < LONGEST_SEARCH);
        check(DONE === 1'b1, "DONE never rose");
        check(cycles >= SHORTEST_SEARCH, $sformatf("DONE rose after %0d cycles, before five two-cycle steps", cycles));

        check(CODE === expected, $sformatf("CODE is not the expected %0d", expected));
        $display("trim_sar_tb: %s: first width %0.3f ns, code %0d, expected %0d, %0d cycles",
                 name, first_width, CODE, expected, cycles);

        // check the held result
        result = CODE;
        repeat (3) begin
            check(CODE === result, "CODE changed while DONE is high");
            check(TRIM === CODE, "TRIM differs from CODE when done");
            check(TRIM_HALF === 1'b1, "TRIM_HALF is not high when done");
            check(DONE === 1'b1, "DONE fell while TRIM_EN is high");
            next_cycle();
        end

        // drop TRIM_EN
        TRIM_EN = 1'b0;
        next_cycle();
        check(TRIM === fuse, "TRIM does not return to FUSE when TRIM_EN falls");
        check(TRIM_HALF === 1'b1, "TRIM_HALF is not high after TRIM_EN falls");
        check(DONE === 1'b0, "DONE stays high after TRIM_EN falls");
    endtask

    initial begin
        real slope_ps;
        real half_ps;

        // read the core's widths
        if (!$value$plusargs("slope_ps=%f", slope_ps) || !$value$plusargs("offset_ns=%f", offset)
                || !$value$plusargs("half_ps=%f", half_ps))
            $fatal(1, "trim_sar_tb: give +slope_ps, +offset_ns and +half_ps");
        slope = slope_ps * 1e-3;
        half_step = half_ps * 1e-3;
        if (slope <= 0.0) $fatal(1, "trim_sar_tb: the width must grow with the code (slope %0.3f ps)", slope_ps);
        $display("trim_sar_tb: slope %0.3f ps, offset %0.4f ns, half step %0.3f ps", slope_ps, offset, half_ps);
        case_offset = offset;

        // release reset
        repeat (2) @(posedge CLK);
        #(CHECK_DELAY) RST_N = 1'b1;

        // run the measured core and both ends of the bank
        run_case("measured core", offset, 5'd0);
        run_case("every code too long", TARGET + 0.5 * slope, 5'd31);
        run_case("no code too long", TARGET - (2 ** BITS + 0.5) * slope, 5'd21);

        // place 78 ns just above and below each step
        for (int code = 1; code < 2 ** BITS; code++) begin
            run_case($sformatf("code %0d just short", code), TARGET - (code + MARGIN) * slope, 5'((code * 13 + 7) % 32));
            run_case($sformatf("code %0d just long", code), TARGET - (code - MARGIN) * slope, 5'((code * 11 + 10) % 32));
        end

        $display("trim_sar_tb: %0d cases", cases);
        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
