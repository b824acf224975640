// Model bench: the model against the transistors' calibrated VREF, and its drift at every code
`timescale 1ns / 1ps

module selfcal_ref_model_tb;

    localparam real PERIOD = 1000.0;
    localparam int  DONE_CLOCKS = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vdd = 1.8;
    real  temp = 27.0;
    real  vos = 0.0;
    real  vref;
    logic done;
    logic trim5, trim4, trim3, trim2, trim1, trim0;

    wire [5:0] code = {trim5, trim4, trim3, trim2, trim1, trim0};

    selfcal_ref_model dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // the transistors' points: temperature, supply, offset, code and VREF after the search
    task automatic compare_checks(output real err_mv, output real err_search_mv, output int misses);
        string file_name;
        integer file;
        integer count;
        real t, supply, offset, v;
        int found, model_code, points;

        if (!$value$plusargs("model_checks=%s", file_name))
            $fatal(1, "model bench: no +model_checks=FILE");
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "model bench: cannot open %0s", file_name);
        err_mv = 0.0;
        err_search_mv = 0.0;
        misses = 0;
        points = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %d %f\n", t, supply, offset, found, v);
            if (count == 5) begin
                points++;
                model_code = dut.search_code(t, offset);
                if (model_code != found) misses++;
                err_mv = max(err_mv, 1.0e3 * abs(dut.run_vref(t, supply, offset, found) - v));
                err_search_mv = max(err_search_mv, 1.0e3 * abs(dut.run_vref(t, supply, offset, model_code) - v));
                $display("check T=%0.1f VDD=%0.2f VOS=%0.4f: code %0d (model %0d), VREF %0.6f, model %0.6f",
                         t, supply, offset, found, model_code, v, dut.run_vref(t, supply, offset, found));
            end else if (count != 0 && count != -1) begin
                $fatal(1, "model bench: unreadable line in %0s", file_name);
            end
        end
        $fclose(file);
        if (points == 0) $fatal(1, "model bench: no check points in %0s", file_name);
    endtask

    function automatic real abs(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic real max(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // Each code in turn: the offset is set half a step below the point where the search at
    // the calibration temperature would keep the next code.
    task automatic drift_codes(output real worst, output int worst_code, output real worst_cal);
        real cal_temps[3] = '{-40.0, 27.0, 125.0};
        real offset, drift;
        worst = -1.0;
        for (int i = 0; i < 3; i++) begin
            for (int k = 0; k < 64; k++) begin
                offset = -dut.trim_step(cal_temps[i]) * (k - dut.code_zero + 0.5);
                if (dut.search_code(cal_temps[i], offset) != k)
                    $fatal(1, "model bench: an offset of %g V does not end the search at code %0d", offset, k);
                drift = dut.box_drift_ppm(cal_temps[i], dut.vdd_nominal, offset);
                if (drift > worst) begin
                    worst = drift;
                    worst_code = k;
                    worst_cal = cal_temps[i];
                end
            end
        end
    endtask

    // The logic's own search on the model, against the model's search function
    task automatic logic_search(input real t, input real offset, inout int mismatches);
        int expected;
        temp = t;
        vos = offset;
        vdd = dut.vdd_nominal;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        fork
            begin
                wait (done === 1'b1);
            end
            begin
                repeat (DONE_CLOCKS) @(posedge clk);
                $fatal(1, "model bench: DONE did not rise at T=%0.1f, VOS=%g", t, offset);
            end
        join_any
        disable fork;
        #(PERIOD);
        expected = dut.search_code(t, offset);
        if (code !== expected || abs(vref - dut.run_vref(t, vdd, offset, expected)) > 1.0e-9) begin
            mismatches++;
            $display("logic search at T=%0.1f, VOS=%g: code %0d, search function %0d", t, offset, code, expected);
        end
    endtask

    real err_mv, err_search_mv, worst, worst_cal, nominal, drift;
    int misses, worst_code, mismatches;

    initial begin
        #1;
        compare_checks(err_mv, err_search_mv, misses);
        drift_codes(worst, worst_code, worst_cal);

        nominal = 0.0;
        for (int i = 0; i < 3; i++) begin
            drift = dut.box_drift_ppm(i == 0 ? -40.0 : (i == 1 ? 27.0 : 125.0), dut.vdd_nominal, 0.0);
            nominal = max(nominal, drift);
        end

        mismatches = 0;
        logic_search(dut.t_nominal, 0.0, mismatches);
        logic_search(85.0, -0.012, mismatches);
        logic_search(-40.0, 0.012, mismatches);

        $display("err_mv = %0.4f", err_mv);
        $display("err_search_mv = %0.4f", err_search_mv);
        $display("code_misses = %0d", misses);
        $display("drift_codes_ppm = %0.3f", worst);
        $display("drift_worst_code = %0d", worst_code);
        $display("drift_worst_cal_temp = %0.1f", worst_cal);
        $display("nominal_code = %0d", dut.search_code(dut.t_nominal, 0.0));
        $display("drift_nominal_ppm = %0.3f", nominal);
        $display("logic_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
