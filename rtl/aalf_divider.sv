module aalf_divider (
    input  logic clk,
    input  logic rst_n,
    input  logic range_sel,
    output logic clkf
);

    logic [1:0] release_sync;
    logic [1:0] range_sync;
    logic       released;
    logic       range_synced;
    logic       range_b;
    logic [1:0] count;
    logic       enable;
    logic       terminal;
    logic       range_next;
    logic [1:0] count_next;
    logic       gate;

    // reset release and range synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
            range_sync   <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            range_sync   <= {range_sync[0], range_sel};
        end
    end

    assign released     = release_sync[1];
    assign range_synced = range_sync[1];

    // range changes only at the terminal count, and the count rests there until release
    always_comb begin
        terminal   = count == 2'd3;
        range_next = terminal ? range_synced : range_b;
        count_next = (released && range_next) ? count + 2'd1 : 2'd3;
    end

    // enable for the next clk high phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_b <= 1'b0;
            count   <= 2'd3;
            enable  <= 1'b0;
        end else begin
            range_b <= range_next;
            count   <= count_next;
            enable  <= released && count_next == 2'd3;
        end
    end

    // rst_n clears the gate input at once, so the latch in the gate is known from the first
    // clk low phase even before any flip-flop has seen a reset edge
    assign gate = enable & rst_n;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(clkf),
        .CLK (clk),
        .GATE(gate)
    );

endmodule
