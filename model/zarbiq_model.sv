// Real-number charge model of the zarbiq switched-capacitor biquad.
`timescale 1ns / 1ps

// PARAMETER FILE
// Named by +params=PATH. One record a line, fields split by spaces, SI units. A line whose
// first field starts with # is a comment. Every record must be present, and only once unless
// it is a table row. Anything else stops the run with $fatal.
//
//   corner NAME                  printed back
//   period, settle, vocm, vicm, unit_cap, fall, charge_mismatch    one number each
//   units BRANCH P N             unit counts of c1 c5 ca c4 c6 cb on each side
//   plate P N                    capacitance that integ1's OTA-side plates of C1 and C5 switch
//                                between VICM and the summing node besides C1 and C5, per side
//   bandwidth OTA PHASE HZ       loop unity-gain frequency of OTA 1 or 2 in phase 1 or 2
//   gain OTA VOD GAIN            incremental open-loop gain at differential output VOD
//   offset OTA V                 SUMP - SUMN that the OTA holds with its output at zero
//   charge LEVEL FALL C          charge that one virtual-ground switch with its dummy leaves
//                                on the OTA-side plate, with that plate at LEVEL and a gate fall of FALL
//
// settle is the time each OTA has in a phase, and fall the corner's early gate fall time.
// Gain rows of each OTA rise in VOD and cover -0.44 to 0.44 V. Charge rows form a full grid,
// rising in FALL and then in LEVEL, that holds fall and vicm. charge_mismatch is added on the
// P side at every opening.

module zarbiq_model (
  input  logic phi1,
  input  logic phi2,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  output real  v1p,
  output real  v1n
);

  localparam int P = 0, N = 1;
  localparam int C1 = 0, C5 = 1, CA = 2, C4 = 3, C6 = 4, CB = 5;
  localparam int MAX_ROWS = 512;
  localparam real TWO_PI = 6.283185307179586;
  localparam real GAIN_SPAN = 0.44;        // differential output that every gain table covers

  // PARAMETERS
  string corner;
  real period, settle, vocm, vicm, unit_cap, fall, charge_mismatch;
  real units [0:5][0:1];
  real plate [0:1];
  real bandwidth [1:2][1:2];
  real offset [1:2];
  real gain_output [1:2][0:MAX_ROWS-1];
  real gain_inverse [1:2][0:MAX_ROWS-1];
  real gain_input [1:2][0:MAX_ROWS-1];    // input needed at each row, the integral of 1/A from 0
  int gain_rows [1:2];
  real charge_level [0:MAX_ROWS-1];
  real charge_fall [0:MAX_ROWS-1];
  real charge_value [0:MAX_ROWS-1];
  real charge_at_fall [0:MAX_ROWS-1];     // charge against level at the corner's fall
  int charge_rows, charge_levels;
  bit loaded = 0;

  // STATE
  // Charge on the OTA-side plate of each capacitor, per side
  real cap [0:5][0:1];
  real q_ca [0:1], q_c1 [0:1], q_c5 [0:1], q_plate [0:1];
  real q_cb [0:1], q_c4 [0:1], q_c6 [0:1];
  real sum1 [0:1], sum2 [0:1];
  real vod1 = 0.0, vod2 = 0.0;
  real vod1_peak = 0.0, vod2_peak = 0.0;

  // READING THE FILE
  function automatic bit is_finite(real value);
    return (value - value) == 0.0;
  endfunction

  function automatic int ota_index(string text, string record, int line);
    if (text == "1") return 1;
    if (text == "2") return 2;
    $fatal(1, "params line %0d: %s needs OTA 1 or 2, not %s", line, record, text);
  endfunction

  function automatic int branch_index(string text, int line);
    if (text == "c1") return C1;
    if (text == "c5") return C5;
    if (text == "ca") return CA;
    if (text == "c4") return C4;
    if (text == "c6") return C6;
    if (text == "cb") return CB;
    $fatal(1, "params line %0d: unknown branch %s", line, text);
  endfunction

  task automatic load(input string path);
    int fd, count, line, index, phase, ota;
    reg [8*1024-1:0] text;                  // one line; Icarus 12 reads no string
    string key, field, name, extra;
    real value, second, third;
    bit seen_scalar [0:6];
    bit seen_units [0:5];
    bit seen_plate;
    bit seen_bandwidth [1:2][1:2];
    bit seen_offset [1:2];
    string scalars [0:6];

    scalars[0] = "period";
    scalars[1] = "settle";
    scalars[2] = "vocm";
    scalars[3] = "vicm";
    scalars[4] = "unit_cap";
    scalars[5] = "fall";
    scalars[6] = "charge_mismatch";

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no parameter file %s", path);
    foreach (seen_scalar[i]) seen_scalar[i] = 0;
    foreach (seen_units[i]) seen_units[i] = 0;
    seen_plate = 0;
    foreach (seen_bandwidth[i, j]) seen_bandwidth[i][j] = 0;
    seen_offset[1] = 0;
    seen_offset[2] = 0;
    gain_rows[1] = 0;
    gain_rows[2] = 0;
    charge_rows = 0;
    corner = "";
    line = 0;

    while (!$feof(fd)) begin
      text = 0;
      key = "#";
      count = $fgets(text, fd);
      line++;
      if (count > 0) count = $sscanf(text, "%s", key);
      if (count > 0 && key.substr(0, 0) != "#") begin
        if (key == "corner") begin
          if ($sscanf(text, "%s %s %s", key, name, extra) != 2)
            $fatal(1, "params line %0d: corner needs one name", line);
          if (corner != "") $fatal(1, "params line %0d: second corner record", line);
          corner = name;

        end else if (key == "units") begin
          if ($sscanf(text, "%s %s %f %f %s", key, field, value, second, extra) != 4)
            $fatal(1, "params line %0d: units needs a branch and two numbers", line);
          index = branch_index(field, line);
          if (seen_units[index]) $fatal(1, "params line %0d: second units record for %s", line, field);
          if (!is_finite(value) || !is_finite(second) || value <= 0.0 || second <= 0.0)
            $fatal(1, "params line %0d: unit counts must be positive", line);
          units[index][P] = value;
          units[index][N] = second;
          seen_units[index] = 1;

        end else if (key == "plate") begin
          if ($sscanf(text, "%s %f %f %s", key, value, second, extra) != 3)
            $fatal(1, "params line %0d: plate needs two numbers", line);
          if (seen_plate) $fatal(1, "params line %0d: second plate record", line);
          if (!is_finite(value) || !is_finite(second) || value < 0.0 || second < 0.0)
            $fatal(1, "params line %0d: plate capacitance must not be negative", line);
          plate[P] = value;
          plate[N] = second;
          seen_plate = 1;

        end else if (key == "bandwidth") begin
          if ($sscanf(text, "%s %s %s %f %s", key, field, name, value, extra) != 4)
            $fatal(1, "params line %0d: bandwidth needs OTA, phase and a number", line);
          ota = ota_index(field, "bandwidth", line);
          if (name == "1") phase = 1;
          else if (name == "2") phase = 2;
          else $fatal(1, "params line %0d: bandwidth needs phase 1 or 2, not %s", line, name);
          if (seen_bandwidth[ota][phase]) $fatal(1, "params line %0d: second bandwidth record", line);
          if (!is_finite(value) || value <= 0.0) $fatal(1, "params line %0d: bandwidth must be positive", line);
          bandwidth[ota][phase] = value;
          seen_bandwidth[ota][phase] = 1;

        end else if (key == "gain") begin
          if ($sscanf(text, "%s %s %f %f %s", key, field, value, second, extra) != 4)
            $fatal(1, "params line %0d: gain needs OTA and two numbers", line);
          ota = ota_index(field, "gain", line);
          if (!is_finite(value) || !is_finite(second) || second <= 0.0)
            $fatal(1, "params line %0d: gain must be a positive number", line);
          index = gain_rows[ota];
          if (index >= MAX_ROWS) $fatal(1, "params line %0d: more than %0d gain rows", line, MAX_ROWS);
          if (index > 0 && value <= gain_output[ota][index - 1])
            $fatal(1, "params line %0d: gain rows of OTA %0d out of order", line, ota);
          gain_output[ota][index] = value;
          gain_inverse[ota][index] = 1.0 / second;
          gain_rows[ota] = index + 1;

        end else if (key == "offset") begin
          if ($sscanf(text, "%s %s %f %s", key, field, value, extra) != 3)
            $fatal(1, "params line %0d: offset needs OTA and a number", line);
          ota = ota_index(field, "offset", line);
          if (seen_offset[ota]) $fatal(1, "params line %0d: second offset record", line);
          if (!is_finite(value)) $fatal(1, "params line %0d: offset is not finite", line);
          offset[ota] = value;
          seen_offset[ota] = 1;

        end else if (key == "charge") begin
          if ($sscanf(text, "%s %f %f %f %s", key, value, second, third, extra) != 4)
            $fatal(1, "params line %0d: charge needs level, fall and charge", line);
          index = charge_rows;
          if (index >= MAX_ROWS) $fatal(1, "params line %0d: more than %0d charge rows", line, MAX_ROWS);
          if (!is_finite(value) || !is_finite(second) || !is_finite(third) || second <= 0.0)
            $fatal(1, "params line %0d: charge row is not finite", line);
          if (index > 0 && (second < charge_fall[index - 1]
                            || (second == charge_fall[index - 1] && value <= charge_level[index - 1])))
            $fatal(1, "params line %0d: charge rows out of order", line);
          charge_level[index] = value;
          charge_fall[index] = second;
          charge_value[index] = third;
          charge_rows = index + 1;

        end else begin
          index = -1;
          foreach (scalars[i]) if (key == scalars[i]) index = i;
          if (index < 0) $fatal(1, "params line %0d: unknown record %s", line, key);
          if (seen_scalar[index]) $fatal(1, "params line %0d: second %s record", line, key);
          if ($sscanf(text, "%s %f %s", key, value, extra) != 2 || !is_finite(value))
            $fatal(1, "params line %0d: %s needs one number", line, key);
          seen_scalar[index] = 1;
          if (key == "period") period = value;
          else if (key == "settle") settle = value;
          else if (key == "vocm") vocm = value;
          else if (key == "vicm") vicm = value;
          else if (key == "unit_cap") unit_cap = value;
          else if (key == "fall") fall = value;
          else charge_mismatch = value;
        end
      end
    end
    $fclose(fd);

    // Missing records
    if (corner == "") $fatal(1, "params: no corner record");
    foreach (scalars[i]) if (!seen_scalar[i]) $fatal(1, "params: no %s record", scalars[i]);
    foreach (seen_units[i]) if (!seen_units[i]) $fatal(1, "params: no units record for branch %0d", i);
    if (!seen_plate) $fatal(1, "params: no plate record");
    foreach (seen_bandwidth[i, j])
      if (!seen_bandwidth[i][j]) $fatal(1, "params: no bandwidth record for OTA %0d phase %0d", i, j);
    foreach (seen_offset[i]) if (!seen_offset[i]) $fatal(1, "params: no offset record for OTA %0d", i);
    for (ota = 1; ota <= 2; ota++)
      if (gain_rows[ota] < 2) $fatal(1, "params: OTA %0d has %0d gain rows, at least 2 needed", ota, gain_rows[ota]);
    if (charge_rows < 2) $fatal(1, "params: %0d charge rows, at least 2 needed", charge_rows);

    // Ranges
    if (period <= 0.0) $fatal(1, "params: period must be positive");
    if (settle <= 0.0 || settle > period / 2.0) $fatal(1, "params: settle must lie within half a period");
    if (unit_cap <= 0.0) $fatal(1, "params: unit_cap must be positive");
    if (fall <= 0.0) $fatal(1, "params: fall must be positive");
    for (ota = 1; ota <= 2; ota++)
      if (gain_output[ota][0] > -GAIN_SPAN || gain_output[ota][gain_rows[ota] - 1] < GAIN_SPAN)
        $fatal(1, "params: gain rows of OTA %0d do not cover -%.2f to %.2f V", ota, GAIN_SPAN, GAIN_SPAN);

    prepare_gain();
    prepare_charge();
    loaded = 1;
  endtask

  // GAIN TABLE
  // The rows are incremental gains, so the OTA's input at an output level is the integral
  // of 1/A from zero output. 1/A is interpolated linearly between rows. The Newton search
  // may step past the rows on its way, where 1/A is held, but an output that settles past
  // them stops the run, because the table says nothing of the gain there.
  function automatic real inverse_gain(int ota, real output_level);
    int last = gain_rows[ota] - 1;
    if (output_level <= gain_output[ota][0]) return gain_inverse[ota][0];
    if (output_level >= gain_output[ota][last]) return gain_inverse[ota][last];
    for (int k = 0; k < last; k++)
      if (output_level <= gain_output[ota][k + 1])
        return gain_inverse[ota][k] + (gain_inverse[ota][k + 1] - gain_inverse[ota][k])
               * (output_level - gain_output[ota][k]) / (gain_output[ota][k + 1] - gain_output[ota][k]);
    return gain_inverse[ota][last];
  endfunction

  function automatic real input_from_rows(int ota, real output_level);
    int last = gain_rows[ota] - 1;
    int k = 0;
    if (output_level <= gain_output[ota][0])
      return gain_input[ota][0] + (output_level - gain_output[ota][0]) * gain_inverse[ota][0];
    if (output_level >= gain_output[ota][last])
      return gain_input[ota][last] + (output_level - gain_output[ota][last]) * gain_inverse[ota][last];
    while (output_level > gain_output[ota][k + 1]) k++;
    return gain_input[ota][k] + (output_level - gain_output[ota][k])
           * (gain_inverse[ota][k] + inverse_gain(ota, output_level)) / 2.0;
  endfunction

  task automatic prepare_gain();
    real zero;
    for (int ota = 1; ota <= 2; ota++) begin
      gain_input[ota][0] = 0.0;
      for (int k = 1; k < gain_rows[ota]; k++)
        gain_input[ota][k] = gain_input[ota][k - 1] + (gain_output[ota][k] - gain_output[ota][k - 1])
                             * (gain_inverse[ota][k] + gain_inverse[ota][k - 1]) / 2.0;
      zero = input_from_rows(ota, 0.0);
      for (int k = 0; k < gain_rows[ota]; k++) gain_input[ota][k] -= zero;
    end
  endtask

  // CHARGE TABLE
  task automatic prepare_charge();
    int falls, low;
    real weight;
    charge_levels = 1;
    while (charge_levels < charge_rows && charge_fall[charge_levels] == charge_fall[0]) charge_levels++;
    if (charge_rows % charge_levels != 0) $fatal(1, "params: charge rows do not form a full grid");
    falls = charge_rows / charge_levels;
    for (int f = 0; f < falls; f++)
      for (int l = 0; l < charge_levels; l++) begin
        if (charge_level[f * charge_levels + l] != charge_level[l])
          $fatal(1, "params: charge levels differ between falls");
        if (charge_fall[f * charge_levels + l] != charge_fall[f * charge_levels])
          $fatal(1, "params: charge rows do not form a full grid");
      end
    if (fall < charge_fall[0] || fall > charge_fall[charge_rows - 1])
      $fatal(1, "params: fall %g s lies outside the charge rows", fall);
    if (charge_levels < 2 || vicm < charge_level[0] || vicm > charge_level[charge_levels - 1])
      $fatal(1, "params: charge rows need two levels or more around vicm");

    low = 0;
    while (low < falls - 1 && charge_fall[(low + 1) * charge_levels] < fall) low++;
    for (int l = 0; l < charge_levels; l++) begin
      if (falls == 1) weight = 0.0;
      else weight = (fall - charge_fall[low * charge_levels])
                    / (charge_fall[(low + 1) * charge_levels] - charge_fall[low * charge_levels]);
      charge_at_fall[l] = charge_value[low * charge_levels + l];
      if (falls > 1)
        charge_at_fall[l] += weight * (charge_value[(low + 1) * charge_levels + l] - charge_at_fall[l]);
    end
  endtask

  // Charge one opening leaves on its plate; a level past the rows stops the run
  function automatic real charge_left(real level, int side);
    real charge;
    int l = 0;
    if (level < charge_level[0] || level > charge_level[charge_levels - 1])
      $fatal(1, "plate level %g V lies outside the charge rows, %g to %g V", level,
             charge_level[0], charge_level[charge_levels - 1]);
    if (level == charge_level[charge_levels - 1]) charge = charge_at_fall[charge_levels - 1];
    else begin
      while (level > charge_level[l + 1]) l++;
      charge = charge_at_fall[l] + (charge_at_fall[l + 1] - charge_at_fall[l])
               * (level - charge_level[l]) / (charge_level[l + 1] - charge_level[l]);
    end
    return side == P ? charge + charge_mismatch : charge;
  endfunction

  // OTA SETTLING
  // The CMFB is taken as exact, so each output sits at VOCM +/- vod/2
  function automatic real side_level(real vod, int side);
    return side == P ? vocm + vod / 2.0 : vocm - vod / 2.0;
  endfunction

  // Output at which the summing nodes' charge and the OTA's own law agree. The charges give
  // SUMP - SUMN = a + b vod; the OTA holds offset - input(vod).
  function automatic real solve_output(int ota, real a, real b, real start);
    real vod = start;
    real residual, step;
    for (int k = 0; k < 60; k++) begin
      residual = a + b * vod - offset[ota] + input_from_rows(ota, vod);
      step = residual / (b + inverse_gain(ota, vod));
      vod -= step;
      if (step < 1e-15 && step > -1e-15) begin
        if (vod < gain_output[ota][0] || vod > gain_output[ota][gain_rows[ota] - 1])
          $fatal(1, "OTA %0d output %g V lies outside its gain rows, %g to %g V", ota, vod,
                 gain_output[ota][0], gain_output[ota][gain_rows[ota] - 1]);
        return vod;
      end
    end
    $fatal(1, "OTA %0d found no operating point", ota);
  endfunction

  // One OTA over one phase. Per side: charge on the summing node, the sum of C U over
  // capacitors whose far plate is held at U, the capacitance to the OTA's own output, and
  // all capacitance on the node. The output moves to its target by a first-order settling.
  task automatic settle_ota(input int ota, input int phase,
                            input real charge_p, input real held_p, input real feedback_p, input real total_p,
                            input real charge_n, input real held_n, input real feedback_n, input real total_n,
                            inout real vod, output real sum_p, output real sum_n);
    real alpha_p, alpha_n, beta_p, beta_n, target;
    alpha_p = (charge_p + held_p + feedback_p * vocm) / total_p;
    alpha_n = (charge_n + held_n + feedback_n * vocm) / total_n;
    beta_p = 0.5 * feedback_p / total_p;
    beta_n = -0.5 * feedback_n / total_n;
    target = solve_output(ota, alpha_p - alpha_n, beta_p - beta_n, vod);
    vod = target + (vod - target) * $exp(-TWO_PI * bandwidth[ota][phase] * settle);
    sum_p = alpha_p + beta_p * vod;
    sum_n = alpha_n + beta_n * vod;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic show_outputs();
    v1p = side_level(vod1, P);
    v1n = side_level(vod1, N);
    outp = side_level(vod2, P);
    outn = side_level(vod2, N);
    if (magnitude(vod1) > vod1_peak) vod1_peak = magnitude(vod1);
    if (magnitude(vod2) > vod2_peak) vod2_peak = magnitude(vod2);
  endtask

  // START
  // As in the EN-low state, summing nodes and every OTA-side plate start at VICM and the
  // outputs at VOCM
  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=PATH");
    load(path);
    $display("corner %s", corner);
    for (int b = 0; b < 6; b++)
      for (int s = 0; s < 2; s++) cap[b][s] = units[b][s] * unit_cap;
    for (int s = 0; s < 2; s++) begin
      q_ca[s] = cap[CA][s] * (vicm - vocm);
      q_c1[s] = cap[C1][s] * (vicm - vocm);
      q_c5[s] = cap[C5][s] * (vicm - vocm);
      q_plate[s] = plate[s] * vicm;
      q_cb[s] = cap[CB][s] * (vicm - vocm);
      q_c4[s] = cap[C4][s] * (vicm - vocm);
      q_c6[s] = cap[C6][s] * (vicm - vocm);
      sum1[s] = vicm;
      sum2[s] = vicm;
    end
    show_outputs();
  end

  // PHASE 2
  always @(negedge phi2) begin

    // OTA1 holds on CA alone
    settle_ota(1, 2, q_ca[P], 0.0, cap[CA][P], cap[CA][P],
                     q_ca[N], 0.0, cap[CA][N], cap[CA][N], vod1, sum1[P], sum1[N]);

    // OTA2 takes C4's sample of v1 and C6 from v2 onto CB
    settle_ota(2, 2, q_cb[P] + q_c4[P] + q_c6[P], cap[C4][P] * vocm, cap[CB][P] + cap[C6][P],
                     cap[CB][P] + cap[C4][P] + cap[C6][P],
                     q_cb[N] + q_c4[N] + q_c6[N], cap[C4][N] * vocm, cap[CB][N] + cap[C6][N],
                     cap[CB][N] + cap[C4][N] + cap[C6][N], vod2, sum2[P], sum2[N]);
    for (int s = 0; s < 2; s++) begin
      q_cb[s] = cap[CB][s] * (sum2[s] - side_level(vod2, s));
      q_c4[s] = cap[C4][s] * (sum2[s] - vocm);
      q_c6[s] = cap[C6][s] * (sum2[s] - side_level(vod2, s));
    end

    // C1 and C5 reset to VOCM and VICM, their plates' own capacitance to VICM
    for (int s = 0; s < 2; s++) begin
      q_c1[s] = cap[C1][s] * (vicm - vocm);
      q_c5[s] = cap[C5][s] * (vicm - vocm);
      q_plate[s] = plate[s] * vicm;
    end

    // Early switches open
    // xg1pr and xg5pr leave charge on C1 and C5 at VICM, xg4ps and xg6ps on CB
    for (int s = 0; s < 2; s++) begin
      q_c1[s] += charge_left(vicm, s);
      q_c5[s] += charge_left(vicm, s);
      q_cb[s] += 2.0 * charge_left(sum2[s], s);
    end
    show_outputs();
  end

  // PHASE 1
  always @(negedge phi1) begin

    // OTA2 holds on CB alone
    settle_ota(2, 1, q_cb[P], 0.0, cap[CB][P], cap[CB][P],
                     q_cb[N], 0.0, cap[CB][N], cap[CB][N], vod2, sum2[P], sum2[N]);

    // OTA1 takes the crossed input on C1 and v2 on C5 onto CA, with the plates' own
    // capacitance, whose far side stays put
    settle_ota(1, 1, q_ca[P] + q_c1[P] + q_c5[P] + q_plate[P], cap[C1][P] * inn + cap[C5][P] * side_level(vod2, P),
                     cap[CA][P], cap[CA][P] + cap[C1][P] + cap[C5][P] + plate[P],
                     q_ca[N] + q_c1[N] + q_c5[N] + q_plate[N], cap[C1][N] * inp + cap[C5][N] * side_level(vod2, N),
                     cap[CA][N], cap[CA][N] + cap[C1][N] + cap[C5][N] + plate[N], vod1, sum1[P], sum1[N]);
    for (int s = 0; s < 2; s++) begin
      q_ca[s] = cap[CA][s] * (sum1[s] - side_level(vod1, s));
      q_c1[s] = cap[C1][s] * (sum1[s] - (s == P ? inn : inp));
      q_c5[s] = cap[C5][s] * (sum1[s] - side_level(vod2, s));
    end

    // C4 samples v1 against VICM, C6 resets
    for (int s = 0; s < 2; s++) begin
      q_c4[s] = cap[C4][s] * (vicm - side_level(vod1, s));
      q_c6[s] = cap[C6][s] * (vicm - vocm);
    end

    // Early switches open
    // xg1ps and xg5ps leave charge on CA, xg4pr and xg6pr on C4 and C6 at VICM
    for (int s = 0; s < 2; s++) begin
      q_ca[s] += 2.0 * charge_left(sum1[s], s);
      q_c4[s] += charge_left(vicm, s);
      q_c6[s] += charge_left(vicm, s);
    end
    show_outputs();
  end

endmodule
