// Mode sequencer testbench
`timescale 1ns / 1ps

module mode_sequencer_tb;

    localparam real PERIOD = 12.5;
    localparam real STROBE_MIN = PERIOD + 0.2;
    localparam real GAIN_HOLD = 3 * PERIOD;
    localparam int  HISTORY = 1 << 17;

    // Every ordered pair of distinct codes once, starting from code 0
    localparam logic [23:0] SWEEP = 24'b01_00_10_00_11_01_10_01_11_10_11_00;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        gain_strobe = 1'b0;
    logic [1:0]  gain_in = 2'b00;
    logic [11:0] hold_cycles = 12'd96;
    logic        preamble;
    logic [1:0]  gain;

    integer      seed = 20261223;
    int          edges = 0;
    int          checks = 0;
    int          failures = 0;
    logic        seen [HISTORY];
    logic [1:0]  gain_seen [HISTORY];
    logic [1:0]  expected_gain = 2'b00;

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

    // Record preamble and gain just after every rising clock edge
    always @(posedge clk) begin
        edges <= edges + 1;
        #1;
        seen[edges] = preamble;
        gain_seen[edges] = gain;
    end

    function automatic real random_fraction();
        return ($unsigned($random(seed)) % 10000) / 10000.0;
    endfunction

    // Pick a code other than the one given
    function automatic logic [1:0] other_code(input logic [1:0] code);
        return code + 2'(1 + $unsigned($random(seed)) % 3);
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

    // First edge at or after start where gain was recorded at code
    function automatic int find_gain(input int start, input int stop, input logic [1:0] code);
        for (int index = start; index < stop; index++)
            if (gain_seen[index] === code)
                return index;
        return -1;
    endfunction

    function automatic bit gain_held(input int start, input int stop, input logic [1:0] code);
        for (int index = start; index < stop; index++)
            if (gain_seen[index] !== code)
                return 1'b0;
        return 1'b1;
    endfunction

    // Check gain and preamble from the edge after an event. Gain takes the new code on
    // the second or third edge and keeps it. Preamble rises (or stays high) on that
    // same edge and then stays high for exactly hold edges.
    task automatic check_window(input int event_edge, input int hold, input bit was_high,
                                input logic [1:0] old_code, input logic [1:0] new_code, input string what);
        int load;
        int rise;
        int fall;
        int stop;
        stop = event_edge + 3 + hold + 8;
        wait (edges > stop);
        #2;

        // Gain load and hold
        load = find_gain(event_edge + 1, stop, new_code);
        check(load > 0, $sformatf("%s: gain never took code %0d", what, new_code));
        check(gain_held(event_edge + 1, load < 0 ? stop : load, old_code),
              $sformatf("%s: gain left code %0d before the load", what, old_code));
        if (load > 0) begin
            check(load == event_edge + 2 || load == event_edge + 3,
                  $sformatf("%s: gain took code %0d on edge %0d after the event, not the second or third", what, new_code, load - event_edge));
            check(gain_held(load, stop, new_code), $sformatf("%s: gain left code %0d after the load", what, new_code));
        end

        // Preamble window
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
            if (load > 0)
                check(rise == load, $sformatf("%s: preamble rose on edge %0d and gain changed on edge %0d", what, rise - event_edge, load - event_edge));
        end
        fall = find_level(rise + 1, stop, 1'b0);
        check(fall > 0, $sformatf("%s: preamble never fell, hold_cycles %0d", what, hold));
        if (fall < 0)
            return;
        check(find_level(fall + 1, stop, 1'b1) < 0, $sformatf("%s: preamble rose again after its count", what));
        if (was_high) begin
            check(fall == event_edge + 2 + hold || fall == event_edge + 3 + hold,
                  $sformatf("%s: preamble fell on edge %0d after the event, hold_cycles %0d", what, fall - event_edge, hold));
            if (load > 0)
                check(fall - hold == load,
                      $sformatf("%s: the count loaded on edge %0d and gain changed on edge %0d", what, fall - hold - event_edge, load - event_edge));
        end else begin
            check(fall - rise == hold,
                  $sformatf("%s: preamble high for %0d cycles, hold_cycles %0d", what, fall - rise, hold));
        end
    endtask

    // Release reset at a random phase with a new code on gain_in, held for three
    // periods and then replaced by another that must not be taken
    task automatic release_with_code(input int hold, input string what);
        int release_edge;
        logic [1:0] code;
        code = other_code(2'b00);
        random_phase();
        release_edge = edges;
        gain_in = code;
        rst_n = 1'b1;
        #(GAIN_HOLD);
        gain_in = other_code(code);
        check_window(release_edge, hold, 1'b1, 2'b00, code, what);
        expected_gain = code;
    endtask

    // Reset at a random phase, held a few cycles, released at a random phase
    task automatic reset_release(input int hold, input string what);
        hold_cycles = hold[11:0];
        random_phase();
        rst_n = 1'b0;
        #0.5;
        check(preamble === 1'b1, $sformatf("%s: preamble not high during reset", what));
        check(gain === 2'b00, $sformatf("%s: gain is %b during reset, not 00", what, gain));
        expected_gain = 2'b00;
        repeat (2 + $unsigned($random(seed)) % 4) @(posedge clk);
        release_with_code(hold, what);
    endtask

    // One strobe of the given width at a random phase with a gain code, its edge number
    // returned. gain_in changes to another code three periods after the strobe rises.
    task automatic strobe(input real width, input logic [1:0] code, output int strobe_edge);
        random_phase();
        strobe_edge = edges;
        gain_in = code;
        gain_strobe = 1'b1;
        if (width < GAIN_HOLD) begin
            #(width);
            gain_strobe = 1'b0;
            #(GAIN_HOLD - width);
            gain_in = other_code(code);
        end else begin
            #(GAIN_HOLD);
            gain_in = other_code(code);
            #(width - GAIN_HOLD);
            gain_strobe = 1'b0;
        end
    endtask

    // Start a count of random length and stop a few cycles into it
    task automatic start_count(output int hold);
        int strobe_edge;
        logic [1:0] code;
        hold = 20 + $unsigned($random(seed)) % 40;
        hold_cycles = hold[11:0];
        wait_edges(4);
        code = other_code(expected_gain);
        strobe(STROBE_MIN, code, strobe_edge);
        expected_gain = code;
        repeat (6 + $unsigned($random(seed)) % 10) @(posedge clk);
    endtask

    task automatic idle_strobe(input int hold, input real width, input logic [1:0] code, input string what);
        int strobe_edge;
        hold_cycles = hold[11:0];
        wait_edges(4);
        check(preamble === 1'b0, $sformatf("%s: preamble high before the strobe", what));
        strobe(width, code, strobe_edge);
        check_window(strobe_edge, hold, 1'b0, expected_gain, code, what);
        expected_gain = code;
    endtask

    // Strobe during a count, with hold_cycles changed first unless new_hold is negative
    task automatic count_strobe(input int new_hold, input string what);
        int strobe_edge;
        int hold;
        logic [1:0] code;
        logic [1:0] old_code;
        start_count(hold);
        check(preamble === 1'b1, $sformatf("%s: preamble low during the count", what));
        if (new_hold >= 0)
            hold = new_hold;
        hold_cycles = hold[11:0];
        old_code = expected_gain;
        code = other_code(old_code);
        strobe(STROBE_MIN, code, strobe_edge);
        check_window(strobe_edge, hold, 1'b1, old_code, code, what);
        expected_gain = code;
    endtask

    // Change gain_in at random times for some cycles with no strobe and check that gain stays
    task automatic wiggle_gain(input string what);
        int first;
        first = edges;
        repeat (20 + $unsigned($random(seed)) % 20) begin
            random_phase();
            gain_in = other_code(gain_in);
        end
        wait_edges(1);
        check(gain_held(first + 1, edges, expected_gain),
              $sformatf("%s: gain left code %0d with no strobe", what, expected_gain));
    endtask

    initial begin
        int hold;
        $timeformat(-9, 2, " ns", 0);
        if ($value$plusargs("seed=%d", seed))
            $display("mode_sequencer_tb: seed %0d", seed);

        // Power-on reset released at a random phase
        $display("mode_sequencer_tb: reset releases");
        #(3 * PERIOD);
        check(gain === 2'b00, $sformatf("power-on reset: gain is %b during reset, not 00", gain));
        release_with_code(96, "power-on reset, hold 96");
        for (int trial = 0; trial < 20; trial++)
            reset_release(trial % 5 == 0 ? 0 : 1 + $unsigned($random(seed)) % 40, $sformatf("reset release %0d", trial));

        // Strobes of the minimum width at random phases
        $display("mode_sequencer_tb: strobes of the minimum width");
        for (int trial = 0; trial < 40; trial++)
            idle_strobe(1 + $unsigned($random(seed)) % 30, STROBE_MIN, other_code(expected_gain), $sformatf("minimum strobe %0d", trial));

        // Every change of gain code
        $display("mode_sequencer_tb: every change of gain code");
        if (expected_gain != 2'b00)
            idle_strobe(8, STROBE_MIN, 2'b00, "gain code 0 before the sweep");
        for (int step = 0; step < 12; step++)
            idle_strobe(1 + $unsigned($random(seed)) % 10, STROBE_MIN, SWEEP[23 - 2 * step -: 2],
                        $sformatf("gain change %0d to code %0d", step, SWEEP[23 - 2 * step -: 2]));

        // Edge values of hold_cycles
        $display("mode_sequencer_tb: hold_cycles 0, 1 and 4095");
        for (int trial = 0; trial < 5; trial++)
            idle_strobe(0, STROBE_MIN, other_code(expected_gain), $sformatf("strobe %0d, hold 0", trial));
        idle_strobe(1, STROBE_MIN, other_code(expected_gain), "strobe, hold 1");
        idle_strobe(4095, STROBE_MIN, other_code(expected_gain), "strobe, hold 4095");
        reset_release(1, "reset, hold 1");
        reset_release(4095, "reset, hold 4095");

        // A strobe held for many cycles counts once
        $display("mode_sequencer_tb: long strobes");
        idle_strobe(5, 20 * PERIOD, other_code(expected_gain), "strobe longer than the count");
        idle_strobe(30, 7.3 * PERIOD, other_code(expected_gain), "strobe of seven cycles");

        // A strobe during a count restarts it and changes the gain
        $display("mode_sequencer_tb: strobes during a count");
        for (int trial = 0; trial < 10; trial++)
            count_strobe(-1, $sformatf("strobe during count %0d", trial));
        for (int trial = 0; trial < 5; trial++)
            count_strobe(0, $sformatf("strobe with hold 0 during count %0d", trial));

        // Reset during a count restarts the post-reset count
        $display("mode_sequencer_tb: reset during a count");
        for (int trial = 0; trial < 10; trial++) begin
            start_count(hold);
            reset_release(hold, $sformatf("reset during count %0d", trial));
        end

        // gain_in moving with no strobe, idle and during a count
        $display("mode_sequencer_tb: gain_in changes with no strobe");
        for (int trial = 0; trial < 5; trial++) begin
            wait_edges(4);
            wiggle_gain($sformatf("idle gain_in change %0d", trial));
        end
        for (int trial = 0; trial < 5; trial++) begin
            start_count(hold);
            wiggle_gain($sformatf("gain_in change during count %0d", trial));
        end

        $display("mode_sequencer_tb: checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
