// range_fsm reset test

`timescale 1ns / 1ps

module range_fsm_reset_tb;

    localparam real PERIOD_NS = 10000.0;

    // {over, under} for each period after release
    localparam logic [15:0] PAIRS = 16'b00_01_01_10_10_00_11_00;

    logic       clk;
    logic       rst_n;
    logic       over;
    logic       under;
    logic [2:0] cf_sel;
    logic [1:0] range;

    int         unknown_outputs;

    range_fsm dut (
        .clk(clk),
        .rst_n(rst_n),
        .over(over),
        .under(under),
        .cf_sel(cf_sel),
        .range(range)
    );

    function automatic int unknown_bits(input logic [4:0] bits);
        int count;
        count = 0;
        for (int index = 0; index < 5; index++) begin
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
        end
        return count;
    endfunction

    task automatic checkpoint(input string where);
        int count;
        count = unknown_bits({cf_sel, range});
        unknown_outputs += count;
        $display("range_fsm_reset_tb: %s, cf_sel %b range %b, unknown bits %0d of 5",
                 where, cf_sel, range, count);
    endtask

    initial begin
        unknown_outputs = 0;

        // Assert reset at time 0 with the clock and comparators unknown. The step
        // of rst_n from x to 0 is the falling edge that resets the register before
        // the clock runs.
        clk = 1'bx;
        over = 1'bx;
        under = 1'bx;
        rst_n = 1'b0;
        #(PERIOD_NS / 4);
        checkpoint("reset asserted, clock unknown");

        // run the clock under reset
        clk = 1'b0;
        repeat (2) begin
            #(PERIOD_NS / 4) clk = 1'b1;
            #(PERIOD_NS / 4);
            checkpoint("reset asserted, clock running");
            #(PERIOD_NS / 4) clk = 1'b0;
            #(PERIOD_NS / 4);
        end

        // release with defined inputs, a quarter period before a rising edge
        over = 1'b0;
        under = 1'b0;
        rst_n = 1'b1;
        for (int period = 1; period <= 8; period++) begin
            {over, under} = PAIRS[17 - 2 * period -: 2];
            #(PERIOD_NS / 4) clk = 1'b1;
            #(PERIOD_NS / 4);
            checkpoint($sformatf("released, period %0d", period));
            #(PERIOD_NS / 4) clk = 1'b0;
            #(PERIOD_NS / 4);
        end

        $display("range_fsm_reset_tb: unknown outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
