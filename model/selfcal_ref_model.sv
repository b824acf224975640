// Real-number view of selfcal_ref around its calibration logic. VREF follows the core's
// equations in temperature, supply, trim code and the amplifier's input offset, and the
// comparator decides from the same residual offset, so cal_sar (RTL or its kit-cell netlist)
// runs its search on the model as it does on the transistors. The parameters are read at time
// zero from the file named by +model_parameters=FILE, one "name value" pair a line.
`timescale 1ns / 1ps

module selfcal_ref_model (
    input  logic CLK,
    input  logic RST_N,
    input  real  VDD,
    input  real  TEMP,
    input  real  VOS,
    output real  VREF,
    output logic DONE,
    output logic TRIM5,
    output logic TRIM4,
    output logic TRIM3,
    output logic TRIM2,
    output logic TRIM1,
    output logic TRIM0
);

    localparam real KELVIN = 273.15;

    // parameters, SI units
    real t_nominal      = 27.0;     // C
    real vdd_nominal    = 1.8;      // V
    real vref_nominal   = 0.8;      // V, no residual offset, t_nominal, vdd_nominal
    real slope          = 0.0;      // V/K
    real curvature      = 0.0;      // V/K, weight of the T ln T term
    real line           = 0.0;      // V/V
    real offset_gain    = 6.0;      // VREF per volt at the amplifier's input
    real step_nominal   = 0.45e-3;  // V at the input per code at t_nominal
    real step_slope     = 0.0;      // 1/K, relative
    real step_curvature = 0.0;      // 1/K^2, relative
    real step_cubic     = 0.0;      // 1/K^3, relative
    real code_zero      = 32.0;     // code at which the trim adds nothing
    real held_error     = 0.0;      // relative VREF error while held from GH

    // parameter file
    // Lines starting with # are comments; a blank line is skipped.
    initial begin : read_parameters
        string file_name;
        string line;
        reg [8*32-1:0] name;
        real value;
        integer file;
        integer count;

        if (!$value$plusargs("model_parameters=%s", file_name))
            $fatal(1, "selfcal_ref_model: no +model_parameters=FILE");
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "selfcal_ref_model: cannot open %0s", file_name);
        while ($fgets(line, file) != 0) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || line.substr(0, 0) == "#") continue;
            if (count == 2) set_parameter(name, value);
            else $fatal(1, "selfcal_ref_model: unreadable line in %0s: %0s", file_name, line);
        end
        $fclose(file);
    end

    task automatic set_parameter(input reg [8*32-1:0] name, input real value);
        case (name)
            "t_nominal":    t_nominal    = value;
            "vdd_nominal":  vdd_nominal  = value;
            "vref_nominal": vref_nominal = value;
            "slope":        slope        = value;
            "curvature":    curvature    = value;
            "line":         line         = value;
            "offset_gain":  offset_gain  = value;
            "step_nominal": step_nominal = value;
            "step_slope":   step_slope   = value;
            "step_curvature": step_curvature = value;
            "step_cubic":   step_cubic   = value;
            "code_zero":    code_zero    = value;
            "held_error":   held_error   = value;
            default: $fatal(1, "selfcal_ref_model: unknown parameter %0s", name);
        endcase
    endtask

    // equations
    // The T ln T term is the curvature of VEB that the Banba sum leaves; it and its slope are
    // zero at t_nominal, so slope alone is the first-order drift.
    function automatic real core_vref(input real temp, input real vdd);
        real t_kelvin = temp + KELVIN;
        real t0_kelvin = t_nominal + KELVIN;
        return vref_nominal + slope * (temp - t_nominal)
             + curvature * (t_kelvin * $ln(t_kelvin / t0_kelvin) - (t_kelvin - t0_kelvin))
             + line * (vdd - vdd_nominal);
    endfunction

    function automatic real trim_step(input real temp);
        real dt = temp - t_nominal;
        return step_nominal * (1.0 + step_slope * dt + step_curvature * dt ** 2 + step_cubic * dt ** 3);
    endfunction

    // offset left at the amplifier's input; a larger code lowers OUT, so it adds
    function automatic real residual(input real temp, input real vos, input int code);
        return vos + trim_step(temp) * (code - code_zero);
    endfunction

    function automatic real run_vref(input real temp, input real vdd, input real vos, input int code);
        return core_vref(temp, vdd) + offset_gain * residual(temp, vos, code);
    endfunction

    // The search as the logic makes it: a trial bit is kept while OUT stays above GH, which
    // is a negative residual.
    function automatic int search_code(input real temp, input real vos);
        int code = 0;
        for (int b = 5; b >= 0; b--)
            if (residual(temp, vos, code | (1 << b)) < 0.0) code = code | (1 << b);
        return code;
    endfunction

    // box drift over -40 to 125 C of a part calibrated at temp_cal, in ppm/K
    function automatic real box_drift_ppm(input real temp_cal, input real vdd, input real vos);
        int code = search_code(temp_cal, vos);
        real v, v_max, v_min;
        v_max = -1.0e9;
        v_min = 1.0e9;
        for (int t = -40; t <= 125; t++) begin
            v = run_vref(t, vdd, vos, code);
            if (v > v_max) v_max = v;
            if (v < v_min) v_min = v;
        end
        return 1.0e6 * (v_max - v_min) / ((v_max + v_min) / 2.0) / 165.0;
    endfunction

    // calibration logic
    logic cmp;
    logic cal, hold, cmp_clk;
    logic [5:0] code;

    cal_sar logic_block (
        .clk    (CLK),
        .rst_n  (RST_N),
        .cmp    (cmp),
        .trim5  (TRIM5),
        .trim4  (TRIM4),
        .trim3  (TRIM3),
        .trim2  (TRIM2),
        .trim1  (TRIM1),
        .trim0  (TRIM0),
        .cal    (cal),
        .hold   (hold),
        .cmp_clk(cmp_clk),
        .done   (DONE)
    );

    assign code = {TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};

    // comparator
    // The StrongARM's latch resolves a few ns after its clock rises and holds until the
    // next firing. An unknown code gives an unknown decision.
    initial cmp = 1'b0;

    always @(posedge cmp_clk) begin
        if ($isunknown(code)) cmp <= #20 1'bx;
        else                  cmp <= #20 (residual(TEMP, VOS, code) < 0.0);
    end

    // reference output
    // Held from GH during the search, the core runs without the amplifier, so its offset
    // does not reach VREF.
    always @* begin
        if (cal || $isunknown(code))
            VREF = core_vref(TEMP, VDD) * (1.0 + held_error);
        else
            VREF = run_vref(TEMP, VDD, VOS, code);
    end

endmodule
