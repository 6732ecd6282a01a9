// Checks the zarbiq model against the capacitor plan's response.
`timescale 1ns / 1ps

// With ideal parameters (gain 1e9, no charge, no offset, bandwidth far above the clock) the
// model is the plan's difference equation to about 1e-9, and every figure below is exact for
// a noiseless second-order record. The limits are therefore 1e-4 in f0 and Q and 0.001 dB in
// gain, while one unit more in CA moves f0 by 0.9% and the gain at 2 kHz by 0.16 dB.

module zarbiq_model_tb;

  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 0.1;             // differential input, V
  localparam real SINE_HZ = 2000.0;
  localparam int ROWS = 2000;
  localparam int IMPULSE_ROW = 5;
  localparam int FREE_ROWS = 300;              // free response rows in the pole fit
  localparam int SETTLED_ROW = 1000;           // rows from here on are settled to below 1e-15
  localparam real GAIN_LIMIT_DB = 0.001;
  localparam real RELATIVE_LIMIT = 1e-4;

  logic phi1 = 0, phi2 = 0;
  real inp [0:2], inn [0:2], outp [0:2], outn [0:2], v1p [0:2], v1n [0:2];
  real vind [0:2][0:ROWS-1], v2d [0:2][0:ROWS-1], t_row [0:ROWS-1];

  // Impulse, DC and 2 kHz sine, one model each
  zarbiq_model impulse (.phi1(phi1), .phi2(phi2), .inp(inp[0]), .inn(inn[0]),
                        .outp(outp[0]), .outn(outn[0]), .v1p(v1p[0]), .v1n(v1n[0]));
  zarbiq_model level (.phi1(phi1), .phi2(phi2), .inp(inp[1]), .inn(inn[1]),
                      .outp(outp[1]), .outn(outn[1]), .v1p(v1p[1]), .v1n(v1n[1]));
  zarbiq_model sine (.phi1(phi1), .phi2(phi2), .inp(inp[2]), .inn(inn[2]),
                     .outp(outp[2]), .outn(outn[2]), .v1p(v1p[2]), .v1n(v1n[2]));

  real expect_dc_db, expect_f0_hz, expect_q, expect_gain_2k_db;
  int failures = 0;

  task automatic wait_until(real t);
    real now_ns = $realtime;
    if (t * 1e9 > now_ns) #(t * 1e9 - now_ns);
  endtask

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  task automatic check(string name, real value, real expected, real limit, bit relative);
    real error = relative ? value / expected - 1.0 : value - expected;
    if (error < 0.0) error = -error;
    $display("%-12s %12.6f  plan %12.6f", name, value, expected);
    if (!(error <= limit)) begin
      $display("FAIL %s off the plan by %g, limit %g", name, error, limit);
      failures++;
    end
  endtask

  initial begin
    real period, t_fall, vocm, drive;
    real sxx, sxy, syy, sxz, syz, det, c1, c2, radius, angle, sigma, omega, omega0;
    real in_re, in_im, out_re, out_im, dc_gain;

    if (!$value$plusargs("expect_dc_db=%f", expect_dc_db)
        || !$value$plusargs("expect_f0_hz=%f", expect_f0_hz)
        || !$value$plusargs("expect_q=%f", expect_q)
        || !$value$plusargs("expect_gain_2k_db=%f", expect_gain_2k_db))
      $fatal(1, "needs +expect_dc_db, +expect_f0_hz, +expect_q and +expect_gain_2k_db");

    wait (impulse.loaded && level.loaded && sine.loaded);
    period = impulse.period;
    vocm = impulse.vocm;
    for (int m = 0; m < 3; m++) begin
      inp[m] = vocm;
      inn[m] = vocm;
    end

    // RECORDS
    for (int k = 0; k < ROWS; k++) begin
      wait_until((k + 0.015) * period);
      phi2 = 1;
      wait_until((k + 0.485) * period);
      phi2 = 0;
      wait_until((k + 0.515) * period);
      phi1 = 1;
      t_fall = (k + 0.985) * period;
      t_row[k] = t_fall;
      wait_until(t_fall - 1e-9);
      for (int m = 0; m < 3; m++) begin
        if (m == 0) drive = k == IMPULSE_ROW ? AMPLITUDE : 0.0;
        else if (m == 1) drive = AMPLITUDE;
        else drive = AMPLITUDE * $sin(2.0 * PI * SINE_HZ * t_fall);
        inp[m] = vocm + drive / 2.0;
        inn[m] = vocm - drive / 2.0;
        vind[m][k] = drive;
      end
      wait_until(t_fall);
      phi1 = 0;
      #1;
      for (int m = 0; m < 3; m++) v2d[m][k] = outp[m] - outn[m];
    end

    // POLES FROM THE FREE RESPONSE
    // v2[n+2] = c1 v2[n+1] + c2 v2[n] once the impulse has passed, by least squares
    sxx = 0; sxy = 0; syy = 0; sxz = 0; syz = 0;
    for (int n = IMPULSE_ROW; n < IMPULSE_ROW + FREE_ROWS; n++) begin
      sxx += v2d[0][n + 1] * v2d[0][n + 1];
      sxy += v2d[0][n + 1] * v2d[0][n];
      syy += v2d[0][n] * v2d[0][n];
      sxz += v2d[0][n + 1] * v2d[0][n + 2];
      syz += v2d[0][n] * v2d[0][n + 2];
    end
    det = sxx * syy - sxy * sxy;
    if (!(det > 0.0)) $fatal(1, "free response too small to fit");
    c1 = (sxz * syy - syz * sxy) / det;
    c2 = (syz * sxx - sxz * sxy) / det;
    if (!(c1 * c1 + 4.0 * c2 < 0.0)) $fatal(1, "poles are not a complex pair (c1 %g, c2 %g)", c1, c2);
    radius = $sqrt(-c2);
    angle = $acos(c1 / (2.0 * radius));
    sigma = $ln(radius) / period;
    omega = angle / period;
    omega0 = $sqrt(sigma * sigma + omega * omega);

    // DC GAIN
    dc_gain = v2d[1][ROWS - 1] / AMPLITUDE;
    if (!(dc_gain > 0.0)) begin
      $display("FAIL DC gain %g is not positive", dc_gain);
      failures++;
      dc_gain = dc_gain < 0.0 ? -dc_gain : 1e-30;
    end

    // GAIN AT 2 kHz
    // Whole periods of the sine, settled
    in_re = 0; in_im = 0; out_re = 0; out_im = 0;
    for (int n = SETTLED_ROW; n < ROWS; n++) begin
      in_re += vind[2][n] * $cos(2.0 * PI * SINE_HZ * t_row[n]);
      in_im -= vind[2][n] * $sin(2.0 * PI * SINE_HZ * t_row[n]);
      out_re += v2d[2][n] * $cos(2.0 * PI * SINE_HZ * t_row[n]);
      out_im -= v2d[2][n] * $sin(2.0 * PI * SINE_HZ * t_row[n]);
    end

    $display("corner %s", impulse.corner);
    check("dc_gain_db", db(dc_gain), expect_dc_db, GAIN_LIMIT_DB, 0);
    check("f0_hz", omega0 / (2.0 * PI), expect_f0_hz, RELATIVE_LIMIT, 1);
    check("q", omega0 / (-2.0 * sigma), expect_q, RELATIVE_LIMIT, 1);
    check("gain_2k_db", db($sqrt((out_re * out_re + out_im * out_im) / (in_re * in_re + in_im * in_im))),
          expect_gain_2k_db, GAIN_LIMIT_DB, 0);
    if (failures > 0) $fatal(1, "model is off the capacitor plan in %0d figures", failures);
    $display("model matches the capacitor plan");
    $finish;
  end

endmodule
