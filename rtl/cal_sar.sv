// Power-up offset calibration for the reference's error amplifier. After rst_n is released
// and synchronised we wait 20 clocks for the bias, then search the 6-bit trim MSB first in
// three clocks a bit, which load the trial with OUT held at GH, release OUT for two clocks
// and fire the comparator in the low half of the last, with cmp taken on the next rising edge.
// A bit is kept when cmp = 1, because OUT above GH means the code is still too small (a
// larger code lowers OUT). After the last bit cal and hold fall with the code frozen, and
// done rises 60 clocks later.

module cal_sar (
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

    localparam int SETTLE_CLOCKS = 20;
    localparam int LOOP_CLOCKS   = 60;

    typedef enum logic [2:0] {
        SETTLE,
        LOAD,
        RELEASE,
        COMPARE,
        RUN,
        FINISHED
    } state_t;

    state_t      state;
    logic [5:0]  code;
    logic [5:0]  trial_bit;
    logic [5:0]  count;
    logic        compare_enable;
    logic [1:0]  reset_sync;
    logic        reset_n_sync;
    logic        gate_clock;
    logic        clock;

    // clock buffer
    // clk arrives with slow edges (5 ns in the bench), past the 1.5 ns input transition
    // limit in the cells' Liberty data, so one kit buffer drives every clock pin.
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (
        .A(clk),
        .X(clock)
    );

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

    // search sequencer
    always_ff @(posedge clock or negedge reset_n_sync) begin
        if (!reset_n_sync) begin
            state          <= SETTLE;
            code           <= '0;
            trial_bit      <= 6'b100000;
            count          <= '0;
            cal            <= 1'b1;
            hold           <= 1'b1;
            compare_enable <= 1'b0;
            done           <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 6'(SETTLE_CLOCKS - 1)) begin
                        state <= LOAD;
                        code  <= trial_bit;
                        count <= '0;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                LOAD: begin
                    state <= RELEASE;
                    hold  <= 1'b0;
                end

                RELEASE: begin
                    state          <= COMPARE;
                    compare_enable <= 1'b1;
                end

                COMPARE: begin
                    compare_enable <= 1'b0;
                    if (trial_bit[0]) begin
                        state <= RUN;
                        code  <= cmp ? code : (code & ~trial_bit);
                        cal   <= 1'b0;
                    end else begin
                        state     <= LOAD;
                        code      <= (cmp ? code : (code & ~trial_bit)) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        hold      <= 1'b1;
                    end
                end

                RUN: begin
                    if (count == 6'(LOOP_CLOCKS - 1)) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                FINISHED: ;

                default: state <= SETTLE;
            endcase
        end
    end

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = code;

    // comparator clock gate
    // The gate's latch is transparent while its CLK is low, so it is clocked by the inverted
    // clock: it takes compare_enable at clk's falling edge and cmp_clk is high exactly in the
    // low half of the compare clock. A NOR with rst_n stands in for the plain inverter so that
    // the latch is transparent and cmp_clk low throughout reset, even with clk stopped.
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
