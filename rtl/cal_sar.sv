// Power-up offset calibration for the reference's error amplifier. After rst_n is released
// and synchronised we wait SETTLE_CLOCKS for the bias, then search the 6-bit trim MSB first,
// three clocks a bit: load the trial with OUT held at its preset, release OUT, and fire the
// comparator in the low half of the third clock, taking cmp on the next rising edge. A bit is
// kept when cmp = 1, because OUT above GH means the code is still too small (a larger code
// lowers OUT). cal and hold then fall with the code frozen, done rises RUN_CLOCKS later, and
// from then on the logic's own clock is gated off.

// SETTLE_CLOCKS: the DAC reference comes within 1 % about 27 us after a 1 us supply ramp at
// ff, 125 C, so the first decision falls 5 us after that.
module cal_sar #(
    parameter int SETTLE_CLOCKS = 26,
    parameter int RUN_CLOCKS    = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic trim5,
    output logic trim4,
    output logic trim3,
    output logic trim2,
    output logic trim1,
    output logic trim0,
    output logic cal,
    output logic hold,
    output logic cmp_clk,
    output logic done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // The sequence lives in three flags and one counter. cal and not search is the settle
    // wait, cal and search the search, then the run wait until done. During the search the
    // counter's upper bits are the bit under trial (0 is the MSB) and its lower two bits the
    // clock within that bit (0 load, 1 release, 2 compare); it skips from 2 to the next bit.
    logic [1:0] reset_sync;
    logic       reset_n_sync;
    logic [4:0] count;
    logic [5:0] code;
    logic       search;
    logic       compare_enable;
    logic       last_bit;
    logic [5:0] trial;
    logic       clock;
    logic       clock_running;
    logic       gate_clock;

    // clock buffer
    // clk arrives with slow edges (5 ns in the bench), past the 1.5 ns input transition
    // limit in the cells' Liberty data, so one kit buffer drives the clock gate.
    logic clock_in;

    sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A(clk),
        .X(clock_in)
    );

    // logic clock, stopped once done is high
    // The gate's latch is open while clk is low, so done, which rises on a rising edge,
    // stops the clock cleanly from the next rising edge on. A new reset clears done and
    // restarts the clock.
    sky130_fd_sc_hd__dlclkp_4 logic_clock_gate (
        .CLK (clock_in),
        .GATE(clock_running),
        .GCLK(clock)
    );

    assign clock_running = ~done;

    // reset synchroniser
    always_ff @(posedge clock or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    // The synchronised reset fans out to every flop, so a kit buffer drives it.
    sky130_fd_sc_hd__buf_4 reset_buffer (
        .A(reset_sync[1]),
        .X(reset_n_sync)
    );

    // sequencer
    assign compare_enable = search & count[1];
    assign last_bit       = (count[4:2] == 3'd5);
    assign trial          = MID_SCALE >> count[4:2];

    always_ff @(posedge clock or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            count  <= '0;
            code   <= MID_SCALE;
            search <= 1'b0;
            cal    <= 1'b1;
            hold   <= 1'b1;
            done   <= 1'b0;
        end else if (cal && !search) begin
            if (count == 5'(SETTLE_CLOCKS - 1)) begin
                count  <= '0;
                search <= 1'b1;
            end else begin
                count <= count + 5'd1;
            end
        end else if (search) begin
            if (compare_enable) begin
                code <= (cmp ? code : (code & ~trial)) | (trial >> 1);
                if (last_bit) begin
                    count  <= '0;
                    search <= 1'b0;
                    cal    <= 1'b0;
                end else begin
                    count <= count + 5'd2;
                    hold  <= 1'b1;
                end
            end else begin
                count <= count + 5'd1;
                hold  <= 1'b0;
            end
        end else if (!done) begin
            if (count == 5'(RUN_CLOCKS - 1)) done <= 1'b1;
            else                             count <= count + 5'd1;
        end
    end

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = code;

    // comparator clock gate
    // This gate's latch is clocked by the inverted logic clock, so it is open while the
    // logic clock is high, when compare_enable may still glitch, and cmp_clk is high exactly
    // in the low half of the compare clock. A NOR with rst_n stands in for the plain inverter
    // so that the latch is open and cmp_clk low throughout reset, even with clk stopped.
    sky130_fd_sc_hd__nor2b_1 gate_clock_invert (
        .A  (clock),
        .B_N(rst_n),
        .Y  (gate_clock)
    );

    sky130_fd_sc_hd__dlclkp_1 comparator_clock_gate (
        .CLK (gate_clock),
        .GATE(compare_enable),
        .GCLK(cmp_clk)
    );

endmodule
