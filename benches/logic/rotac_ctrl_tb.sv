// ROTAC control logic testbench

`timescale 1ns / 1ps

module rotac_ctrl_tb;

    localparam realtime HALF_PERIOD = 10.0;
    localparam int WAKE_CLOCKS = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_we = 1'b0;
    logic [3:0] trim_d = '0;
    logic       pd_req = 1'b1;
    logic       capture = 1'b0;
    logic [5:0] d;
    logic [3:0] trim;
    logic       pd;
    logic [5:0] code_q;
    logic       ready;

    int checks = 0;
    int failures = 0;
    integer seed = 20261;
    logic [11:0] unknown = '0;
    logic reset_seen = 1'b0;

    rotac_ctrl dut (.*);
    rotac_converter converter (.pd(pd), .d(d));

    always #(HALF_PERIOD) clk = ~clk;

    // Expected state
    logic [3:0] expect_trim;
    logic       expect_pd, expect_ready;
    logic [5:0] expect_code;
    logic       waiting;
    int         clocks_up;
    logic [5:0] back1, back2, back3;
    logic [5:0] whole1, whole2, whole3, whole4;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expect_trim = 4'd8;
            expect_pd = 1'b1;
            expect_ready = 1'b0;
            expect_code = '0;
            waiting = 1'b0;
            clocks_up = 0;
            {back1, back2, back3} = '0;
        end else begin
            if (trim_we)
                expect_trim = trim_d;

            // count clocks since the macro left power-down
            if (pd_req || expect_pd)
                clocks_up = 0;
            else
                clocks_up++;
            expect_pd = pd_req;
            expect_ready = !expect_pd && clocks_up >= WAKE_CLOCKS;

            // load the code seen two and three edges back once those two agree
            waiting = waiting || capture;
            if (waiting && back2 == back3) begin
                expect_code = back2;
                waiting = 1'b0;
            end
            back3 = back2;
            back2 = back1;
            back1 = d;
        end
    end

    // keep the converter's settled code at each edge
    always @(posedge clk) begin
        whole4 = whole3;
        whole3 = whole2;
        whole2 = whole1;
        whole1 = converter.settled;
    end

    task automatic check(string what, logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s (trim %b, pd %b, code_q %b, ready %b)", $time, what, trim, pd, code_q, ready);
        end
    endtask

    // Compare between edges
    logic [5:0] last_code = '0;

    always @(negedge clk) begin
        logic [11:0] outputs;
        if (!rst_n)
            reset_seen = 1'b1;
        if (reset_seen) begin
            outputs = {trim, pd, code_q, ready};
            for (int k = 0; k < 12; k++)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                    unknown[k] = 1'b1;
            check("trim", trim === expect_trim);
            check("pd", pd === expect_pd);
            check("ready", ready === expect_ready);
            check("code_q", code_q === expect_code);
            if (rst_n && code_q !== last_code)
                check($sformatf("code_q %0d is a whole code that d showed two or three edges back", code_q),
                      code_q === whole3 || code_q === whole4);
            last_code = code_q;
        end
    end

    // Stimulus
    task automatic clocks(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic random_inputs(int count, int capture_odds);
        repeat (count) begin
            @(negedge clk);
            trim_we = ($random(seed) & 7) == 0;
            trim_d = $random(seed);
            capture = ($random(seed) % capture_odds) == 0;
        end
        @(negedge clk);
        trim_we = 1'b0;
        capture = 1'b0;
    endtask

    task automatic expect_wake();
        realtime fell, rose;
        fork
            begin
                @(negedge pd);
                fell = $realtime;
                @(posedge ready);
                rose = $realtime;
                check($sformatf("ready rises %0d clocks after pd falls (%.1f)", WAKE_CLOCKS,
                                (rose - fell) / (2 * HALF_PERIOD)),
                      rose - fell == WAKE_CLOCKS * 2 * HALF_PERIOD);
            end
            begin
                clocks(WAKE_CLOCKS + 20);
                check("ready rises after power-down ends", 1'b0);
            end
        join_any
        disable fork;
    endtask

    task automatic release_and_wake();
        fork
            expect_wake();
            begin
                pd_req = 1'b0;
                clocks(WAKE_CLOCKS + 5);
            end
        join
    endtask

    task automatic capture_now();
        @(negedge clk);
        capture = 1'b1;
        @(negedge clk);
        capture = 1'b0;
    endtask

    initial begin
        // reset
        clocks(3);
        check("trim resets to 8", trim === 4'd8);
        check("pd resets to powered down", pd === 1'b1);
        check("ready resets low", ready === 1'b0);
        check("code_q resets to 0", code_q === 6'd0);
        rst_n = 1'b1;
        clocks(4);

        // trim writes while powered down
        random_inputs(60, 4);
        check("trim holds its last write", trim === expect_trim);

        // wake up with captures on the way
        $display("wake-up");
        fork
            expect_wake();
            begin
                @(negedge clk);
                pd_req = 1'b0;
                random_inputs(WAKE_CLOCKS + 10, 3);
            end
        join

        // leave power-down too briefly, then wake again
        $display("short wake-up");
        @(negedge clk);
        pd_req = 1'b1;
        clocks(5);
        pd_req = 1'b0;
        clocks(30);
        check("ready stays low 30 clocks after power-down", ready === 1'b0);
        pd_req = 1'b1;
        clocks(3);
        release_and_wake();

        // enter power-down while ready
        $display("power-down");
        pd_req = 1'b1;
        @(posedge pd);
        #1;
        check("ready falls on the edge that sets pd", ready === 1'b0);
        clocks(10);
        capture_now();
        clocks(4);
        check("a capture in power-down reads 0", code_q === 6'd0);
        release_and_wake();

        // captures on a moving input at three rates
        $display("captures, 4 us triangle");
        converter.period_ns = 4000.0;
        random_inputs(800, 4);
        $display("captures, 1.5 us triangle");
        converter.period_ns = 1500.0;
        random_inputs(800, 2);
        $display("captures, 50 us triangle");
        converter.period_ns = 50000.0;
        random_inputs(800, 6);

        // capture held high tracks the input
        $display("capture held");
        converter.period_ns = 4000.0;
        @(negedge clk);
        capture = 1'b1;
        clocks(300);
        capture = 1'b0;

        // a held input reads back exactly
        $display("held input");
        converter.period_ns = 3000.0;
        repeat (12) begin
            clocks(($random(seed) & 31) + 1);
            converter.frozen = 1'b1;
            clocks(4);
            capture_now();
            check($sformatf("capture of a held code %0d", d), code_q === d);
            converter.frozen = 1'b0;
            clocks(50);
            check("code_q holds without a capture", code_q === expect_code);
        end

        // reset in the middle of a cycle
        $display("reset while running");
        @(negedge clk);
        trim_we = 1'b1;
        trim_d = 4'd3;
        @(negedge clk);
        trim_we = 1'b0;
        #3 rst_n = 1'b0;
        clocks(2);
        check("trim returns to 8", trim === 4'd8);
        check("pd returns to powered down", pd === 1'b1);
        check("ready returns low", ready === 1'b0);
        check("code_q returns to 0", code_q === 6'd0);
        rst_n = 1'b1;
        pd_req = 1'b0;
        fork
            expect_wake();
            random_inputs(WAKE_CLOCKS + 10, 3);
        join

        // report
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", count_ones(unknown));
        $display("logic bench done");
        $finish;
    end

    function automatic int count_ones(logic [11:0] marks);
        int total = 0;
        for (int k = 0; k < 12; k++)
            total += marks[k];
        return total;
    endfunction

endmodule
