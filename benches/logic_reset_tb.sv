// Reset test of cal_sar inside the model: unknown outputs after every reset
`timescale 1ns / 1ps

module logic_reset_bench;

    localparam real PERIOD      = 1000.0;
    localparam int  FIRST_TRIAL = 28;

    logic clk = 1'b0;
    logic rst_n;
    real  vdd = 1.8;
    real  temp = 27.0;
    real  vos = 2.0e-3;
    real  vref;
    logic done;
    logic trim5, trim4, trim3, trim2, trim1, trim0;

    wire [9:0] outputs = {trim5, trim4, trim3, trim2, trim1, trim0, done, model.cal,
                          model.hold, model.cmp_clk};
    localparam logic [9:0] RESET_VALUES = {6'd32, 1'b0, 1'b1, 1'b1, 1'b0};

    int checks = 0;
    int unknown = 0;
    int wrong = 0;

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

    // Unknown bits are counted apart from known bits that differ from the reset values.
    task automatic check(input string what);
        int x_bits = 0;
        int wrong_bits = 0;
        for (int i = 0; i < 10; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) x_bits++;
            else if (outputs[i] !== RESET_VALUES[i]) wrong_bits++;
        end
        checks++;
        unknown += x_bits;
        if (wrong_bits > 0) wrong++;
        if (x_bits > 0 || wrong_bits > 0)
            $display("FAIL t=%0t %s: outputs %b (trim, done, cal, hold, cmp_clk)", $time, what,
                     outputs);
    endtask

    task automatic half_period(input logic level);
        clk = level;
        #(PERIOD / 2);
    endtask

    // Reset held with the clock running, checked in both halves of two clocks
    task automatic hold_reset_clocked(input string what);
        repeat (2) begin
            half_period(1'b1);
            check({what, ", clock high"});
            half_period(1'b0);
            check({what, ", clock low"});
        end
    endtask

    // Release with the clock low, 300 ns before a rising edge, or in the high half, 200 ns
    // after one, then run to the given clock and half and assert the reset there.
    task automatic release_and_reset(input string what, input logic release_high,
                                     input int edges, input logic low_half,
                                     input logic clock_stops);
        if (release_high) begin
            clk = 1'b1;
            #(PERIOD * 0.2);
            rst_n = 1'b1;
            #(PERIOD * 0.3);
            half_period(1'b0);
        end else begin
            clk = 1'b0;
            #(PERIOD * 0.2);
            rst_n = 1'b1;
            #(PERIOD * 0.3);
        end

        for (int edge_count = 1; edge_count < edges; edge_count++) begin
            half_period(1'b1);
            half_period(1'b0);
        end
        clk = 1'b1;
        #(PERIOD / 4);
        if (low_half) begin
            #(PERIOD / 4);
            clk = 1'b0;
            #(PERIOD / 4);
        end

        rst_n = 1'b0;
        #(PERIOD / 10);
        check({what, ", reset"});

        if (clock_stops) begin
            #(PERIOD * 2);
            check({what, ", reset, clock stopped"});
            rst_n = 1'b1;
            #(PERIOD * 2);
            check({what, ", released, clock stopped"});
            rst_n = 1'b0;
            #(PERIOD / 10);
            check({what, ", reset again, clock stopped"});
            #(PERIOD / 2);
        end else begin
            #(PERIOD * 0.15);
        end
        hold_reset_clocked(what);
    endtask

    // reset points: name, rising edges after release, and whether in the low half
    string point_names[8] = '{"settle wait", "load clock", "release clock",
                              "compare clock, high half", "compare clock, cmp_clk high",
                              "run wait", "after DONE", "one clock after release"};
    int    point_edges[8] = '{10, FIRST_TRIAL + 3, FIRST_TRIAL + 4, FIRST_TRIAL + 5,
                              FIRST_TRIAL + 17, 50, 70, 1};
    logic  point_low[8]   = '{1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0};

    initial begin
        $timeformat(-9, 0, " ns", 10);

        // Power-up: the flops start unknown and the reset arrives with the clock stopped.
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 10);
        check("power-up, clock stopped");
        #(PERIOD);
        check("power-up, clock stopped, later");
        hold_reset_clocked("power-up");

        foreach (point_names[i]) begin
            release_and_reset({point_names[i], ", clock running"}, i % 2, point_edges[i],
                              point_low[i], 1'b0);
            release_and_reset({point_names[i], ", clock stopped"}, (i + 1) % 2, point_edges[i],
                              point_low[i], 1'b1);
        end

        $display("logic_reset: %0d checks, %0d unknown, %0d wrong", checks, unknown, wrong);
        $finish;
    end

endmodule
