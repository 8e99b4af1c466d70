// Test-mode sequencer that feeds the two half-rate lanes of the dentx serialiser.
module dentx_seq (
    input  logic       clk,       // 400 MHz, both edges used
    input  logic       rst_n,
    input  logic [1:0] mode,      // from the tester
    input  logic       data_a,    // mission lanes from the chip
    input  logic       data_b,
    output logic       lane_a,    // sent first by the serialiser
    output logic       lane_b
);

    typedef enum logic [1:0] {
        MISSION = 2'b00,
        ONE     = 2'b01,
        ZERO    = 2'b10,
        PRBS    = 2'b11
    } mode_t;

    // MODE SYNCHRONISER
    // The tester drives mode with no timing against clk, so it goes through two
    // flip-flops. A change of both bits can leave the middle code in them for one
    // cycle, so a new mode takes effect only when two successive samples agree.
    mode_t mode_meta, mode_sync, mode_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_meta <= ZERO;
            mode_sync <= ZERO;
            mode_q    <= ZERO;
        end else begin
            mode_meta <= mode_t'(mode);
            mode_sync <= mode_meta;
            if (mode_meta == mode_sync)
                mode_q <= mode_sync;
        end
    end

    // PATTERN
    logic prbs_a, prbs_b;

    prbs7 generator (
        .clk   (clk),
        .rst_n (rst_n),
        .run   (mode_q == PRBS),
        .bit_a (prbs_a),
        .bit_b (prbs_b)
    );

    logic next_a, next_b;

    always_comb begin
        case (mode_q)
            MISSION: {next_a, next_b} = {data_a, data_b};
            ONE:     {next_a, next_b} = 2'b11;
            ZERO:    {next_a, next_b} = 2'b00;
            PRBS:    {next_a, next_b} = {prbs_a, prbs_b};
        endcase
    end

    // NEXT PAIR
    // Registered on the rising edge, so the lane flip-flops see a bare
    // half-cycle path with no logic in it.
    logic pair_a, pair_b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pair_a <= 1'b0;
            pair_b <= 1'b0;
        end else begin
            pair_a <= next_a;
            pair_b <= next_b;
        end
    end

    // LANE LAUNCH
    // Lanes change on the falling edge, half a cycle clear of the serialiser's
    // capturing rising edge. These flip-flops have no reset, because every
    // asynchronous-reset flip-flop of the library takes 1.0 ns from clock to
    // output at ss_100C_1v60, the whole lane budget. The lanes therefore reach
    // zero at the first falling edge after reset is asserted.
    always_ff @(negedge clk) begin
        lane_a <= pair_a;
        lane_b <= pair_b;
    end

endmodule
