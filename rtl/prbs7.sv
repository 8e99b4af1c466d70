// PRBS7 generator (x^7 + x^6 + 1) that advances two bits a clock.
module prbs7 (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,     // advance; hold the seed otherwise
    output logic       bit_a,   // earlier bit of the pair
    output logic       bit_b
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0] state;

    // NEXT TWO BITS
    assign bit_a = state[6] ^ state[5];
    assign bit_b = state[5] ^ state[4];

    // SHIFT BY TWO
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (run)
            state <= {state[4:0], bit_a, bit_b};
        else
            state <= SEED;
    end

endmodule
