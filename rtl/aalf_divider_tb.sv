`timescale 1ns / 1ps

module aalf_divider_tb;

    localparam realtime period = 7812.5;
    localparam realtime half = period / 2;
    localparam int slots = 250;
    localparam realtime slot = period / slots;
    localparam int seed_start = 4111;
    localparam int random_actions = 4000;
    localparam int long_run = 6000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_sel = 1'b0;
    wire  clkf;

    aalf_divider divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_sel(range_sel),
        .clkf     (clkf)
    );

    always #half clk = ~clk;

    // reference schedule
    // rising clk edges are numbered from 0, and the release edge is the first one that finds rst_n
    // high after it was low. Two edges after it the divider starts on a terminal edge that passes no
    // pulse. Each terminal edge places the next one 1 edge later in range A or 4 in range B, with the
    // range that range_sel had at the edge two before it, and every later terminal edge passes its clk
    // pulse whole. A pulse that rose before rst_n fell still ends with clk.
    // inputs change only half a slot off a grid of clk period / 250, so at least 15.625 ns from any
    // clk edge, and the reference never samples an input that moves at the edge. A change closer than
    // that is counted as a failure (close_inputs) rather than judged with a tolerance.
    int   edge_count = 0;
    int   found_high = 0;
    int   next_terminal = 0;
    bit   reset_seen = 1'b1;
    bit   range_found[$];
    bit   expected[$];
    event passed;
    event rose;

    realtime clk_rise[$];
    realtime clk_fall[$];
    realtime clkf_rise[$];
    realtime clkf_fall[$];
    realtime last_rise = 0.0;
    realtime last_edge = 0.0;
    bit      clkf_high = 1'b0;

    int unknown = 0;
    int close_inputs = 0;

    function automatic int frame_length(bit range_b);
        return range_b ? 4 : 1;
    endfunction

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        bit pass;

        pass = 1'b0;
        range_found.push_back(range_sel);
        if (reset_seen || rst_n !== 1'b1) begin
            found_high = rst_n === 1'b1 ? 1 : 0;
            reset_seen = 1'b0;
        end else begin
            found_high = found_high < 4 ? found_high + 1 : 4;
        end

        if (found_high == 3) begin
            next_terminal = edge_count + frame_length(range_found[edge_count - 2]);
        end else if (found_high == 4 && edge_count == next_terminal) begin
            pass = 1'b1;
            next_terminal = edge_count + frame_length(range_found[edge_count - 2]);
        end

        expected.push_back(pass);
        clk_rise.push_back($realtime);
        last_rise = $realtime;
        last_edge = $realtime;
        edge_count++;
        ->rose;
        if (pass) ->passed;
    end

    always @(negedge clk) begin
        if ($isunknown(clkf)) unknown++;
        clk_fall.push_back($realtime);
        last_edge = $realtime;
    end

    // observed pulses, and unknowns at time zero, at every clkf change and at every clk fall
    initial if ($isunknown(clkf)) unknown++;

    always @(clkf) begin
        if ($isunknown(clkf)) unknown++;
        if (clkf === 1'b1 && !clkf_high) begin
            clkf_rise.push_back($realtime);
            clkf_high = 1'b1;
        end else if (clkf !== 1'b1 && clkf_high) begin
            clkf_fall.push_back($realtime);
            clkf_high = 1'b0;
        end
    end

    // stimulus guard
    always @(rst_n or range_sel) begin
        if ($realtime > 0.0 && ($realtime - last_edge < slot / 2 || last_edge + half - $realtime < slot / 2))
            close_inputs++;
    end

    // offset j of the current clk period, after `rises` further rising edges
    // stimulus waits on rose rather than on posedge clk, so that last_rise already holds the new edge
    task automatic at(int rises, int j);
        realtime target;

        repeat (rises) @rose;
        target = last_rise + (j + 0.5) * slot;
        if (target < $realtime) begin
            $display("error: slot %0d of the current period has passed", j);
            close_inputs++;
        end else begin
            #(target - $realtime);
        end
    endtask

    task automatic settle_range(bit range_b, int rises);
        at(1, 100);
        range_sel = range_b;
        repeat (rises) @rose;
    endtask

    // range changes at every count and slot
    task automatic range_sweep;
        for (int count = 0; count < 4; count++) begin
            for (int j = 0; j < slots; j++) begin
                @passed;
                at(count, j);
                range_sel = 1'b1;
                repeat (12) @rose;

                @passed;
                at(count, j);
                range_sel = 1'b0;
                repeat (8) @rose;
            end
        end
    endtask

    // four slots spread over each clk phase, the first and last at the margin from its edges
    function automatic int phase_slot(int n);
        return (n % 4) * 124 / 3 + (n / 4) * 125;
    endfunction

    // resets asserted and released in both clk phases
    task automatic reset_sweep;
        for (int range_b = 0; range_b < 2; range_b++) begin
            settle_range(range_b, 12);
            for (int count = 0; count < 4; count++) begin
                for (int a = 0; a < 8; a++) begin
                    for (int r = 0; r < 8; r++) begin
                        @passed;
                        at(count, phase_slot(a));
                        rst_n = 1'b0;
                        at(1 + (a + r + count) % 3, phase_slot(r));
                        rst_n = 1'b1;
                        repeat (10) @rose;
                    end
                end
            end
        end
    endtask

    // seeded random range changes, range glitches and resets
    // the seed is a module variable because vvp 13 crashed in $random on a seed held in an automatic task
    int seed = seed_start;

    task automatic random_run;
        int first;
        int second;
        int pick;

        for (int n = 0; n < random_actions; n++) begin
            pick = {$random(seed)} % 8;
            first = {$random(seed)} % slots;
            second = {$random(seed)} % slots;
            at(1 + {$random(seed)} % 6, first);

            if (pick < 3) begin
                range_sel = ~range_sel;
            end else if (pick < 5) begin
                range_sel = ~range_sel;
                if (second > first) at(0, second);
                else at(1 + {$random(seed)} % 2, second);
                range_sel = ~range_sel;
            end else begin
                rst_n = 1'b0;
                if (pick == 5 && second > first) at(0, second);
                else at(1 + {$random(seed)} % 4, second);
                rst_n = 1'b1;
            end
        end
        repeat (12) @rose;
    endtask

    // pulses against the reference
    int missing = 0;
    int extra = 0;
    int shortened = 0;
    int out_of_place = 0;
    int expected_pulses = 0;

    task automatic judge;
        bit matched[];
        int k;

        matched = new[expected.size()];
        k = 0;
        foreach (clkf_rise[i]) begin
            realtime start;
            realtime stop;

            start = clkf_rise[i];
            stop = i < clkf_fall.size() ? clkf_fall[i] : $realtime;
            while (k + 1 < clk_rise.size() && clk_rise[k + 1] <= start) k++;

            if (clk_rise.size() == 0 || start < clk_rise[k] || k >= clk_fall.size()
                || start >= clk_fall[k] || stop > clk_fall[k]) begin
                out_of_place++;
            end else if (start == clk_rise[k] && stop == clk_fall[k]) begin
                if (expected[k]) matched[k] = 1'b1;
                else extra++;
            end else begin
                shortened++;
                matched[k] = 1'b1;
            end
        end

        foreach (expected[k]) begin
            if (expected[k]) begin
                expected_pulses++;
                if (!matched[k]) missing++;
            end
        end
    endtask

    initial begin
        int failures;

        // clk low and rst_n low for two periods from time zero
        #(2 * period + 0.5 * slot);
        rst_n = 1'b1;

        repeat (12) @rose;
        range_sweep();
        reset_sweep();
        random_run();

        settle_range(1'b0, 12);
        repeat (long_run) @rose;
        settle_range(1'b1, 12);
        repeat (4 * long_run) @rose;

        // end in a clk low phase so that the last pulse is complete
        at(1, 200);
        judge();
        failures = missing + extra + shortened + out_of_place + unknown + close_inputs;

        $display("clk_pulses = %0d", expected.size());
        $display("expected_pulses = %0d", expected_pulses);
        $display("clkf_pulses = %0d", clkf_rise.size());
        $display("missing = %0d", missing);
        $display("extra = %0d", extra);
        $display("shortened = %0d", shortened);
        $display("out_of_place = %0d", out_of_place);
        $display("unknown = %0d", unknown);
        $display("close_inputs = %0d", close_inputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
