`timescale 1ns / 1ps

module aalf_divider_reset_tb;

    localparam realtime period = 7812.5;
    localparam realtime half = period / 2;
    localparam realtime grid = period / 250;
    localparam int clocks_after = 24;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    wire  clkf_a;
    wire  clkf_b;

    // one divider in each range, both from time zero
    aalf_divider divider_a (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_sel(1'b0),
        .clkf     (clkf_a)
    );

    aalf_divider divider_b (
        .clk      (clk),
        .rst_n    (rst_n),
        .range_sel(1'b1),
        .clkf     (clkf_b)
    );

    always #half clk = ~clk;

    int samples = 0;
    int unknowns = 0;
    int pulses_a = 0;
    int pulses_b = 0;
    bit running = 1'b1;

    function automatic void sample();
        samples++;
        unknowns += $isunknown(clkf_a) + $isunknown(clkf_b);
    endfunction

    // every change, and a grid from time zero
    always @(clkf_a or clkf_b) sample();

    initial begin
        while (running) begin
            sample();
            #grid;
        end
    end

    always @(posedge clkf_a) pulses_a++;
    always @(posedge clkf_b) pulses_b++;

    // reset asserted and released at an offset from the last clk rise
    task automatic reset_pulse(realtime assert_offset, int periods_low, realtime release_offset);
        @(posedge clk);
        #assert_offset;
        rst_n = 1'b0;
        repeat (periods_low) @(posedge clk);
        #release_offset;
        rst_n = 1'b1;
        repeat (clocks_after) @(posedge clk);
    endtask

    initial begin
        // clk low and rst_n low from time zero, released in a clk low phase after two periods
        #(2.3 * period);
        rst_n = 1'b1;
        repeat (clocks_after) @(posedge clk);

        // assertion and release in each pair of clk phases
        reset_pulse(0.2 * period, 2, 0.3 * period);
        reset_pulse(0.3 * period, 1, 0.8 * period);
        reset_pulse(0.7 * period, 3, 0.1 * period);
        reset_pulse(0.9 * period, 1, 0.6 * period);

        #(0.7 * period);
        running = 1'b0;
        $display("reset_samples = %0d", samples);
        $display("reset_pulses_a = %0d", pulses_a);
        $display("reset_pulses_b = %0d", pulses_b);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
