// trim_search with one input and one output vector, the form d_cosim takes
`timescale 1ns / 1ps

module trim_search_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    trim_search search (
        .clk  (inputs[2]),
        .rst_n(inputs[1]),
        .below(inputs[0]),
        .code (outputs[7:2]),
        .half (outputs[1]),
        .done (outputs[0])
    );

endmodule
