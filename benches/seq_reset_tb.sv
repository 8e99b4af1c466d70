`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real HALF    = 1.25;        // 400 MHz
    localparam real QUARTER = 0.625;
    localparam real STEP    = 0.125;       // sample spacing

    logic       clk = 1'b1;
    logic       rst_n;
    logic [1:0] mode;
    logic       data_a, data_b;
    wire        lane_a, lane_b;

    dentx_seq dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .mode   (mode),
        .data_a (data_a),
        .data_b (data_b),
        .lane_a (lane_a),
        .lane_b (lane_b)
    );

    // CLOCK AND DATA
    // The clock starts high, so the first edge under reset is a falling one and the lanes
    // take the pair registers' reset values before any rising edge.
    bit driving = 1'b0;
    int data_seed = 32'h5EED_0002;

    always #(HALF) clk = ~clk;

    always @(posedge clk) begin
        logic [31:0] draw;

        #(QUARTER);
        if (driving) begin
            draw   = $random(data_seed);
            data_a = draw[20];
            data_b = draw[9];
        end
    end

    // SAMPLES
    // Reset is held for at least one clock cycle with the clock running. The lanes have no
    // reset, so they are counted from the first falling clk edge after reset is asserted,
    // and on through release. Samples are offset from the clock edges by half a step.
    int  unknowns = 0;
    int  samples  = 0;
    bit  settled  = 1'b0;

    always @(negedge rst_n) settled = 1'b0;
    always @(negedge clk) settled = 1'b1;

    initial begin
        #(STEP / 2);
        forever begin
            if (settled) begin
                samples++;
                if ($isunknown(lane_a)) unknowns++;
                if ($isunknown(lane_b)) unknowns++;
            end
            #(STEP);
        end
    end

    task automatic unknown_inputs;
        driving = 1'b0;
        mode    = 2'bxx;
        data_a  = 1'bx;
        data_b  = 1'bx;
    endtask

    task automatic known_inputs(input logic [1:0] value);
        mode    = value;
        data_a  = 1'b0;
        data_b  = 1'b1;
        driving = 1'b1;
    endtask

    // SEQUENCE
    // Each mode in turn: unknown inputs under reset, then known inputs under reset, then
    // release and run past a PRBS7 period. The clock runs throughout.
    initial begin
        rst_n = 1'b0;
        unknown_inputs();

        for (int value = 0; value < 4; value++) begin
            #10;
            known_inputs(value);
            repeat (8) @(negedge clk);
            #(QUARTER) rst_n = 1'b1;
            repeat (150) @(negedge clk);

            #(QUARTER) rst_n = 1'b0;
            #1 unknown_inputs();
        end

        #10;
        if (samples < 4 * 1600)
            $fatal(1, "only %0d samples taken", samples);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
