`timescale 1ns / 1ps

// inputs[0] is clk, inputs[1] rst_n, inputs[2] range_sel, in the order of the d_cosim input vector
module aalf_divider_cosim (
    input  logic [0:2] inputs,
    output logic [0:0] outputs
);

    aalf_divider divider (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .range_sel(inputs[2]),
        .clkf     (outputs[0])
    );

endmodule
