// Mode sequencer reset test
`timescale 1ns / 1ps

module mode_sequencer_reset_tb;

    localparam real PERIOD = 12.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        gain_strobe = 1'b0;
    logic [1:0]  gain_in = 2'b00;
    logic [11:0] hold_cycles = 12'd5;
    logic        preamble;
    logic [1:0]  gain;

    integer seed = 7;
    int     samples = 0;
    int     unknown = 0;
    bit     armed = 1'b0;

    mode_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_strobe(gain_strobe),
        .gain_in(gain_in),
        .hold_cycles(hold_cycles),
        .preamble(preamble),
        .gain(gain)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count one unknown output bit
    task automatic check_known(input logic value, input string name);
        if ($isunknown(value)) begin
            unknown++;
            $display("FAIL at %t: %s is %b", $realtime, name, value);
        end
    endtask

    // Sample every output bit on both clock edges from the first edge after reset
    always @(clk) begin
        if (clk && !rst_n)
            armed = 1'b1;
        if (armed) begin
            #0.5;
            samples++;
            check_known(preamble, "preamble");
            check_known(gain[1], "gain[1]");
            check_known(gain[0], "gain[0]");
        end
    end

    function automatic real random_delay(input real span);
        return span * (($unsigned($random(seed)) % 10000) / 10000.0);
    endfunction

    initial begin
        real width;
        $timeformat(-9, 2, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("mode_sequencer_reset_tb: seed %0d", seed);

        // Hold reset from time zero, release at a random phase
        #(3 * PERIOD + random_delay(PERIOD));
        rst_n = 1'b1;

        // Strobes with random codes, and resets, at random times
        for (int trial = 0; trial < 60; trial++) begin
            #(random_delay(20 * PERIOD));
            hold_cycles = 12'($unsigned($random(seed)) % 16);
            gain_in = 2'($unsigned($random(seed)) % 4);
            gain_strobe = 1'b1;
            width = PERIOD + 0.2 + random_delay(3 * PERIOD);
            #(width);
            gain_strobe = 1'b0;

            // Hold the code three periods from the strobe, then move it
            if (width < 3 * PERIOD)
                #(3 * PERIOD - width);
            gain_in = 2'($unsigned($random(seed)) % 4);
            if (trial % 6 == 5) begin
                #(random_delay(5 * PERIOD));
                rst_n = 1'b0;
                #(random_delay(3 * PERIOD) + 1.0);
                rst_n = 1'b1;
            end
        end
        #(30 * PERIOD);

        $display("mode_sequencer_reset_tb: samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
