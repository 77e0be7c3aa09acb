// Successive-approximation trim search for the Ramflat reference. After reset the
// first edge sets the MSB, and each later edge keeps the bit under test if VREF was
// still below REFIN and sets the next one, so every decision sees a code that has had
// one full CLK period to settle. A last decision with half high adds one to the code
// when VREF plus half a step is still below REFIN, which rounds to the nearest code,
// and done then rises with the result held until rst_n falls.
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       below,
    output logic [5:0] code,
    output logic       half,
    output logic       done
);

    logic [5:0] trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            trial <= '0;
            half  <= 1'b0;
            done  <= 1'b0;
        end else if (done) begin
            // hold the result
        end else if (half) begin
            if (below && code != 6'd63)
                code <= code + 6'd1;
            half <= 1'b0;
            done <= 1'b1;
        end else if (trial == '0) begin
            trial <= 6'b100000;
            code  <= 6'b100000;
        end else begin
            code  <= (below ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            if (trial == 6'b000001)
                half <= 1'b1;
        end
    end

endmodule
