// Real-number model of the Pamquad times-four chain, one stage a block.

`timescale 1ns / 10ps

module pamquad_model (
    input  logic en_bias,
    input  logic en_dbl,
    input  logic en_pa,
    input  real  pin_dbm,        // available from 100 ohm differential
    input  real  fin_hz,
    output real  pout_dbm,       // into 100 ohm differential
    output real  fout_hz,
    output real  spur_f4_dbc,
    output real  spur_f2_dbc,
    output real  spur_3f4_dbc,
    output logic usable          // within 1 dB of the settled output
);

  localparam int STAGES = 4;     // inbuf, dbl40, dbl80, pa
  localparam int LEVELS = 5;     // measured points of each drive curve
  localparam int POINTS = 9;     // frequency grid of the transformer responses
  localparam real STEP_NS = 0.5;
  localparam real LOAD_OHMS = 100.0;
  localparam real FLOOR_DBM = -150.0;

  // PARAMETERS
  // The typical fit of the model bench (signoff sim signoff/pamquad.toml model --corner tt), the drive
  // curves on commit 6e7b030 and the rest on commit 8e07bba. The model bench replaces every one of
  // them from the file named by +pamquad_params.
  real drive_v [STAGES][LEVELS] = '{                 // stage input amplitude, V, rising
      '{0.2683, 0.4472, 0.5366, 0.8944, 1.342},
      '{0.4004, 0.5367, 0.5782, 0.679, 0.7452},
      '{0.3573, 0.5333, 0.6597, 0.7945, 0.9089},
      '{0.1826, 0.2656, 0.3106, 0.3388, 0.3508}};
  real out_v [STAGES][LEVELS] = '{                   // stage output amplitude at each drive, V
      '{0.4004, 0.5367, 0.5782, 0.679, 0.7452},
      '{0.5123, 0.6218, 0.6532, 0.7165, 0.7244},
      '{0.1826, 0.2656, 0.3106, 0.3388, 0.3508},
      '{0.5181, 0.5928, 0.6198, 0.6297, 0.6301}};
  real dead [STAGES] = '{2.48, 7.72, 5.8, 8.73};        // ns from the stage's enable to its first current
  real tau  [STAGES] = '{0.348, 4.43, 5.03, 3.49};     // ns, first-order wake-up constant
  real fit_hz = 19.625e9;                            // input frequency of the drive curves
  real grid_hz [POINTS] = '{17.5e9, 18.0e9, 18.5e9, 19.0e9, 19.5e9, 20.0e9, 20.5e9, 21.0e9, 21.5e9};
  real response_db [STAGES][POINTS] = '{             // transformer response against fit_hz, dB
      '{3.085, 2.192, 1.213, 0.471, 0.035, -0.104, 0.024, 0.353, 0.740},
      '{1.553, 1.124, 0.678, 0.317, 0.053, -0.158, -0.401, -0.795, -1.446},
      '{1.127, 0.872, 0.596, 0.325, 0.066, -0.198, -0.500, -0.890, -1.412},
      '{-2.744, -1.906, -1.195, -0.601, -0.104, 0.312, 0.640, 0.825, 0.756}};
  real spur_dbc [3] = '{-88.9, -63.6, -71.9};        // f/4, f/2 and 3f/4 at the output, dBc

  // Drive-to-output curve of a stage, straight in dB between its measured points. Under the
  // lowest point a stage follows its small-signal law, the doublers the square of their drive, and
  // over the highest it keeps the slope of its last span.
  function automatic real curve(input int stage, input real drive);
    int k;
    real order, slope;
    if (drive <= 0.0) return 0.0;
    if (drive <= drive_v[stage][0]) begin
      order = (stage == 1 || stage == 2) ? 2.0 : 1.0;
      return out_v[stage][0] * (drive / drive_v[stage][0]) ** order;
    end
    k = 0;
    while (k < LEVELS - 2 && drive > drive_v[stage][k+1]) k++;
    slope = $ln(out_v[stage][k+1] / out_v[stage][k]) / $ln(drive_v[stage][k+1] / drive_v[stage][k]);
    return out_v[stage][k] * (drive / drive_v[stage][k]) ** slope;
  endfunction

  // Response of a stage's transformer at input frequency f, linear in dB between grid points
  // and held at the ends of the grid.
  function automatic real response(input int stage, input real frequency);
    int k;
    real share;
    if (frequency <= grid_hz[0]) return 10.0 ** (response_db[stage][0] / 20.0);
    if (frequency >= grid_hz[POINTS-1]) return 10.0 ** (response_db[stage][POINTS-1] / 20.0);
    k = 0;
    while (grid_hz[k+1] < frequency) k++;
    share = (frequency - grid_hz[k]) / (grid_hz[k+1] - grid_hz[k]);
    return 10.0 ** (((1.0 - share) * response_db[stage][k] + share * response_db[stage][k+1]) / 20.0);
  endfunction

  // Output amplitude, differential, with each stage's current share applied to its output.
  function automatic real output_amplitude(input real drive_dbm, input real frequency,
                                           input real share0, input real share1,
                                           input real share2, input real share3);
    real level;
    level = $sqrt(8.0 * LOAD_OHMS * 1.0e-3 * 10.0 ** (drive_dbm / 10.0));   // source EMF
    level = share0 * curve(0, level) * response(0, frequency);
    level = share1 * curve(1, level) * response(1, frequency);
    level = share2 * curve(2, level) * response(2, frequency);
    level = share3 * curve(3, level) * response(3, frequency);
    return level;
  endfunction

  function automatic real to_dbm(input real amplitude);
    real power;
    power = amplitude * amplitude / (2.0 * LOAD_OHMS) / 1.0e-3;
    if (power <= 10.0 ** (FLOOR_DBM / 10.0)) return FLOOR_DBM;
    return 10.0 * $log10(power);
  endfunction

  // PARAMETER FILE
  // One "name value" pair a line. Names are the arrays above with their indices, for example
  // drive_v_2_0 or response_db_1_4.
  initial begin
    string path, name;
    int file, found;
    real value;
    if ($value$plusargs("pamquad_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "pamquad_model: can't open %s", path);
      while (!$feof(file)) begin
        found = $fscanf(file, "%s %f\n", name, value);
        if (found == 2) set_parameter(name, value);
        else if (found > 0) $fatal(1, "pamquad_model: unreadable line in %s", path);
      end
      $fclose(file);
    end

    // The curves take logarithms of their points, so every point must lie above zero and the
    // drives must rise.
    for (int stage = 0; stage < STAGES; stage++)
      for (int level = 0; level < LEVELS; level++)
        if (drive_v[stage][level] <= (level > 0 ? drive_v[stage][level-1] : 0.0) || out_v[stage][level] <= 0.0)
          $fatal(1, "pamquad_model: the drive curve of stage %0d does not rise from above zero", stage);
  end

  task automatic set_parameter(input string name, input real value);
    int stage, point, matched;
    matched = 0;
    for (stage = 0; stage < STAGES; stage++) begin
      for (point = 0; point < LEVELS; point++) begin
        if (name == $sformatf("drive_v_%0d_%0d", stage, point)) begin drive_v[stage][point] = value; matched = 1; end
        if (name == $sformatf("out_v_%0d_%0d", stage, point)) begin out_v[stage][point] = value; matched = 1; end
      end
      if (name == $sformatf("dead_%0d", stage)) begin dead[stage] = value; matched = 1; end
      if (name == $sformatf("tau_%0d", stage)) begin tau[stage] = value; matched = 1; end
      for (point = 0; point < POINTS; point++)
        if (name == $sformatf("response_db_%0d_%0d", stage, point)) begin
          response_db[stage][point] = value;
          matched = 1;
        end
    end
    for (point = 0; point < 3; point++)
      if (name == $sformatf("spur_dbc_%0d", point)) begin spur_dbc[point] = value; matched = 1; end
    if (name == "fit_hz") begin fit_hz = value; matched = 1; end
    if (!matched) $fatal(1, "pamquad_model: unknown parameter %s", name);
  endtask

  // WAKE-UP
  // A stage conducts nothing for its dead time after its enable rises and then settles with its
  // first-order constant. The doublers and the PA also need en_bias, which powers the reference.
  logic [STAGES-1:0] enable;
  real share [STAGES];
  real settled_dbm;
  real since [STAGES];

  assign enable = {en_bias & en_pa, en_bias & en_dbl, en_bias & en_dbl, en_bias};

  initial begin
    for (int stage = 0; stage < STAGES; stage++) begin
      share[stage] = 0.0;
      since[stage] = 0.0;
    end
    #0 drive_changed();
  end

  // The model steps only while a stage is waking or decaying, and otherwise waits for an enable.
  always begin
    if (quiet()) @(enable);
    #(STEP_NS);
    for (int stage = 0; stage < STAGES; stage++) begin
      if (enable[stage] === 1'b1) begin
        since[stage] += STEP_NS;
        if (since[stage] > dead[stage])
          share[stage] = 1.0 - (1.0 - share[stage]) * $exp(-STEP_NS / tau[stage]);
      end else begin
        since[stage] = 0.0;
        share[stage] = share[stage] * $exp(-STEP_NS / tau[stage]);
      end
    end
    evaluate();
  end

  function automatic logic quiet();
    for (int stage = 0; stage < STAGES; stage++) begin
      if (enable[stage] === 1'b1 && (since[stage] <= dead[stage] || share[stage] < 1.0 - 1e-6)) return 1'b0;
      if (enable[stage] !== 1'b1 && share[stage] > 1e-6) return 1'b0;
    end
    return 1'b1;
  endfunction

  // OUTPUT

  always @(pin_dbm or fin_hz) drive_changed();

  always @(enable) evaluate();

  task automatic drive_changed();
    settled_dbm = to_dbm(output_amplitude(pin_dbm, fin_hz, 1.0, 1.0, 1.0, 1.0));
    evaluate();
  endtask

  task automatic evaluate();
    pout_dbm = to_dbm(output_amplitude(pin_dbm, fin_hz, share[0], share[1], share[2], share[3]));
    fout_hz = 4.0 * fin_hz;
    usable = (&enable) && (pout_dbm >= settled_dbm - 1.0) && (pout_dbm <= settled_dbm + 1.0);
    spur_f4_dbc = spur_dbc[0];
    spur_f2_dbc = spur_dbc[1];
    spur_3f4_dbc = spur_dbc[2];
  endtask

endmodule
