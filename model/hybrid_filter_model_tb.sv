// Hybrid filter model testbench
`timescale 1ns/1fs

module hybrid_filter_model_tb #(
  parameter real CLOCK_HZ = 80e6,
  parameter real FE_GAIN = 4.0,
  parameter real POLE_HZ = 12e6,
  parameter real TT_F0_HZ = 13e6,
  parameter real TT_Q = 0.8,
  parameter real FE_GAIN_1 = 2.0,
  parameter real POLE_HZ_1 = 12e6,
  parameter real TT_F0_HZ_1 = 13e6,
  parameter real TT_Q_1 = 0.8,
  parameter real FE_GAIN_2 = 1.0,
  parameter real POLE_HZ_2 = 12e6,
  parameter real TT_F0_HZ_2 = 13e6,
  parameter real TT_Q_2 = 0.8,
  parameter real FE_GAIN_3 = 0.5,
  parameter real POLE_HZ_3 = 12e6,
  parameter real TT_F0_HZ_3 = 13e6,
  parameter real TT_Q_3 = 0.8,
  parameter real DOC_NORMAL_HZ = 10e3,
  parameter real DOC_PREAMBLE_HZ = 0.6e6,
  parameter real FE_OFFSET_V = 0.0,
  parameter real DOC_OFFSET_V = 0.0,
  parameter real CA = 1.6e-12,
  parameter real CB = 1.5e-12,
  parameter real C1 = 0.45e-12,
  parameter real C2 = 0.2e-12,
  parameter real C4 = 0.45e-12,
  parameter real C5 = 0.5e-12,
  parameter real C6 = 0.45e-12,
  parameter real CP1 = 150e-15,
  parameter real CP2 = 150e-15,
  parameter real OTA1_GAIN = 2000.0,
  parameter real OTA2_GAIN = 2000.0,
  parameter real SC_OFFSET_V = 0.0,
  parameter real TH_OFFSET_V = 0.0
);
  localparam real PI = 3.14159265358979;
  localparam real STEP = 1.0 / (16.0 * CLOCK_HZ);
  localparam real PERIOD = 1.0 / CLOCK_HZ;
  localparam real VDD = 1.8;
  localparam real NS = 1e9;

  // Group-delay tones, which scripts/model_measure.py expects: a pair 10 kHz
  // either side of each centre from 0.3 to 4 MHz in 0.1 MHz steps, coherent
  // over a 100 us window of held samples
  localparam integer CENTRES = 38;
  localparam real FIRST_CENTRE_HZ = 0.3e6;
  localparam real CENTRE_STEP_HZ = 0.1e6;
  localparam real PAIR_OFFSET_HZ = 10e3;
  localparam real PAIR_TONE_V = 2e-3;
  localparam real WINDOW = 100e-6;
  localparam real ACQUIRE = 5e-6;

  real inp, inn, outp, outn;
  logic clk, rst, preamble, doc_en;
  logic [1:0] gain;

  hybrid_filter_model #(
    .CLOCK_HZ(CLOCK_HZ), .FE_GAIN(FE_GAIN), .POLE_HZ(POLE_HZ), .TT_F0_HZ(TT_F0_HZ),
    .TT_Q(TT_Q),
    .FE_GAIN_1(FE_GAIN_1), .POLE_HZ_1(POLE_HZ_1), .TT_F0_HZ_1(TT_F0_HZ_1), .TT_Q_1(TT_Q_1),
    .FE_GAIN_2(FE_GAIN_2), .POLE_HZ_2(POLE_HZ_2), .TT_F0_HZ_2(TT_F0_HZ_2), .TT_Q_2(TT_Q_2),
    .FE_GAIN_3(FE_GAIN_3), .POLE_HZ_3(POLE_HZ_3), .TT_F0_HZ_3(TT_F0_HZ_3), .TT_Q_3(TT_Q_3),
    .DOC_NORMAL_HZ(DOC_NORMAL_HZ), .DOC_PREAMBLE_HZ(DOC_PREAMBLE_HZ),
    .FE_OFFSET_V(FE_OFFSET_V), .DOC_OFFSET_V(DOC_OFFSET_V),
    .CA(CA), .CB(CB), .C1(C1), .C2(C2), .C4(C4), .C5(C5), .C6(C6),
    .CP1(CP1), .CP2(CP2), .OTA1_GAIN(OTA1_GAIN), .OTA2_GAIN(OTA2_GAIN),
    .SC_OFFSET_V(SC_OFFSET_V), .TH_OFFSET_V(TH_OFFSET_V)
  ) dut (
    .inp(inp), .inn(inn), .clk(clk), .rst(rst), .preamble(preamble), .doc_en(doc_en), .gain(gain),
    .outp(outp), .outn(outn)
  );

  string stimulus, folder, path;
  integer record, gain_code;
  integer row_steps;
  real tone_start, record_start, stop_time, settle, report_every;
  real drive, row_time;
  longint step_count, row_count;

  // Channel bench multitone, 20 mV differential a tone
  function automatic real multitone(input real t);
    multitone = 0.02 * ($sin(6.28318531e6 * t) + $sin(2.19911486e7 * t + 0.7)
                        + $sin(2.51327412e7 * t + 1.4) + $sin(2.82743339e7 * t + 2.1)
                        + $sin(3.14159265e7 * t + 2.8) + $sin(6.91150384e7 * t + 3.5));
  endfunction

  // Sum the pairs in closed form. Pair k sits at (FIRST_CENTRE_HZ + k CENTRE_STEP_HZ)
  // +- PAIR_OFFSET_HZ, both tones in sine phase at the tones' start, and a loop
  // over 76 tones at every step would take most of the run time.
  //   sum = 2 cos(wd t) sum_k sin(w0 t + k ws t)
  //       = 2 cos(wd t) sin(w0 t + (CENTRES - 1) ws t / 2) sin(CENTRES ws t / 2) / sin(ws t / 2)
  function automatic real pairs(input real t);
    real half, kernel;
    half = PI * CENTRE_STEP_HZ * t;
    if ($sin(half) * $sin(half) < 1e-18)
      kernel = CENTRES * $cos(CENTRES * half) / $cos(half);
    else
      kernel = $sin(CENTRES * half) / $sin(half);
    pairs = 2.0 * PAIR_TONE_V * $cos(2.0 * PI * PAIR_OFFSET_HZ * t)
            * $sin(2.0 * PI * FIRST_CENTRE_HZ * t + (CENTRES - 1) * half) * kernel;
  endfunction

  function automatic real source(input real t);
    if (stimulus == "multitone")
      source = multitone(t);
    else if (t >= tone_start)
      source = pairs(t - tone_start);
    else
      source = 0.0;
  endfunction

  // Choose the stimulus and its schedule
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "multitone";
    if (!$value$plusargs("out=%s", folder)) folder = ".";

    // Select the gain code, 0 (12 dB) unless the run names another
    if (!$value$plusargs("gain_code=%d", gain_code)) gain_code = 0;
    if (gain_code < 0 || gain_code > 3)
      $fatal(1, "model_tb: gain code %0d, expected 0 to 3", gain_code);
    gain = gain_code[1:0];
    $display("model_tb: gain code %0d", gain_code);

    if (stimulus == "multitone") begin
      path = {folder, "/multitone.dat"};
      row_steps = 1;
      tone_start = 0.0;
      record_start = 0.0;
      stop_time = 3.2e-6;
      report_every = 1e-6;
      $display("model_tb: multitone of the channel bench, normal mode, %0.1f us", stop_time * 1e6);
    end else if (stimulus == "group_delay") begin
      // Settle for ten time constants of the normal-mode DOC loop (159 us at
      // 10 kHz) before the window. The DOC's transient from the tones' start
      // decays with that time constant. On the nominal model, seven left
      // 0.05 ns at 0.3 MHz, and fourteen moved no delay by over 0.001 ns from ten.
      path = {folder, "/group_delay.dat"};
      row_steps = 4;
      tone_start = ACQUIRE;
      settle = 10.0 / (2.0 * PI * DOC_NORMAL_HZ);
      if (settle < 10e-6) settle = 10e-6;
      record_start = PERIOD * $ceil((tone_start + settle) / PERIOD) - PERIOD;
      stop_time = record_start + WINDOW + 2.0 * PERIOD;
      report_every = 20e-6;
      $display("model_tb: group-delay tones, %0d pairs from %0.2f to %0.2f MHz", CENTRES,
               FIRST_CENTRE_HZ / 1e6, (FIRST_CENTRE_HZ + (CENTRES - 1) * CENTRE_STEP_HZ) / 1e6);
      $display("model_tb: preamble mode to %0.1f us, then normal mode with tones, settling %0.1f us, window %0.1f us",
               tone_start * 1e6, settle * 1e6, WINDOW * 1e6);
    end else begin
      $fatal(1, "model_tb: unknown stimulus '%s', expected multitone or group_delay", stimulus);
    end

    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot open %s", path);
    $display("model_tb: writing %s from %0.3f us to %0.3f us", path, record_start * 1e6, stop_time * 1e6);
  end

  // Drive the clock with its edges midway between the model's steps, high in the
  // second half of each period
  initial begin
    clk = 1'b0;
    forever begin
      repeat (8) #(STEP * NS);
      clk = ~clk;
    end
  end

  // Hold rst for eight periods (100 ns at 80 MHz), released with a fall of clk
  initial begin
    rst = 1'b1;
    repeat (8) @(negedge clk);
    rst = 1'b0;
  end

  // Set the mode
  initial begin
    doc_en = 1'b1;
    preamble = 1'b0;
    #0;
    if (stimulus == "group_delay") begin
      preamble = 1'b1;
      #(tone_start * NS);
      preamble = 1'b0;
      $display("model_tb: normal mode and tones from %0.1f us", $realtime / 1e3);
    end
  end

  // Count time in steps for the source and the record. The simulator rounds
  // each step to 1 fs, and time from $realtime would then drift off the
  // clock and break the tones' coherence with it.

  // Drive the source half a step ahead of the model's steps, which sit midway
  // between clock edges, with its value at the next step
  initial begin
    #0;
    step_count = 0;
    forever begin
      drive = source((step_count + 0.5) * STEP);
      inp = 0.5 * VDD + 0.5 * drive;
      inn = 0.5 * VDD - 0.5 * drive;
      step_count = step_count + 1;
      #(STEP * NS);
    end
  end

  // Write rows of time and value of clk, source and output, as ngspice's wrdata
  // does. The rows sit symmetrically about each clock edge, so an interpolated
  // edge lands on the edge itself.
  initial begin
    #0;
    #(0.5 * row_steps * STEP * NS);
    for (row_count = 0; (row_count + 0.5) * row_steps * STEP < stop_time; row_count = row_count + 1) begin
      row_time = (row_count + 0.5) * row_steps * STEP;
      if (row_time >= record_start)
        $fwrite(record, "%.10e %.10e %.10e %.10e %.10e %.10e\n",
                row_time, clk ? VDD : 0.0, row_time, source(row_time), row_time, outp - outn);
      repeat (row_steps) #(STEP * NS);
    end
    $fclose(record);
    $display("model_tb: done at %0.3f us", $realtime / 1e3);
    $finish(0);
  end

  // Report progress
  initial begin
    #0;
    forever begin
      #(report_every * NS);
      $display("model_tb: %0.1f us of %0.1f us", $realtime / 1e3, stop_time * 1e6);
    end
  end
endmodule
