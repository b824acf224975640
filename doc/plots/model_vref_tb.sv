// VREF of the real-number model over -40 to 125 C at one trim code, for the drift plot
`timescale 1ns / 1ps

module model_vref_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vdd;
    real  temp = 27.0;
    real  vos = 0.0;
    real  vref;
    logic done;
    logic [5:0] trim;
    integer code;

    selfcal_ref_model model (
        .CLK  (clk),
        .RST_N(rst_n),
        .VDD  (vdd),
        .TEMP (temp),
        .VOS  (vos),
        .VREF (vref),
        .DONE (done),
        .TRIM5(trim[5]),
        .TRIM4(trim[4]),
        .TRIM3(trim[3]),
        .TRIM2(trim[2]),
        .TRIM1(trim[1]),
        .TRIM0(trim[0])
    );

    // The model reads its parameter file at time zero, so the sweep starts a step later.
    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_vref_tb: no +vdd=VOLTS");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_vref_tb: no +code=CODE");
        if (code < 0 || code > 63) $fatal(1, "model_vref_tb: code %0d out of range", code);
        #1;
        for (int t = -40; t <= 125; t += 5)
            $display("model_vref %0d %.9f", t, model.run_vref(t, vdd, 0.0, code));
        $finish;
    end

endmodule
