// Clocks and drives the zarbiq model and records it once a period.
`timescale 1ns / 1ps

module zarbiq_run;

  localparam int STEP_BASELINE = 10;     // recorded periods at -amplitude before the step
  localparam real PI = 3.141592653589793;

  logic phi1 = 0, phi2 = 0;
  real inp, inn, outp, outn, v1p, v1n;

  zarbiq_model model (.phi1(phi1), .phi2(phi2), .inp(inp), .inn(inn),
                      .outp(outp), .outn(outn), .v1p(v1p), .v1n(v1n));

  string out_path;
  int periods, lead, fd;
  real amplitude, frequency, period;
  bit is_step;

  // Differential input at time t (s), about VOCM
  function automatic real input_at(real t, int row);
    if (is_step) return row < STEP_BASELINE ? -amplitude : amplitude;
    return amplitude * $sin(2.0 * PI * frequency * t);
  endfunction

  // Wait until an absolute time given in seconds
  task automatic wait_until(real t);
    real now_ns = $realtime;
    if (t * 1e9 > now_ns) #(t * 1e9 - now_ns);
  endtask

  initial begin
    real t_fall, vind;
    int row;

    // ARGUMENTS
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=PATH");
    if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "no +periods=N of 1 or more");
    if (!$value$plusargs("lead=%d", lead)) lead = 0;
    if (lead < 0) $fatal(1, "+lead must not be negative");
    if ($value$plusargs("step=%f", amplitude)) is_step = 1;
    else if ($value$plusargs("sine_hz=%f", frequency) && $value$plusargs("amplitude=%f", amplitude)) begin
      is_step = 0;
      if (frequency <= 0.0) $fatal(1, "+sine_hz must be positive");
    end else $fatal(1, "no +step=AMPLITUDE or +sine_hz=F with +amplitude=A");

    wait (model.loaded);
    period = model.period;
    inp = model.vocm;
    inn = model.vocm;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "can't write %s", out_path);
    $fwrite(fd, "# zarbiq model, corner %s\n", model.corner);
    $fwrite(fd, "time vind v1d v2d\n");

    // CLOCK
    // Phase 2 first, then phase 1, as in the step deck; the row is taken as PHI1 falls
    for (int k = 0; k < lead + periods; k++) begin
      row = k - lead;
      wait_until((k + 0.015) * period);
      phi2 = 1;
      wait_until((k + 0.485) * period);
      phi2 = 0;
      wait_until((k + 0.515) * period);
      phi1 = 1;

      // The input is set a nanosecond ahead, so the model reads it as PHI1 falls
      t_fall = (k + 0.985) * period;
      vind = input_at(t_fall, row);
      wait_until(t_fall - 1e-9);
      inp = model.vocm + vind / 2.0;
      inn = model.vocm - vind / 2.0;
      wait_until(t_fall);
      phi1 = 0;
      #1;
      if (row >= 0) $fwrite(fd, "%.12e %.12e %.12e %.12e\n", t_fall, vind, v1p - v1n, outp - outn);
    end
    $fclose(fd);
    $display("peak vod %.6f %.6f", model.vod1_peak, model.vod2_peak);
    $display("model done %0d", periods);
    $finish;
  end

endmodule
