// Self-checking testbench of trim_search around model parts and a comparator with offset
`timescale 1ns / 1ps
`include "parts.svh"

module trim_search_tb;

    localparam real PERIOD = 10_000.0;
    localparam real REFIN = 1.200;
    localparam real HALF_STEP = 0.75e-3;
    localparam int  CORNERS = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       below;
    logic [5:0] code;
    logic       half;
    logic       done;

    trim_search dut (.clk, .rst_n, .below, .code, .half, .done);

    always #(PERIOD / 2) clk = ~clk;

    // model parts, one for each corner, searched at 27 C and the corner's supply
    logic [5:0] model_code;
    logic [5:0] sweep_code;
    logic       sweeping = 1'b0;
    real        vref_tt, vref_ss_cold, vref_ff_hot;

    always @* model_code = sweeping ? sweep_code : code;

    ramflat_model `RAMFLAT_PART_TT      part_tt      (.temp_c(27.0), .vdd(1.80), .code(model_code), .vref(vref_tt));
    ramflat_model `RAMFLAT_PART_SS_COLD part_ss_cold (.temp_c(27.0), .vdd(1.62), .code(model_code), .vref(vref_ss_cold));
    ramflat_model `RAMFLAT_PART_FF_HOT  part_ff_hot  (.temp_c(27.0), .vdd(1.98), .code(model_code), .vref(vref_ff_hot));

    // comparator with offset
    int  corner = 0;
    real part_offset = 0.0;
    real comparator_offset = 0.0;
    real vref_model;
    real vref;

    always @*
        case (corner)
            0:       vref_model = vref_tt;
            1:       vref_model = vref_ss_cold;
            default: vref_model = vref_ff_hot;
        endcase

    always @* vref = vref_model + part_offset;
    always @* below = vref + comparator_offset + (half ? HALF_STEP : 0.0) < REFIN;

    logic [13:0] start;
    int seed = 7;
    int failures = 0;
    logic [7:0] unknown = '0;
    real levels [64];
    real base_levels [64];

    function automatic string describe();
        return $sformatf("corner %0d, part %+.3f mV, comparator %+.2f mV", corner, part_offset * 1e3,
                         comparator_offset * 1e3);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL %s: %s", describe(), message);
    endtask

    // every output bit that is ever x or z is counted once
    task automatic sample_outputs();
        logic [7:0] outputs;
        outputs = {done, half, code};
        for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i]) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s: output bit %0d is %b at %0t", describe(), i, outputs[i], $time);
            end
    endtask

    task automatic read_levels();
        sweeping = 1'b1;
        for (int k = 0; k < 64; k++) begin
            sweep_code = k[5:0];
            #1;
            levels[k] = vref;
        end
        sweeping = 1'b0;
        #1;
        for (int k = 1; k < 64; k++)
            if (levels[k] <= levels[k - 1])
                fail($sformatf("model not monotonic at code %0d", k));
    endtask

    // VREF of the part with no offset at a fractional code, extended past both ends
    function automatic real vref_at(input real position);
        int k;
        k = position < 0.0 ? 0 : position >= 63.0 ? 62 : int'($floor(position));
        return base_levels[k] + (position - k) * (base_levels[k + 1] - base_levels[k]);
    endfunction

    // The comparator moves the threshold to REFIN less its offset, and the half step differs from
    // half the local step by a little, so codes within that difference of the nearest also pass.
    task automatic check_code(input logic [5:0] result);
        real target, nearest, distance, slack;
        target = REFIN - comparator_offset;
        nearest = 1.0;
        for (int k = 0; k < 64; k++)
            if ($abs(levels[k] - target) < nearest)
                nearest = $abs(levels[k] - target);
        distance = $abs(levels[result] - target);
        slack = 0.0;
        if (result > 0)
            slack = $abs(levels[result] - levels[result - 1] - 2.0 * HALF_STEP);
        if (result < 63 && $abs(levels[result + 1] - levels[result] - 2.0 * HALF_STEP) > slack)
            slack = $abs(levels[result + 1] - levels[result] - 2.0 * HALF_STEP);
        slack = slack + 1e-6;
        if (distance > nearest + slack)
            fail($sformatf("code %0d is %.3f mV from the threshold, nearest code %.3f mV", result,
                           distance * 1e3, nearest * 1e3));
    endtask

    // One search from reset, checked edge by edge: the MSB is set on the first edge, six decisions
    // follow, half is high for the seventh period and done rises on the eighth edge.
    task automatic search(input bit force_unknown, input bit force_random);
        logic [5:0] result;
        real offset;

        if (rst_n) begin
            rst_n = 1'b0;
            #1;
            sample_outputs();
            if (code !== 6'd0 || half !== 1'b0 || done !== 1'b0)
                fail("outputs not cleared by rst_n falling");
        end

        // flops start anywhere when the rail comes up, while rst_n is still low
        if (force_unknown || force_random) begin
            start = force_unknown ? 'x : $random(seed);
            dut.code = start[5:0];
            dut.trial = start[11:6];
            dut.half = start[12];
            dut.done = start[13];
        end

        repeat (2) begin
            @(posedge clk);
            #1;
            sample_outputs();
        end
        if (code !== 6'd0 || half !== 1'b0 || done !== 1'b0)
            fail("outputs not cleared by two edges with rst_n low");

        @(negedge clk);
        rst_n = 1'b1;
        for (int edge_count = 1; edge_count <= 8; edge_count++) begin
            @(posedge clk);
            #1;
            sample_outputs();
            if (half !== (edge_count == 7))
                fail($sformatf("half is %b after edge %0d", half, edge_count));
            if (done !== (edge_count == 8))
                fail($sformatf("done is %b after edge %0d", done, edge_count));
        end
        result = code;
        check_code(result);

        // result held whatever the comparator says
        offset = comparator_offset;
        for (int i = 0; i < 4; i++) begin
            comparator_offset = i % 2 ? 1.0 : -1.0;
            @(posedge clk);
            #1;
            sample_outputs();
            if (code !== result || done !== 1'b1 || half !== 1'b0)
                fail($sformatf("result not held: code %0d, done %b, half %b", code, done, half));
        end
        comparator_offset = offset;
    endtask

    // parts across the code range, from below code 0 to above code 63
    real comparator_offsets [5] = '{-0.6e-3, -0.3e-3, 0.0, 0.3e-3, 0.6e-3};
    int  searches = 0;

    initial begin
        for (int c = 0; c < CORNERS; c++) begin
            corner = c;
            part_offset = 0.0;
            read_levels();
            foreach (levels[k]) base_levels[k] = levels[k];
            for (real position = -1.5; position < 64.5; position += 0.13) begin
                part_offset = REFIN - vref_at(position);
                read_levels();
                foreach (comparator_offsets[i]) begin
                    comparator_offset = comparator_offsets[i];
                    search(1'b0, 1'b0);
                    searches++;
                end
            end
        end

        // reset test: every flop forced to x, then to random states, while rst_n is low
        for (int c = 0; c < CORNERS; c++) begin
            corner = c;
            foreach (comparator_offsets[i]) begin
                part_offset = (i - 2) * 13.7e-3;
                comparator_offset = comparator_offsets[i];
                read_levels();
                search(1'b1, 1'b0);
                search(1'b0, 1'b1);
                search(1'b0, 1'b0);
                searches += 3;
            end
        end

        // rst_n falling clears the result at once
        rst_n = 1'b0;
        #1;
        sample_outputs();
        if (code !== 6'd0 || done !== 1'b0)
            fail("result not cleared by rst_n falling");

        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
