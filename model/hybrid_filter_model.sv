// Hybrid channel-select filter, real-number model
`timescale 1ns/1fs

// Clock phases, non-overlap left out
module clock_phases_model (
  input  logic clk,
  input  logic rst,
  output logic p1,
  output logic p2
);
  // Hold p1 while rst is high
  assign p1 = clk | rst;
  assign p2 = ~(clk | rst);
endmodule

// Passive pole and Tow-Thomas biquad as one state-space system, one set of
// equations a gain code
module front_end_model #(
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
  parameter real FE_OFFSET_V = 0.0
) (
  input  real        vin,
  input  real        correction,
  input  logic [1:0] gain,
  output real        vtt
);
  localparam real PI = 3.14159265358979;
  localparam real STEP = 1.0 / (16.0 * CLOCK_HZ);

  function automatic real by_code(input integer code, input real code0, input real code1, input real code2, input real code3);
    case (code)
      0: by_code = code0;
      1: by_code = code1;
      2: by_code = code2;
      default: by_code = code3;
    endcase
  endfunction

  // States: pole voltage, lossy integrator (op-amp A), integrator (op-amp B)
  // Inputs: source voltage, offset less the DOC correction in output units
  real a [0:2][0:2];
  real b [0:2][0:1];
  real m [0:3][0:2][0:2];
  real n [0:3][0:2][0:1];
  real x [0:2];
  real u [0:1];
  real u_last [0:1];

  real augmented [0:2][0:5];
  real wp, w0, pivot, factor, next [0:2];
  integer code, i, j, k;

  initial begin
    for (code = 0; code < 4; code = code + 1) begin
      // Write the equations
      //   dpole/dt = WP (vin - pole)
      //   dlossy/dt = W0 (FE_GAIN pole + FE_OFFSET_V - correction - vtt) - W0 / TT_Q lossy
      //   dvtt/dt = W0 lossy
      wp = 2.0 * PI * by_code(code, POLE_HZ, POLE_HZ_1, POLE_HZ_2, POLE_HZ_3);
      w0 = 2.0 * PI * by_code(code, TT_F0_HZ, TT_F0_HZ_1, TT_F0_HZ_2, TT_F0_HZ_3);
      for (i = 0; i < 3; i = i + 1) begin
        for (j = 0; j < 3; j = j + 1) a[i][j] = 0.0;
        for (j = 0; j < 2; j = j + 1) b[i][j] = 0.0;
      end
      a[0][0] = -wp;
      b[0][0] = wp;
      a[1][0] = w0 * by_code(code, FE_GAIN, FE_GAIN_1, FE_GAIN_2, FE_GAIN_3);
      a[1][1] = -w0 / by_code(code, TT_Q, TT_Q_1, TT_Q_2, TT_Q_3);
      a[1][2] = -w0;
      b[1][1] = w0;
      a[2][1] = w0;

      // Discretize by the trapezoidal rule:
      //   (I - STEP A / 2) x[k+1] = (I + STEP A / 2) x[k] + STEP B (u[k] + u[k+1]) / 2
      for (i = 0; i < 3; i = i + 1) begin
        for (j = 0; j < 3; j = j + 1) begin
          augmented[i][j] = (i == j ? 1.0 : 0.0) - 0.5 * STEP * a[i][j];
          augmented[i][j + 3] = (i == j ? 1.0 : 0.0) + 0.5 * STEP * a[i][j];
        end
      end

      // Solve for m = (I - STEP A / 2)^-1 (I + STEP A / 2) by Gauss-Jordan elimination
      for (k = 0; k < 3; k = k + 1) begin
        pivot = augmented[k][k];
        for (j = 0; j < 6; j = j + 1) augmented[k][j] = augmented[k][j] / pivot;
        for (i = 0; i < 3; i = i + 1) begin
          if (i != k) begin
            factor = augmented[i][k];
            for (j = 0; j < 6; j = j + 1) augmented[i][j] = augmented[i][j] - factor * augmented[k][j];
          end
        end
      end
      for (i = 0; i < 3; i = i + 1)
        for (j = 0; j < 3; j = j + 1) m[code][i][j] = augmented[i][j + 3];

      // Form n = (I - STEP A / 2)^-1 STEP B / 2 from m, since (I - STEP A / 2)^-1 = (I + m) / 2
      for (i = 0; i < 3; i = i + 1)
        for (j = 0; j < 2; j = j + 1) begin
          n[code][i][j] = 0.0;
          for (k = 0; k < 3; k = k + 1)
            n[code][i][j] = n[code][i][j] + 0.5 * ((i == k ? 1.0 : 0.0) + m[code][i][k]) * 0.5 * STEP * b[k][j];
        end
    end

    // Start at rest
    for (i = 0; i < 3; i = i + 1) x[i] = 0.0;
    u_last[0] = 0.0;
    u_last[1] = 0.0;
    vtt = 0.0;

    // Step 16 times a clock period, offset by half a step. Clock edges at whole
    // half periods from time 0 then fall midway between steps, and the SC
    // biquad reads the front end half a step late, a fixed delay. An edge that
    // landed on a step would race it. The output is updated nonblocking, so
    // the DOC, which steps at the same instants, reads the previous step.
    // The states are node voltages, which a change of code leaves in place,
    // so a new code takes effect from the next step on the present states.
    #(0.5 * STEP * 1e9);
    forever begin
      code = gain;
      u[0] = vin;
      u[1] = FE_OFFSET_V - correction;
      for (i = 0; i < 3; i = i + 1)
        next[i] = m[code][i][0] * x[0] + m[code][i][1] * x[1] + m[code][i][2] * x[2]
                  + n[code][i][0] * (u_last[0] + u[0]) + n[code][i][1] * (u_last[1] + u[1]);
      for (i = 0; i < 3; i = i + 1) x[i] = next[i];
      u_last[0] = u[0];
      u_last[1] = u[1];
      vtt <= x[2];
      #(STEP * 1e9);
    end
  end
endmodule

// DC-offset canceller, an integrator around the Tow-Thomas biquad
module offset_canceller_model #(
  parameter real CLOCK_HZ = 80e6,
  parameter real DOC_NORMAL_HZ = 10e3,
  parameter real DOC_PREAMBLE_HZ = 0.6e6,
  parameter real DOC_OFFSET_V = 0.0
) (
  input  real  vtt,
  input  logic preamble,
  input  logic doc_en,
  input  logic rst,
  output real  correction
);
  localparam real PI = 3.14159265358979;
  localparam real STEP = 1.0 / (16.0 * CLOCK_HZ);

  real x;
  real rate;

  // Integrate by forward Euler on the front end's steps. The step is 0.3% of
  // the preamble-mode time constant, and the rule and the one-step lag of each
  // section reading the other delay the loop by about 1.5 steps, 0.25 degrees
  // at 0.6 MHz.
  initial begin
    x = 0.0;
    correction = 0.0;
    #(0.5 * STEP * 1e9);
    forever begin
      rate = 2.0 * PI * (preamble ? DOC_PREAMBLE_HZ : DOC_NORMAL_HZ);
      if (rst || !doc_en)
        x = 0.0;
      else
        x = x + STEP * rate * (vtt - DOC_OFFSET_V);
      correction <= x;
      #(STEP * 1e9);
    end
  end
endmodule

// Switched-capacitor biquad, charge conservation at each virtual ground
module sc_biquad_model #(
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
  parameter real SC_OFFSET_V = 0.0
) (
  input  real  vin,
  input  logic p1,
  input  logic p2,
  input  logic rst,
  output real  vout
);
  // Charge per volt of output on each island, with the virtual ground at -v / gain.
  // OTA 1 holds on p2 (CA and cp1) and integrates on p1 (C1 and C4 join).
  // OTA 2 holds on p1 (CB, C2 and cp2) and integrates on p2 (C5 and C6 join).
  localparam real K1_HOLD = CA + (CA + CP1) / OTA1_GAIN;
  localparam real K1_INTEGRATE = CA + (CA + CP1 + C1 + C4) / OTA1_GAIN;
  localparam real K2_HOLD = CB + (CB + C2 + CP2) / OTA2_GAIN;
  localparam real K2_INTEGRATE = CB + (CB + C2 + CP2 + C5 + C6) / OTA2_GAIN;

  // OTA outputs and input at the end of the last phase
  real v1, v2, vin_last;
  real v2_end;
  logic in_reset;

  // Phase in progress, changed only by the phase-end updates. A section that
  // samples at the fall of p1 then sees the output from just before the fall.
  logic in_p1;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    vin_last = 0.0;
    in_reset = 1'b1;
    in_p1 = 1'b1;
  end

  // Clear the integrators while rst is high. The model leaves reset at the
  // first fall of p1, which is where the benches release it.
  always @(posedge rst) begin
    in_reset <= 1'b1;
    in_p1 <= 1'b1;
    v1 <= 0.0;
    v2 <= 0.0;
  end

  // Couple the input's change through C2 while OTA 2 holds on p1
  always @* begin
    if (in_p1 && !in_reset)
      vout = v2 + C2 / K2_HOLD * (vin - vin_last) + SC_OFFSET_V;
    else
      vout = v2 + SC_OFFSET_V;
  end

  // End of p1: C1 takes the input and C4 the crossed output into OTA 1
  always @(negedge p1) begin
    if (in_reset) begin
      v1 <= 0.0;
      v2 <= 0.0;
      in_reset <= 1'b0;
    end else begin
      v2_end = v2 + C2 / K2_HOLD * (vin - vin_last);
      v1 <= (K1_HOLD * v1 - C1 * vin + C4 * v2_end) / K1_INTEGRATE;
      v2 <= v2_end;
    end
    vin_last <= vin;
    in_p1 <= 1'b0;
  end

  // End of p2: C5 takes OTA 1's output and C6 dumps the output sampled on p1, crossed
  always @(negedge p2) begin
    if (!in_reset) begin
      v2 <= ((K2_HOLD - C6) * v2 + C2 * (vin - vin_last) - C5 * v1) / K2_INTEGRATE;
      vin_last <= vin;
    end
    in_p1 <= 1'b1;
  end
endmodule

// Output track-and-hold, tracking on trk
module track_hold_model #(
  parameter real TH_OFFSET_V = 0.0
) (
  input  real  vin,
  input  logic trk,
  input  logic rst,
  output real  vout
);
  real held;

  initial held = 0.0;

  // Reset the hold capacitors
  always @(posedge rst) held <= 0.0;

  // Sample on the fall of trk
  always @(negedge trk) held <= vin;

  always @* vout = held + TH_OFFSET_V;
endmodule

// Whole channel
module hybrid_filter_model #(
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
  parameter real TH_OFFSET_V = 0.0,
  parameter real VCM = 0.9
) (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic       rst,
  input  logic       preamble,
  input  logic       doc_en,
  input  logic [1:0] gain,
  output real        outp,
  output real        outn
);
  real vin, vtt, correction, sc_out, held;
  logic p1, p2;

  // Take the differential input. The model draws no current, so its input
  // nodes carry the source voltage and FE_GAIN counts from the source.
  always @* vin = inp - inn;

  // Stop on an unknown gain code, which would select no set of equations
  always @(gain)
    if (^gain === 1'bx) $fatal(1, "hybrid_filter_model: gain is %b at %0t", gain, $time);

  clock_phases_model phases (
    .clk(clk), .rst(rst), .p1(p1), .p2(p2)
  );

  front_end_model #(
    .CLOCK_HZ(CLOCK_HZ), .FE_GAIN(FE_GAIN), .POLE_HZ(POLE_HZ),
    .TT_F0_HZ(TT_F0_HZ), .TT_Q(TT_Q),
    .FE_GAIN_1(FE_GAIN_1), .POLE_HZ_1(POLE_HZ_1), .TT_F0_HZ_1(TT_F0_HZ_1), .TT_Q_1(TT_Q_1),
    .FE_GAIN_2(FE_GAIN_2), .POLE_HZ_2(POLE_HZ_2), .TT_F0_HZ_2(TT_F0_HZ_2), .TT_Q_2(TT_Q_2),
    .FE_GAIN_3(FE_GAIN_3), .POLE_HZ_3(POLE_HZ_3), .TT_F0_HZ_3(TT_F0_HZ_3), .TT_Q_3(TT_Q_3),
    .FE_OFFSET_V(FE_OFFSET_V)
  ) front_end (
    .vin(vin), .correction(correction), .gain(gain), .vtt(vtt)
  );

  offset_canceller_model #(
    .CLOCK_HZ(CLOCK_HZ), .DOC_NORMAL_HZ(DOC_NORMAL_HZ),
    .DOC_PREAMBLE_HZ(DOC_PREAMBLE_HZ), .DOC_OFFSET_V(DOC_OFFSET_V)
  ) doc (
    .vtt(vtt), .preamble(preamble), .doc_en(doc_en), .rst(rst), .correction(correction)
  );

  sc_biquad_model #(
    .CA(CA), .CB(CB), .C1(C1), .C2(C2), .C4(C4), .C5(C5), .C6(C6),
    .CP1(CP1), .CP2(CP2), .OTA1_GAIN(OTA1_GAIN), .OTA2_GAIN(OTA2_GAIN),
    .SC_OFFSET_V(SC_OFFSET_V)
  ) sc (
    .vin(vtt), .p1(p1), .p2(p2), .rst(rst), .vout(sc_out)
  );

  track_hold_model #(
    .TH_OFFSET_V(TH_OFFSET_V)
  ) th (
    .vin(sc_out), .trk(p1), .rst(rst), .vout(held)
  );

  // Drive the outputs about VCM
  always @* begin
    outp = VCM + 0.5 * held;
    outn = VCM - 0.5 * held;
  end
endmodule
