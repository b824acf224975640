// Self-checking bench of cal_sar searching on the real-number model of the macro
`timescale 1ns / 1ps

module logic_bench;

    // rising edges from release: 2 to synchronise, 26 to settle, 18 to search, 16 to run
    localparam real PERIOD      = 1000.0;
    localparam int  FIRST_TRIAL = 28;
    localparam int  CAL_FALL    = 46;
    localparam int  DONE_RISE   = 62;
    localparam int  LAST_EDGE   = DONE_RISE + 2;

    // Offsets are swept as the code that would null them, from 3 steps below code 0 to
    // 3 steps above code 63, an eighth of a step apart. Each temperature is shifted by a
    // third of that, so that each corner puts 24 points between two thresholds.
    localparam real SWEEP_FIRST = -3.0;
    localparam real SWEEP_LAST  = 66.0;
    localparam real SWEEP_STEP  = 1.0 / 8.0;

    real temperatures[3] = '{-40.0, 27.0, 125.0};

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vdd = 1.8;
    real  temp = 27.0;
    real  vos = 0.0;
    real  vref;
    logic done;
    logic trim5, trim4, trim3, trim2, trim1, trim0;

    wire [5:0] code = {trim5, trim4, trim3, trim2, trim1, trim0};

    int checks = 0;
    int failed = 0;
    int calibrations = 0;
    int firings = 0;

    selfcal_ref_model model (
        .CLK  (clk),
        .RST_N(rst_n),
        .VDD  (vdd),
        .TEMP (temp),
        .VOS  (vos),
        .VREF (vref),
        .DONE (done),
        .TRIM5(trim5),
        .TRIM4(trim4),
        .TRIM3(trim3),
        .TRIM2(trim2),
        .TRIM1(trim1),
        .TRIM0(trim0)
    );

    always @(posedge model.cmp_clk) firings++;

    task automatic check(input string what, input logic condition);
        checks++;
        if (condition !== 1'b1) begin
            failed++;
            if (failed <= 20)
                $display("FAIL t=%0t temp=%0.0f vos=%0.3f mV: %s", $time, temp, vos * 1e3, what);
        end
    endtask

    // code whose residual is smallest
    function automatic int ideal_code(input real temperature, input real offset);
        int best = 0;
        real r, best_r;
        best_r = 1.0e9;
        for (int c = 0; c < 64; c++) begin
            r = model.residual(temperature, offset, c);
            if (r < 0.0) r = -r;
            if (r < best_r) begin
                best_r = r;
                best = c;
            end
        end
        return best;
    endfunction

    task automatic clock_high;
        clk = 1'b1;
        #(PERIOD / 2);
    endtask

    task automatic clock_low;
        clk = 1'b0;
        #(PERIOD / 2);
    endtask

    // Reset for two clocks, then release 300 ns before the first rising edge.
    task automatic start(input real temperature, input real null_code);
        temp = temperature;
        vos = -model.trim_step(temperature) * (null_code - model.code_zero);
        rst_n = 1'b0;
        clk = 1'b0;
        #(PERIOD / 2);
        repeat (2) begin
            clock_high;
            clock_low;
        end
        #(PERIOD * 0.7);
        rst_n = 1'b1;
        #(PERIOD * 0.3);
    endtask

    // One calibration from release, with CAL and DONE edges counted in clocks from it
    task automatic calibrate(input real temperature, input real null_code);
        int cal_edge = 0;
        int done_edge = 0;
        int firings_before;
        int expected;
        int found;
        int search;
        logic [5:0] code_at_cal;
        logic steady = 1'b1;

        start(temperature, null_code);
        firings_before = firings;
        check("CAL high and DONE low after release", model.cal === 1'b1 && done === 1'b0);

        for (int edge_count = 1; edge_count <= LAST_EDGE; edge_count++) begin
            clk = 1'b1;
            #(PERIOD / 4);
            if (cal_edge == 0 && model.cal !== 1'b1) begin
                cal_edge = edge_count;
                code_at_cal = code;
            end
            if (done_edge == 0 && done !== 1'b0) done_edge = edge_count;
            if (cal_edge != 0 && (model.cal !== 1'b0 || code !== code_at_cal)) steady = 1'b0;
            if (done_edge != 0 && done !== 1'b1) steady = 1'b0;
            #(PERIOD / 4);
            clock_low;
        end

        expected = ideal_code(temperature, vos);
        search = model.search_code(temperature, vos);
        calibrations++;
        check($sformatf("CAL fell at clock %0d, expected %0d", cal_edge, CAL_FALL),
              cal_edge == CAL_FALL);
        check($sformatf("DONE rose at clock %0d, expected %0d", done_edge, DONE_RISE),
              done_edge == DONE_RISE);
        check("CAL, DONE and the code steady after their edges", steady);
        found = int'(code);
        check($sformatf("code %0d, ideal %0d", code, expected),
              !$isunknown(code) && found - expected <= 1 && expected - found <= 1);

        // The model's comparator is exact, so every decision must be the one it gives.
        check($sformatf("code %0d, model's search %0d", code, search),
              code === 6'(search));
        check($sformatf("%0d comparator firings", firings - firings_before),
              firings - firings_before == 6);
    endtask

    // Reset in the middle of a search, at a rising edge plus a quarter period, or in the
    // low half with the comparator's clock high
    task automatic abort(input real temperature, input real null_code, input int edges,
                         input logic low_half);
        start(temperature, null_code);
        for (int edge_count = 1; edge_count < edges; edge_count++) begin
            clock_high;
            clock_low;
        end
        clk = 1'b1;
        #(PERIOD / 4);
        if (low_half) begin
            #(PERIOD / 4);
            clk = 1'b0;
            #(PERIOD / 4);
            check("comparator clock high before the reset", model.cmp_clk === 1'b1);
        end
        rst_n = 1'b0;
        #(PERIOD / 4);
        check("reset state after a reset in the search",
              code === 6'd32 && model.cal === 1'b1 && model.hold === 1'b1
              && model.cmp_clk === 1'b0 && done === 1'b0);
    endtask

    initial begin
        real null_code;
        $timeformat(-9, 0, " ns", 10);
        #1;

        // offset sweep at each temperature
        foreach (temperatures[t]) begin
            for (int point = 0; ; point++) begin
                null_code = SWEEP_FIRST + (t / 3.0 + point) * SWEEP_STEP;
                if (null_code > SWEEP_LAST) break;
                calibrate(temperatures[t], null_code);
            end
        end

        // a reset in the search, then a whole calibration
        abort(27.0, 40.3, FIRST_TRIAL + 2, 1'b1);
        calibrate(27.0, 20.6);
        abort(-40.0, 5.7, FIRST_TRIAL + 9, 1'b0);
        calibrate(-40.0, 57.2);
        abort(125.0, 62.5, FIRST_TRIAL + 17, 1'b1);
        calibrate(125.0, 0.4);

        $display("logic_bench: %0d checks, %0d failed, %0d calibrations", checks, failed,
                 calibrations);
        $finish;
    end

endmodule
