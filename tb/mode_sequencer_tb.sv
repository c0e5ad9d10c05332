// Mode sequencer testbench
`timescale 1ns / 1ps

module mode_sequencer_tb;

    localparam real PERIOD = 12.5;
    localparam real STROBE_MIN = PERIOD + 0.2;
    localparam int  HISTORY = 1 << 17;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        gain_strobe = 1'b0;
    logic [11:0] hold_cycles = 12'd96;
    logic        preamble;

    integer seed = 20261223;
    int     edges = 0;
    int     checks = 0;
    int     failures = 0;
    logic   seen [HISTORY];

    mode_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain_strobe(gain_strobe),
        .hold_cycles(hold_cycles),
        .preamble(preamble)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Record preamble just after every rising clock edge
    always @(posedge clk) begin
        edges <= edges + 1;
        #1 seen[edges] = preamble;
    end

    function automatic real random_fraction();
        return ($unsigned($random(seed)) % 10000) / 10000.0;
    endfunction

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, message);
        end
    endtask

    // Wait a random fraction of a period, away from the clock edges by 0.1 ns
    task automatic random_phase();
        #(0.1 + (PERIOD - 0.2) * random_fraction());
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // First edge at or after start where preamble was recorded at level
    function automatic int find_level(input int start, input int stop, input logic level);
        for (int index = start; index < stop; index++)
            if (seen[index] === level)
                return index;
        return -1;
    endfunction

    // Check preamble from the edge after an event: it rises (or stays high) by one of
    // the allowed latencies and then stays high for exactly hold edges
    task automatic check_window(input int event_edge, input int hold, input bit was_high, input string what);
        int rise;
        int fall;
        int stop;
        stop = event_edge + 3 + hold + 8;
        wait (edges > stop);
        #2;
        if (hold == 0 && !was_high) begin
            check(find_level(event_edge + 1, stop, 1'b1) < 0, $sformatf("%s: preamble rose with hold_cycles 0", what));
            return;
        end
        if (was_high) begin
            rise = event_edge;
        end else begin
            rise = find_level(event_edge + 1, stop, 1'b1);
            check(rise == event_edge + 2 || rise == event_edge + 3,
                  $sformatf("%s: preamble rose on edge %0d after the event, not the second or third", what, rise - event_edge));
            if (rise < 0)
                return;
        end
        fall = find_level(rise + 1, stop, 1'b0);
        check(fall > 0, $sformatf("%s: preamble never fell, hold_cycles %0d", what, hold));
        if (fall < 0)
            return;
        check(find_level(fall + 1, stop, 1'b1) < 0, $sformatf("%s: preamble rose again after its count", what));
        if (was_high)
            check(fall == event_edge + 2 + hold || fall == event_edge + 3 + hold,
                  $sformatf("%s: preamble fell on edge %0d after the event, hold_cycles %0d", what, fall - event_edge, hold));
        else
            check(fall - rise == hold,
                  $sformatf("%s: preamble high for %0d cycles, hold_cycles %0d", what, fall - rise, hold));
    endtask

    // Reset at a random phase, held a few cycles, released at a random phase
    task automatic reset_release(input int hold, input string what);
        int release_edge;
        hold_cycles = hold[11:0];
        random_phase();
        rst_n = 1'b0;
        #0.5;
        check(preamble === 1'b1, $sformatf("%s: preamble not high during reset", what));
        repeat (2 + $unsigned($random(seed)) % 4) @(posedge clk);
        random_phase();
        release_edge = edges;
        rst_n = 1'b1;
        check_window(release_edge, hold, 1'b1, what);
    endtask

    // One strobe of the given width at a random phase, its edge number returned
    task automatic strobe(input real width, output int strobe_edge);
        random_phase();
        strobe_edge = edges;
        gain_strobe = 1'b1;
        #(width);
        gain_strobe = 1'b0;
    endtask

    // Start a count of random length and stop a few cycles into it
    task automatic start_count(output int hold);
        int strobe_edge;
        hold = 20 + $unsigned($random(seed)) % 40;
        hold_cycles = hold[11:0];
        wait_edges(4);
        strobe(STROBE_MIN, strobe_edge);
        repeat (6 + $unsigned($random(seed)) % 10) @(posedge clk);
    endtask

    task automatic idle_strobe(input int hold, input real width, input string what);
        int strobe_edge;
        hold_cycles = hold[11:0];
        wait_edges(4);
        check(preamble === 1'b0, $sformatf("%s: preamble high before the strobe", what));
        strobe(width, strobe_edge);
        check_window(strobe_edge, hold, 1'b0, what);
    endtask

    initial begin
        int strobe_edge;
        int hold;
        $timeformat(-9, 2, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("mode_sequencer_tb: seed %0d", seed);

        // Power-on reset released at a random phase
        $display("mode_sequencer_tb: reset releases");
        #(3 * PERIOD);
        random_phase();
        strobe_edge = edges;
        rst_n = 1'b1;
        check_window(strobe_edge, 96, 1'b1, "power-on reset, hold 96");
        for (int trial = 0; trial < 20; trial++)
            reset_release(trial % 5 == 0 ? 0 : 1 + $unsigned($random(seed)) % 40, $sformatf("reset release %0d", trial));

        // Strobes of the minimum width at random phases
        $display("mode_sequencer_tb: strobes of the minimum width");
        for (int trial = 0; trial < 40; trial++)
            idle_strobe(1 + $unsigned($random(seed)) % 30, STROBE_MIN, $sformatf("minimum strobe %0d", trial));

        // Edge values of hold_cycles
        $display("mode_sequencer_tb: hold_cycles 0, 1 and 4095");
        idle_strobe(0, STROBE_MIN, "strobe, hold 0");
        idle_strobe(1, STROBE_MIN, "strobe, hold 1");
        idle_strobe(4095, STROBE_MIN, "strobe, hold 4095");
        reset_release(1, "reset, hold 1");
        reset_release(4095, "reset, hold 4095");

        // A strobe held for many cycles counts once
        $display("mode_sequencer_tb: long strobes");
        idle_strobe(5, 20 * PERIOD, "strobe longer than the count");
        idle_strobe(30, 7.3 * PERIOD, "strobe of seven cycles");

        // A strobe during a count restarts it
        $display("mode_sequencer_tb: strobes during a count");
        for (int trial = 0; trial < 10; trial++) begin
            start_count(hold);
            check(preamble === 1'b1, $sformatf("strobe during count %0d: preamble low during the count", trial));
            strobe(STROBE_MIN, strobe_edge);
            check_window(strobe_edge, hold, 1'b1, $sformatf("strobe during count %0d", trial));
        end

        // Reset during a count restarts the post-reset count
        $display("mode_sequencer_tb: reset during a count");
        for (int trial = 0; trial < 10; trial++) begin
            start_count(hold);
            reset_release(hold, $sformatf("reset during count %0d", trial));
        end

        $display("mode_sequencer_tb: checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
