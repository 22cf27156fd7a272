// ----------------------------------------------------------------------------
// counter_cosim.sv  burst_gate with default settings for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector keep the node order fixed. d_cosim matches
// nodes to bits from the most significant one down.
module counter_cosim (
    input  logic [2:0] pins_in,     // clk, rst_n, OUT
    output logic [4:0] pins_out     // EN, RST, rx_bit, rx_valid, locked
);

    burst_gate gate (
        .clk          (pins_in[2]),
        .rst_n        (pins_in[1]),
        .period       (8'd40),
        .lead         (8'd22),
        .listen       (8'd8),
        .reset_length (8'd6),
        .miss_limit   (4'd4),
        .macro_out    (pins_in[0]),
        .macro_en     (pins_out[4]),
        .macro_rst    (pins_out[3]),
        .rx_bit       (pins_out[2]),
        .rx_valid     (pins_out[1]),
        .locked       (pins_out[0])
    );

endmodule
