// Self-checking testbench of the sequencer driving the chain model.

`timescale 1ns / 10ps

module seq_tb;

  localparam real PERIOD = 10.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real EN_TO_PA_MAX = 50.0;
  localparam real TOLERANCE = 0.01;
  localparam real HOLD = 150.0;  // longer than a whole sequence and the model's settling

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic en_bias, en_dbl, en_pa, ready;

  real pin_dbm = 0.0;
  real fin_hz = 19.625e9;
  real pout_dbm, fout_hz, spur_f4_dbc, spur_f2_dbc, spur_3f4_dbc;
  logic usable;

  integer failures = 0;

  always #(HALF) clk = ~clk;

  pamquad_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .en_bias(en_bias),
      .en_dbl(en_dbl),
      .en_pa(en_pa),
      .ready(ready)
  );

  pamquad_model chain (
      .en_bias(en_bias),
      .en_dbl(en_dbl),
      .en_pa(en_pa),
      .pin_dbm(pin_dbm),
      .fin_hz(fin_hz),
      .pout_dbm(pout_dbm),
      .fout_hz(fout_hz),
      .spur_f4_dbc(spur_f4_dbc),
      .spur_f2_dbc(spur_f2_dbc),
      .spur_3f4_dbc(spur_3f4_dbc),
      .usable(usable)
  );

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.2f ns: %s", $realtime, what);
  endtask

  // EDGE TIMES
  realtime en_rise = 0.0, pa_rise = 0.0, idle_since = 0.0;
  wire active = en | en_bias | en_dbl | en_pa | ready;

  always @(posedge en) en_rise = $realtime;
  always @(posedge en_pa) pa_rise = $realtime;
  always @(negedge active) idle_since = $realtime;

  // ORDER
  // Outputs are sampled on the falling clock edge, half a period after they change.
  logic last_bias = 1'b0, last_dbl = 1'b0, last_pa = 1'b0, last_ready = 1'b0;

  always @(negedge clk) begin
    if (en_dbl && !en_bias || en_pa && !en_dbl || ready && !en_pa)
      fail($sformatf("out of order, en_bias %b en_dbl %b en_pa %b ready %b", en_bias, en_dbl, en_pa, ready));
    if (en_dbl && !last_dbl && !last_bias) fail("en_dbl rose in the clock that en_bias rose");
    if (en_pa && !last_pa && !last_dbl) fail("en_pa rose in the clock that en_dbl rose");
    if (!en_dbl && last_dbl && last_pa) fail("en_dbl fell in the clock that en_pa fell");
    if (!en_bias && last_bias && last_dbl) fail("en_bias fell in the clock that en_dbl fell");
    if (!en_pa && last_pa && last_ready) fail("en_pa fell in the clock that ready fell");
    {last_bias, last_dbl, last_pa, last_ready} <= {en_bias, en_dbl, en_pa, ready};
  end

  // EN TO EN_PA
  logic pa_late = 1'b0;

  always @(posedge en) pa_late = 1'b0;

  always @(posedge en_pa)
    if (en && $realtime - en_rise > EN_TO_PA_MAX + TOLERANCE) begin
      fail($sformatf("en_pa rose %0.2f ns after en", $realtime - en_rise));
      pa_late = 1'b1;
    end

  always @(negedge clk)
    if (en && !en_pa && !pa_late && $realtime - en_rise > EN_TO_PA_MAX + TOLERANCE) begin
      fail($sformatf("en_pa still low %0.2f ns after en", $realtime - en_rise));
      pa_late = 1'b1;
    end

  // READY
  // Exactly three clocks are only owed when en stayed high from a clock before en_pa
  // rose, because ready also waits for the synchronised en.
  integer pa_clocks = 0;  // clock edges since en_pa rose

  always @(negedge clk) begin
    pa_clocks = !en_pa ? 0 : last_pa ? pa_clocks + 1 : 0;
    if (ready && !last_ready && pa_clocks < 3)
      fail($sformatf("ready rose %0d clock(s) after en_pa", pa_clocks));
    if (!ready && pa_clocks == 3 && en && en_rise < pa_rise - 1.5 * PERIOD)
      fail("ready still low three clocks after en_pa");
  end

  // OUTPUT POWER WHILE READY
  real off_dbm, settled_dbm;
  logic settled_known = 1'b0;
  logic power_flagged = 1'b0;

  always @(negedge ready) power_flagged = 1'b0;

  // The range test is negated so that a NaN output fails too. Each time ready is high
  // counts at most one failure.
  always @(pout_dbm, ready)
    if (ready && settled_known && !power_flagged
        && !(pout_dbm >= settled_dbm - 1.0 && pout_dbm <= settled_dbm + 1.0)) begin
      fail($sformatf("output %0.2f dBm with ready high, settled %0.2f dBm", pout_dbm, settled_dbm));
      power_flagged = 1'b1;
    end

  // CLOCK GATE
  // The synchroniser still clocks for two periods after en falls with every output low.
  realtime gated_rise = -PERIOD, gated_fall = -PERIOD;

  always @(posedge dut.clk_gated) begin
    if (!active && $realtime - idle_since > 2.5 * PERIOD) fail("gated clock edge while idle");
    if ($realtime - gated_fall < HALF - TOLERANCE)
      fail($sformatf("gated clock low for %0.2f ns", $realtime - gated_fall));
    gated_rise = $realtime;
  end

  always @(negedge dut.clk_gated) begin
    if ($realtime - gated_rise < HALF - TOLERANCE)
      fail($sformatf("gated clock high for %0.2f ns", $realtime - gated_rise));
    gated_fall = $realtime;
  end

  always @(posedge clk)
    if (en && $realtime - en_rise >= PERIOD) #1 if (!dut.clk_gated) fail("gated clock stopped with en high");

  // STIMULUS
  // Every en edge is placed at a fractional time, so it never meets a clock edge.
  real phases[5] = '{0.3, 2.7, 4.8, 6.2, 9.7};
  integer delays[6] = '{4, 14, 23, 33, 44, 57};
  integer gaps[2] = '{3, 9};
  real pulses[3] = '{0.4, 3.0, 7.0};

  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic expect_final(input string run);
    #(HOLD);
    if ({en_bias, en_dbl, en_pa, ready} !== {4{en}})
      fail($sformatf("%s ends with en %b and en_bias %b en_dbl %b en_pa %b ready %b", run, en, en_bias,
                     en_dbl, en_pa, ready));
  endtask

  initial begin
    #23 rst_n = 1'b1;
    expect_final("reset");

    // Settled output
    at_phase(phases[1]);
    en = 1'b1;
    #(EN_TO_PA_MAX + PERIOD);
    #1000 settled_dbm = pout_dbm;
    en = 1'b0;
    expect_final("settling run");
    off_dbm = pout_dbm;
    settled_known = 1'b1;
    $display("settled output %0.2f dBm, %0.2f dBm with the enables low", settled_dbm, off_dbm);
    if (!(settled_dbm > off_dbm + 10.0)) fail("chain model output does not rise with its enables");

    // Clean sequences
    foreach (phases[i]) begin
      at_phase(phases[i]);
      en = 1'b1;
      expect_final("clean up sequence");
      at_phase(phases[i]);
      en = 1'b0;
      expect_final("clean down sequence");
    end

    // en falls during the up sequence, then returns
    foreach (phases[i])
      foreach (delays[j]) begin
        at_phase(phases[i]);
        en = 1'b1;
        #(delays[j]) en = 1'b0;
        expect_final("aborted up sequence");
        foreach (gaps[k]) begin
          at_phase(phases[i]);
          en = 1'b1;
          #(delays[j]) en = 1'b0;
          #(gaps[k]) en = 1'b1;
          expect_final("resumed up sequence");
          en = 1'b0;
          expect_final("down sequence");
        end
      end

    // en returns during the down sequence, then falls again
    foreach (phases[i]) begin
      at_phase(phases[i]);
      en = 1'b1;
      expect_final("up sequence");
      foreach (delays[j]) begin
        at_phase(phases[i]);
        en = 1'b0;
        #(delays[j]) en = 1'b1;
        expect_final("aborted down sequence");
        foreach (gaps[k]) begin
          at_phase(phases[i]);
          en = 1'b0;
          #(delays[j]) en = 1'b1;
          #(gaps[k]) en = 1'b0;
          expect_final("resumed down sequence");
          en = 1'b1;
          expect_final("up sequence");
        end
      end
      en = 1'b0;
      expect_final("down sequence");
    end

    // Short pulses on en, high from idle and low from ready
    foreach (phases[i])
      foreach (pulses[j]) begin
        at_phase(phases[i]);
        en = 1'b1;
        #(pulses[j]) en = 1'b0;
        expect_final("high pulse on en");
        en = 1'b1;
        expect_final("up sequence");
        at_phase(phases[i]);
        en = 1'b0;
        #(pulses[j]) en = 1'b1;
        expect_final("low pulse on en");
        en = 1'b0;
        expect_final("down sequence");
      end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
