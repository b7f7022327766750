// range_fsm testbench

`timescale 1ns / 1ps

module range_fsm_tb;

    // readout clock, output and comparators
    localparam real PERIOD_NS = 10000.0;
    localparam real VDD = 1.8;
    localparam real VCM = 0.6;
    localparam real VP = 0.9;
    localparam real HEADROOM = 0.15;
    localparam real OVER_V = 0.42;
    localparam real UNDER_V = 0.035;

    logic       clk;
    logic       rst_n;
    logic       over;
    logic       under;
    logic [2:0] cf_sel;
    logic [1:0] range;

    logic [1:0] expected_range;
    real        vout;
    int         failures;
    int         row_hits [1:8];
    int         pair_hits [0:11];
    int         clipped_high;
    int         clipped_low;

    range_fsm dut (
        .clk(clk),
        .rst_n(rst_n),
        .over(over),
        .under(under),
        .cf_sel(cf_sel),
        .range(range)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    task automatic fail(input string message);
        failures++;
        $display("range_fsm_tb: FAIL at %0.1f us: %s", $realtime / 1000.0, message);
    endtask

    // output model
    function automatic real feedback_pf(input logic [2:0] select);
        case (select)
            3'b001:  return 5.0;
            3'b010:  return 50.0;
            3'b100:  return 150.0;
            default: return 0.0;
        endcase
    endfunction

    // A select that is not one-hot leaves no single Cf in the loop. The output
    // is then taken to the lower limit of the swing, which asserts over.
    function automatic real output_v(input real delta_pf, input logic [2:0] select);
        real cf_pf;
        real level;
        cf_pf = feedback_pf(select);
        if (cf_pf == 0.0) return HEADROOM;
        level = VCM + VP * delta_pf / cf_pf;
        if (level < HEADROOM) return HEADROOM;
        if (level > VDD - HEADROOM) return VDD - HEADROOM;
        return level;
    endfunction

    function automatic real distance(input real first, input real second);
        return first > second ? first - second : second - first;
    endfunction

    // drive the comparators from one sample on the present Cf
    task automatic present_sample(input real delta_pf);
        vout = output_v(delta_pf, cf_sel);
        over = distance(vout, VCM) > OVER_V;
        under = distance(vout, VCM) < UNDER_V;
        if (cf_sel === 3'b100 && vout == VDD - HEADROOM) clipped_high++;
        if (cf_sel === 3'b100 && vout == HEADROOM) clipped_low++;
    endtask

    // Transition table as {range, over, under matters, under, next range}. Where
    // the table has x for under, under matters is 0.
    function automatic logic [6:0] table_row(input int row);
        case (row)
            1:       return {2'd0, 1'b1, 1'b0, 1'b0, 2'd1};
            2:       return {2'd0, 1'b0, 1'b0, 1'b0, 2'd0};
            3:       return {2'd1, 1'b1, 1'b0, 1'b0, 2'd2};
            4:       return {2'd1, 1'b0, 1'b1, 1'b1, 2'd0};
            5:       return {2'd1, 1'b0, 1'b1, 1'b0, 2'd1};
            6:       return {2'd2, 1'b1, 1'b0, 1'b0, 2'd2};
            7:       return {2'd2, 1'b0, 1'b1, 1'b1, 2'd1};
            8:       return {2'd2, 1'b0, 1'b1, 1'b0, 2'd2};
            default: return 7'bx;
        endcase
    endfunction

    // Find the row that a state and input pair select. Row 0 stands for none
    // or several.
    task automatic look_up(input logic [1:0] state, input logic over_in, input logic under_in,
                           output int found, output logic [1:0] next);
        logic [6:0] entry;
        found = 0;
        next = 2'bx;
        for (int row = 1; row <= 8; row++) begin
            entry = table_row(row);
            if (state === entry[6:5] && over_in === entry[4]
                    && (entry[3] === 1'b0 || under_in === entry[2])) begin
                if (found != 0) begin
                    found = 0;
                    next = 2'bx;
                    return;
                end
                found = row;
                next = entry[1:0];
            end
        end
    endtask

    // step the reference at a rising edge
    task automatic step_reference();
        logic [1:0] next;
        int row;
        if (rst_n !== 1'b1) return;
        look_up(expected_range, over, under, row, next);
        if (row == 0) begin
            fail($sformatf("no single row for range %b, over %b, under %b",
                           expected_range, over, under));
            return;
        end
        row_hits[row]++;
        pair_hits[4 * expected_range + {over, under}]++;
        expected_range = next;
    endtask

    task automatic check_outputs(input string where);
        if (range !== expected_range)
            fail($sformatf("%s, range %b where %b is expected", where, range, expected_range));
        if (cf_sel !== 3'b001 << expected_range)
            fail($sformatf("%s, cf_sel %b where %b is expected", where, cf_sel,
                           3'b001 << expected_range));
        if (cf_sel !== 3'b001 && cf_sel !== 3'b010 && cf_sel !== 3'b100)
            fail($sformatf("%s, cf_sel %b is not one-hot", where, cf_sel));
        else if (cf_sel !== 3'b001 << range)
            fail($sformatf("%s, cf_sel %b does not agree with range %b", where, cf_sel, range));
        if (range === 2'd3) fail($sformatf("%s, range is 3", where));
    endtask

    // One clock period. Inputs are set by the caller at three quarters of the
    // period, a quarter period before the rising edge, and checks fall a quarter
    // period after each edge.
    task automatic next_edge();
        @(posedge clk);
        step_reference();
        #(PERIOD_NS / 4);
        check_outputs("after the rising edge");
        @(negedge clk);
        #(PERIOD_NS / 4);
        check_outputs("before the next rising edge");
    endtask

    // Assert reset between edges and hold it over one rising edge with over
    // asserted, so that the edge must not leave 150 pF.
    task automatic reset_machine();
        rst_n = 1'b0;
        expected_range = 2'd2;
        #1;
        check_outputs("at once after reset is asserted");
        over = 1'b1;
        under = 1'b0;
        next_edge();
        rst_n = 1'b1;
    endtask

    task automatic expect_sample(input real level, input logic over_expected,
                                 input logic under_expected, input string where);
        if (distance(vout, level) > 1e-9 || over !== over_expected || under !== under_expected)
            fail($sformatf("%s, output %.4f V over %b under %b, expected %.4f V over %b under %b",
                           where, vout, over, under, level, over_expected, under_expected));
    endtask

    initial begin
        int samples;
        failures = 0;
        clipped_high = 0;
        clipped_low = 0;
        foreach (row_hits[row]) row_hits[row] = 0;
        foreach (pair_hits[pair]) pair_hits[pair] = 0;

        // reset from time 0
        rst_n = 1'b0;
        over = 1'b0;
        under = 1'b0;
        expected_range = 2'd2;
        @(negedge clk);
        #(PERIOD_NS / 4);
        check_outputs("during the first reset");
        rst_n = 1'b1;

        // sweep up to the upper clip, down through zero to the lower clip and back
        $display("range_fsm_tb: sweep from 0 pF to 200 pF, -100 pF and back to 0 pF");
        samples = 0;
        for (int step = 0; step < 800; step++) begin
            present_sample(0.25 * step);
            next_edge();
            samples++;
        end
        for (int step = 800; step > -400; step--) begin
            present_sample(0.25 * step);
            next_edge();
            samples++;
        end
        for (int step = -400; step <= 0; step++) begin
            present_sample(0.25 * step);
            next_edge();
            samples++;
        end
        $display("range_fsm_tb: sweep of %0d samples, clipped on 150 pF %0d times high and %0d times low",
                 samples, clipped_high, clipped_low);
        if (clipped_high == 0 || clipped_low == 0) fail("the sweep did not clip both ways on 150 pF");

        // apply every input pair in every reachable state, each from reset
        $display("range_fsm_tb: input pairs in every state");
        for (int state = 0; state < 3; state++) begin
            for (int pair = 0; pair < 4; pair++) begin
                reset_machine();
                repeat (2 - state) begin
                    over = 1'b0;
                    under = 1'b1;
                    next_edge();
                end
                {over, under} = pair[1:0];
                next_edge();
            end
        end
        for (int pair = 0; pair < 12; pair++) begin
            if (pair_hits[pair] == 0)
                fail($sformatf("range %0d never saw over %b under %b", pair / 4, pair[1], pair[0]));
        end

        // run the worked case, -4 pF clips on 5 pF and stays on 50 pF
        $display("range_fsm_tb: worked case, Cx - Cref = -4 pF from 5 pF");
        reset_machine();
        repeat (2) begin
            present_sample(0.0);
            next_edge();
        end
        if (range !== 2'd0) fail($sformatf("worked case starts on range %b, not 0", range));
        present_sample(-4.0);
        expect_sample(HEADROOM, 1'b1, 1'b0, "worked case on 5 pF");
        next_edge();
        if (range !== 2'd1) fail($sformatf("worked case left 5 pF for range %b, not 1", range));
        repeat (3) begin
            present_sample(-4.0);
            expect_sample(0.528, 1'b0, 1'b0, "worked case on 50 pF");
            next_edge();
            if (range !== 2'd1) fail($sformatf("worked case left 50 pF for range %b", range));
        end

        // count the rows exercised
        for (int row = 1; row <= 8; row++) begin
            logic [6:0] entry;
            string under_text;
            entry = table_row(row);
            if (entry[3]) under_text = $sformatf("%b", entry[2]);
            else under_text = "x";
            $display("range_fsm_tb: row %0d, range %0d over %b under %s to range %0d, exercised %0d times",
                     row, entry[6:5], entry[4], under_text, entry[1:0], row_hits[row]);
            if (row_hits[row] == 0) fail($sformatf("row %0d was never exercised", row));
        end

        $display("range_fsm_tb: failed checks %0d", failures);
        $finish;
    end

endmodule
