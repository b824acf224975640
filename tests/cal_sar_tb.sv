// Self-checking testbench for cal_sar (RTL or synthesised netlist with the kit's cell models)
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD        = 1000.0;
    localparam int  SETTLE_CLOCKS = 26;
    localparam int  RUN_CLOCKS    = 16;
    localparam int  FIRST_TRIAL   = 2 + SETTLE_CLOCKS;
    localparam int  CAL_FALL      = FIRST_TRIAL + 18;
    localparam int  DONE_RISE     = CAL_FALL + RUN_CLOCKS;
    localparam int  RUN_EDGES     = DONE_RISE + 10;
    localparam logic [5:0] MID_SCALE = 6'd32;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp = 1'b0;
    logic trim5, trim4, trim3, trim2, trim1, trim0;
    logic cal, hold, cmp_clk, done;

    int target = 0;
    int passed = 0;
    int failed = 0;
    int cmp_clk_pulses = 0;

    wire [5:0] code = {trim5, trim4, trim3, trim2, trim1, trim0};
    wire [9:0] outputs = {code, cal, hold, cmp_clk, done};

    cal_sar dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .trim5  (trim5),
        .trim4  (trim4),
        .trim3  (trim3),
        .trim2  (trim2),
        .trim1  (trim1),
        .trim0  (trim0),
        .cal    (cal),
        .hold   (hold),
        .cmp_clk(cmp_clk),
        .done   (done)
    );

    // Comparator model
    // OUT sits above GH (cmp = 1) while the code is below target. Like the StrongARM's SR
    // latch, cmp changes only when cmp_clk rises and holds between firings.
    always @(posedge cmp_clk) begin
        cmp_clk_pulses <= cmp_clk_pulses + 1;
        cmp <= #20 (code < target);
    end

    // Golden model
    // Each trial is kept when trial < target, so the search ends at max(target - 1, 0),
    // and at 63 for target = 64.
    function automatic logic [5:0] decided_above(input int bit_index, input int goal);
        logic [5:0] decided = '0;
        for (int b = 5; b > bit_index; b--) begin
            if (int'(decided | (6'd1 << b)) < goal) decided = decided | (6'd1 << b);
        end
        return decided;
    endfunction

    function automatic logic [5:0] expected_code(input int edge_count, input int goal);
        int bit_index;
        if (edge_count < FIRST_TRIAL) return MID_SCALE;
        if (edge_count >= CAL_FALL) return decided_above(-1, goal);
        bit_index = 5 - (edge_count - FIRST_TRIAL) / 3;
        return decided_above(bit_index, goal) | (6'd1 << bit_index);
    endfunction

    function automatic logic expected_hold(input int edge_count);
        if (edge_count < FIRST_TRIAL) return 1'b1;
        if (edge_count >= CAL_FALL) return 1'b0;
        return ((edge_count - FIRST_TRIAL) % 3) == 0;
    endfunction

    function automatic logic expected_cmp_clk_low_half(input int edge_count);
        if (edge_count < FIRST_TRIAL || edge_count >= CAL_FALL) return 1'b0;
        return ((edge_count - FIRST_TRIAL) % 3) == 2;
    endfunction

    // Checks
    task automatic check(input string what, input logic condition);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 30)
                $display("FAIL t=%0t target=%0d: %s (code=%0d cal=%b hold=%b cmp_clk=%b done=%b)",
                         $time, target, what, code, cal, hold, cmp_clk, done);
        end
    endtask

    task automatic check_known(input string what);
        check({what, ": outputs known"}, ^outputs !== 1'bx);
    endtask

    task automatic check_reset_state(input string what);
        check_known(what);
        check({what, ": reset values"},
              code == MID_SCALE && cal && hold && !cmp_clk && !done);
    endtask

    task automatic check_edge(input int edge_count, input logic low_half);
        string where;
        where = $sformatf("edge %0d %s half", edge_count, low_half ? "low" : "high");
        check_known(where);
        check({where, ": trim"}, code == expected_code(edge_count, target));
        check({where, ": cal"}, cal == (edge_count < CAL_FALL));
        check({where, ": hold"}, hold == expected_hold(edge_count));
        check({where, ": done"}, done == (edge_count >= DONE_RISE));
        check({where, ": cmp_clk"},
              cmp_clk == (low_half && expected_cmp_clk_low_half(edge_count)));
    endtask

    // One clock period from a rising edge, checked in both halves
    task automatic clock_period(input int edge_count, input logic checking);
        clk = 1'b1;
        #(PERIOD / 4);
        if (checking) check_edge(edge_count, 1'b0);
        #(PERIOD / 4);
        clk = 1'b0;
        #(PERIOD / 4);
        if (checking) check_edge(edge_count, 1'b1);
        #(PERIOD / 4);
    endtask

    // Reset, release 300 ns before a rising edge and run a whole calibration
    task automatic calibrate(input int goal, input int edges);
        int pulses_before;
        target = goal;
        rst_n = 1'b0;
        #(PERIOD * 0.35);
        check_reset_state($sformatf("target %0d in reset", goal));
        for (int i = 0; i < 3; i++) clock_period(0, 1'b0);
        check_reset_state($sformatf("target %0d in reset, clocked", goal));
        #(PERIOD * 0.7);
        rst_n = 1'b1;
        #(PERIOD * 0.3);
        pulses_before = cmp_clk_pulses;
        for (int edge_count = 1; edge_count <= edges; edge_count++)
            clock_period(edge_count, 1'b1);
        if (edges >= CAL_FALL) begin
            check($sformatf("target %0d: final code %0d", goal, code),
                  code == ((goal > 0) ? ((goal > 63) ? 63 : goal - 1) : 0));
            check($sformatf("target %0d: six comparator clocks", goal),
                  cmp_clk_pulses - pulses_before == 6);
        end
    endtask

    int targets[7] = '{0, 1, 31, 32, 40, 63, 64};

    initial begin
        $timeformat(-9, 0, " ns", 10);

        // Power-up with no clock: reset values, and no change after release
        #1 rst_n = 1'b0;
        #(PERIOD * 0.4);
        check_reset_state("power-up, no clock");
        rst_n = 1'b1;
        #(PERIOD * 5);
        check_reset_state("released, no clock");

        foreach (targets[i]) calibrate(targets[i], RUN_EDGES);

        // Reset in the middle of bit 3's compare clock, with cmp_clk high
        calibrate(40, FIRST_TRIAL + 7);
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        #(PERIOD / 4);
        check("mid-search: cmp_clk high before reset", cmp_clk === 1'b1);
        rst_n = 1'b0;
        #5;
        check_reset_state("mid-search reset");
        calibrate(20, RUN_EDGES);

        $display("cal_sar_tb: %0d passed, %0d failed", passed, failed);
        if (failed == 0) begin
            $display("PASS cal_sar_tb");
            $finish;
        end else begin
            $display("FAIL cal_sar_tb");
            $fatal(1);
        end
    end

endmodule
