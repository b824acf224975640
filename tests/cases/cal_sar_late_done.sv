// Stand-in for cal_sar with two deliberate faults, for the logic bench's own test: done
// rises one clock late, and hold is never driven. The search itself is right.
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

    logic [6:0] edges;
    logic [5:0] code;
    logic [5:0] trial;
    logic       compare;

    // rising edges since release; the search runs from edge 28 to 45, three a bit
    assign compare = edges >= 28 && edges < 46 && (edges - 28) % 3 == 2;
    assign trial   = 6'b100000 >> ((edges - 28) / 3);

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            code  <= 6'd32;
        end else begin
            if (edges < 100) edges <= edges + 7'd1;
            if (compare) code <= (cmp ? code : (code & ~trial)) | (trial >> 1);
        end
    end

    assign {trim5, trim4, trim3, trim2, trim1, trim0} = code;
    assign cal     = edges < 46;
    assign done    = edges >= 63;
    assign hold    = 1'bz;
    assign cmp_clk = !clk && compare;

endmodule
