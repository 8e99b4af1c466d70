// Pin wrapper that gives the sequencer one input and one output vector for d_cosim.
`timescale 1ps/1ps
module seq_cosim (
    input  logic [5:0] pins,   // clk, rst_n, mode[1], mode[0], data_a, data_b
    output logic [1:0] lanes   // lane_a, lane_b
);

    dentx_seq sequencer (
        .clk    (pins[5]),
        .rst_n  (pins[4]),
        .mode   (pins[3:2]),
        .data_a (pins[1]),
        .data_b (pins[0]),
        .lane_a (lanes[1]),
        .lane_b (lanes[0])
    );

endmodule
