`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD  = 2.5;         // 400 MHz
    localparam real HALF    = PERIOD / 2;
    localparam real QUARTER = PERIOD / 4;
    localparam real LOOK    = 0.3;         // check time after the falling edge
    localparam int  MIN_CHECKS = 1500;

    localparam logic [1:0] MISSION = 2'b00;
    localparam logic [1:0] ONE     = 2'b01;
    localparam logic [1:0] ZERO    = 2'b10;
    localparam logic [1:0] PRBS    = 2'b11;

    localparam logic [6:0] SEED = 7'h7F;

    // One period of prbs7() of the dentx.prbs module from state 0x7F, first bit leftmost.
    localparam logic [0:126] PRBS7_PERIOD = 127'h0106_1479_1675_3e87_126d_6f63_4bb9_957f;

    logic       clk = 1'b0;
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

    always #(HALF) clk = ~clk;

    // MODEL STATE
    logic [1:0] sampled [0:1];   // mode at the last two rising edges
    logic [1:0] effective;       // mode in effect, taken when both samples agree
    logic [1:0] chosen;          // mode of the pair taken at the last rising edge
    logic [1:0] pair;            // {lane_a, lane_b} taken at the last rising edge
    logic [1:0] launched;        // mode of the pair launched at the last falling edge
    logic [6:0] history;         // last seven PRBS7 bits, newest in bit 0
    logic [1:0] expected;        // {lane_a, lane_b}

    // RESULTS
    int failures = 0;
    int checks   = 0;
    bit checking = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // REFERENCE MODEL
    // A mode change reaches the lanes at the falling edge after the fourth rising edge that
    // samples it, once two successive samples agree. Each rising edge takes the next pair in the mode in effect, and the falling
    // edge after it launches that pair. The PRBS7 bits come one at a time from a 7-bit history,
    // as in dentx.prbs.
    function automatic logic [6:0] advance(input logic [6:0] bits);
        return {bits[5:0], bits[6] ^ bits[5]};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled[0] = ZERO;
            sampled[1] = ZERO;
            effective  = ZERO;
            chosen     = ZERO;
            pair       = 2'b00;
            history    = SEED;
        end else begin
            chosen = effective;
            case (chosen)
                MISSION: pair = {data_a, data_b};
                ONE:     pair = 2'b11;
                ZERO:    pair = 2'b00;
                PRBS: begin
                    history = advance(history);
                    pair[1] = history[0];
                    history = advance(history);
                    pair[0] = history[0];
                end
            endcase
            if (chosen != PRBS)
                history = SEED;

            if (sampled[0] == sampled[1])
                effective = sampled[1];
            sampled[1] = sampled[0];
            sampled[0] = mode;
        end
    end

    // The lanes have no reset, so they take the pair at every falling edge, under reset too.
    always @(negedge clk) begin
        launched = chosen;
        expected = pair;
    end

    // MODEL AGAINST THE PYTHON SEQUENCE
    task automatic check_model;
        logic [6:0] bits = SEED;

        for (int i = 0; i < 127; i++) begin
            bits = advance(bits);
            checks++;
            if (bits[0] !== PRBS7_PERIOD[i])
                fail($sformatf("model PRBS7 bit %0d is %b, prbs7() gives %b", i, bits[0], PRBS7_PERIOD[i]));
            if (i < 126 && bits == SEED)
                fail($sformatf("model PRBS7 repeats after %0d bits", i + 1));
        end
        checks++;
        if (bits != SEED)
            fail("model PRBS7 is not back at the seed after 127 bits");
    endtask

    // LANE CHECK
    bit   recording = 1'b0;
    logic stream [0:299];
    int   stream_length = 0;

    task automatic check_lanes(input string when);
        checks++;
        if ({lane_a, lane_b} !== expected)
            fail($sformatf("%s in mode %b: lanes %b%b, expected %b", when, launched, lane_a, lane_b, expected));
    endtask

    always @(negedge clk) begin
        #(LOOK);
        if (checking) begin
            check_lanes("after the falling edge");
            if (recording && rst_n && launched == PRBS && stream_length < 299) begin
                stream[stream_length]     = lane_a;
                stream[stream_length + 1] = lane_b;
                stream_length += 2;
            end
        end
    end

    // LAUNCH EDGE
    // Lanes may move only at a falling clock edge, under reset too.
    realtime last_fall = -1.0;

    always @(negedge clk) last_fall = $realtime;

    always @(lane_a or lane_b) begin
        if (checking) begin
            checks++;
            if ($realtime != last_fall)
                fail($sformatf("lanes moved to %b%b away from a falling edge", lane_a, lane_b));
        end
    end

    // MISSION DATA
    // Data moves a quarter period after the rising edge, clear of the rising edge that samples it.
    int data_seed = 32'h5EED_0001;
    bit data_held = 1'b0;  // mission data held at 10, so a stray mission cycle shows

    always @(posedge clk) begin
        logic [31:0] draw;

        #(QUARTER);
        draw   = $random(data_seed);
        data_a = data_held ? 1'b1 : draw[20];
        data_b = data_held ? 1'b0 : draw[9];
    end

    // TESTER ACTIONS
    // The tester drives mode and rst_n with no timing against clk. Here they move a quarter
    // period after the falling edge, clear of both edges, so the synchroniser never samples
    // a changing input and the model's latency is exact. In two modes reset is asserted a
    // quarter period after the rising edge instead, so the falling edge comes first and the
    // lanes can reach zero only through the pair registers' own reset.
    bit covered [0:3][0:3];

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic set_mode(input logic [1:0] value);
        @(negedge clk) #(QUARTER);
        if (value != mode)
            covered[mode][value] = 1'b1;
        mode = value;
    endtask

    task automatic set_reset(input logic value);
        @(negedge clk) #(QUARTER);
        rst_n = value;
    endtask

    task automatic reset_in(input logic [1:0] value, input int after, input bit after_rise);
        set_mode(value);
        cycles(20);
        if (after_rise)
            @(posedge clk) #(QUARTER);
        else
            @(negedge clk) #(QUARTER);
        rst_n = 1'b0;
        @(negedge clk) #0.1 check_lanes("first falling edge under reset");
        cycles(3);
        set_reset(1'b1);
        cycles(after);
    endtask

    // SKEWED MODE CHANGE
    // Both mode bits change, one 20 ps before a rising edge and one 20 ps after it, so the
    // synchroniser samples the middle code. Between the static modes the lanes must stay
    // 00 or 11, never the held mission data.
    task automatic skewed_change(input logic [1:0] from, input logic [1:0] to);
        set_mode(from);
        cycles(12);
        data_held = 1'b1;
        @(posedge clk);
        #(PERIOD - 0.02) mode[1] = to[1];
        #0.04 mode[0] = to[0];
        covered[from][to] = 1'b1;
        repeat (12) begin
            @(negedge clk) #(LOOK);
            checks++;
            if ({lane_a, lane_b} !== 2'b00 && {lane_a, lane_b} !== 2'b11)
                fail($sformatf("lanes %b%b between modes %b and %b", lane_a, lane_b, from, to));
        end
        data_held = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        rst_n  = 1'b0;
        mode   = ZERO;
        data_a = 1'b0;
        data_b = 1'b0;
        check_model();
        #1 checking = 1'b1;
        cycles(3);
        set_reset(1'b1);
        cycles(6);

        // every ordered mode change
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    set_mode(from);
                    cycles(12);
                    set_mode(to);
                    cycles(12);
                end

        // static one to static zero and back with the mode bits skewed across a rising edge
        skewed_change(ONE, ZERO);
        skewed_change(ZERO, ONE);

        // two PRBS7 periods of the serial stream
        set_mode(ZERO);
        cycles(6);
        recording = 1'b1;
        set_mode(PRBS);
        cycles(140);
        recording = 1'b0;

        // mission pass-through
        set_mode(MISSION);
        cycles(200);

        // reset in each mode
        reset_in(MISSION, 40, 1'b0);
        reset_in(ONE, 20, 1'b1);
        reset_in(ZERO, 20, 1'b0);
        reset_in(PRBS, 140, 1'b1);
        checking = 1'b0;

        // serial stream against prbs7()
        checks++;
        if (stream_length < 254)
            fail($sformatf("only %0d PRBS7 bits recorded", stream_length));
        for (int i = 0; i < 254 && i < stream_length; i++) begin
            checks++;
            if (stream[i] !== PRBS7_PERIOD[i % 127])
                fail($sformatf("serial bit %0d is %b, prbs7() gives %b", i, stream[i], PRBS7_PERIOD[i % 127]));
        end

        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (to != from) begin
                    checks++;
                    if (!covered[from][to])
                        fail($sformatf("mode change %b to %b not run", from[1:0], to[1:0]));
                end

        if (checks < MIN_CHECKS)
            fail($sformatf("only %0d checks ran", checks));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound the run by simulated time, well past the sequence above.
    initial begin
        #100000;
        $fatal(1, "sequence did not finish");
    end

endmodule
