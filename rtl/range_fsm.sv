// Autoranging state machine

module range_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       over,
    input  logic       under,
    output logic [2:0] cf_sel,
    output logic [1:0] range
);

    localparam logic [1:0] RANGE_5PF   = 2'd0;
    localparam logic [1:0] RANGE_50PF  = 2'd1;
    localparam logic [1:0] RANGE_150PF = 2'd2;

    logic [1:0] next_range;

    // next range, over before under
    always_comb begin
        next_range = range;
        case (range)
            RANGE_5PF: begin
                if (over) next_range = RANGE_50PF;
            end
            RANGE_50PF: begin
                if (over) next_range = RANGE_150PF;
                else if (under) next_range = RANGE_5PF;
            end
            RANGE_150PF: begin
                if (!over && under) next_range = RANGE_50PF;
            end
            default: next_range = RANGE_150PF;
        endcase
    end

    // Reset to 150 pF, so that the first sample after power-up cannot clip.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range <= RANGE_150PF;
        else range <= next_range;
    end

    // one-hot bank select
    always_comb begin
        case (range)
            RANGE_5PF:  cf_sel = 3'b001;
            RANGE_50PF: cf_sel = 3'b010;
            default:    cf_sel = 3'b100;
        endcase
    end

endmodule
