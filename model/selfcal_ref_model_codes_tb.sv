// The model's box drift at every trim code for one calibration temperature and supply
`timescale 1ns / 1ps

module selfcal_ref_model_codes_tb;

    real  vref;
    logic done;
    logic trim5, trim4, trim3, trim2, trim1, trim0;

    selfcal_ref_model dut (
        .CLK  (1'b0),
        .RST_N(1'b0),
        .VDD  (1.8),
        .TEMP (27.0),
        .VOS  (0.0),
        .VREF (vref),
        .DONE (done),
        .TRIM5(trim5),
        .TRIM4(trim4),
        .TRIM3(trim3),
        .TRIM2(trim2),
        .TRIM1(trim1),
        .TRIM0(trim0)
    );

    real cal_temp, supply, offset;

    initial begin
        #1;
        if (!$value$plusargs("cal_temp=%f", cal_temp)) cal_temp = dut.t_nominal;
        if (!$value$plusargs("supply=%f", supply)) supply = dut.vdd_nominal;
        for (int k = 0; k < 64; k++) begin
            offset = -dut.trim_step(cal_temp) * (k - dut.code_zero + 0.5);
            if (dut.search_code(cal_temp, offset) != k)
                $fatal(1, "codes bench: an offset of %g V does not end the search at code %0d", offset, k);
            $display("code %0d offset %g drift %0.3f", k, offset, dut.box_drift_ppm(cal_temp, supply, offset));
        end
        $finish;
    end

endmodule
