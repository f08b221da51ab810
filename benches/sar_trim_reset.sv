module sar_trim_reset;

    localparam logic [4:0] RESET_CODE = 5'd16;
    localparam int DONE_CYCLE = 19;
    localparam int CYCLES_AFTER_DONE = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_out;
    logic [4:0] trim;
    logic       cal_en;
    logic       cal_clk;
    logic       done;

    logic [4:0] target;
    int         failures = 0;
    int         checks = 0;

    sar_trim dut (.*);

    // 1 MHz clock
    // delays are in ns only with +timescale+1ns/1ps, which the co-simulated build is given as well
    always #500 clk = ~clk;

    // ideal comparator, tap above vref for every code above the target
    // cal_out is left unknown until the first strobe, as the comparator latch powers up in no defined state
    always @(posedge cal_clk)
        cal_out <= (trim > target);

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0.3f ns: %s (trim %b, cal_en %b, cal_clk %b, done %b)",
                 $realtime, what, trim, cal_en, cal_clk, done);
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the
    // reduction xor, which is x for any x or z bit, is used instead
    task automatic expect_known(string where);
        checks++;
        if ((^{trim, cal_en, cal_clk, done}) === 1'bx)
            fail({"unknown output ", where});
    endtask

    task automatic expect_reset_values(string where);
        expect_known(where);
        checks++;
        if (trim !== RESET_CODE || cal_en !== 1'b0 || cal_clk !== 1'b0 || done !== 1'b0)
            fail({"outputs not at their reset values ", where});
    endtask

    // release and assert reset a quarter period away from any clock edge
    task automatic release_reset();
        @(negedge clk);
        #250;
        rst_n = 1'b1;
        #1ps;
        expect_reset_values("right after reset release");
    endtask

    task automatic assert_reset(string where);
        rst_n = 1'b0;
        #1ps;
        expect_reset_values({"right after reset asserted ", where});
        repeat (2) begin
            @(negedge clk);
            expect_reset_values({"while reset is held ", where});
        end
    endtask

    task automatic run_search();
        logic [4:0] final_code;

        for (int edge_count = 1; edge_count <= DONE_CYCLE + CYCLES_AFTER_DONE; edge_count++) begin
            @(negedge clk);
            expect_known("during a search");
            checks++;
            if (done !== (edge_count >= DONE_CYCLE))
                fail($sformatf("done is %b after clock edge %0d", done, edge_count));
            if (edge_count == DONE_CYCLE)
                final_code = trim;
            if (edge_count >= DONE_CYCLE) begin
                checks++;
                if (trim !== final_code || cal_en !== 1'b0)
                    fail($sformatf("code not held or cal_en high %0d cycles after done",
                                   edge_count - DONE_CYCLE));
            end
        end

        checks++;
        if (final_code !== target)
            fail($sformatf("search for code %0d ended at %0d", target, final_code));
    endtask

    // outputs must be known from time zero to the end
    always @(trim, cal_en, cal_clk, done) begin
        #1ps;
        expect_known("after an output change");
    end

    initial begin
        #10ms;
        fail("simulation did not end");
        $fatal(1, "sar_trim reset test did not end");
    end

    initial begin
        // the nonblocking assignment takes effect after the flip-flop has reached its event
        // control, so the reset edge at time zero is never lost
        rst_n <= 1'b0;
        target = RESET_CODE;
        #1ps;
        expect_reset_values("at time zero");

        repeat (3) begin
            @(negedge clk);
            expect_reset_values("while reset is held from time zero");
        end

        // a full search for every code
        for (int code = 0; code < 32; code++) begin
            target = 5'(code);
            release_reset();
            run_search();
            @(posedge clk);
            #250;
            assert_reset("after a search");
        end

        // reset asserted between every pair of edges of a search and after done
        for (int edge_count = 1; edge_count <= DONE_CYCLE + 2; edge_count++) begin
            target = 5'(edge_count * 7);
            release_reset();
            repeat (edge_count) @(posedge clk);
            #250;
            assert_reset($sformatf("after clock edge %0d", edge_count));
        end

        // a short reset pulse in the middle of a search
        target = 5'd27;
        release_reset();
        repeat (DONE_CYCLE / 2) @(posedge clk);
        #250;
        rst_n = 1'b0;
        #2;
        rst_n = 1'b1;
        #1ps;
        expect_reset_values("after a 2 ns reset pulse");

        // a clean search after all of these
        @(negedge clk);
        rst_n = 1'b0;
        target = 5'd9;
        release_reset();
        run_search();

        $display("reset test: %0d failed checks of %0d", failures, checks);
        $display("failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "sar_trim reset test failed");
        $finish;
    end

endmodule
