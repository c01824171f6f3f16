// Model runner of the model bench: the sequencer and the chain model from an en edge.

`timescale 1ns / 10ps

module model_tb;

  localparam real CLOCK_NS = 10.0;
  localparam real EDGE_NS = 201.0;      // en rises just after a clock edge, the longest latency
  localparam real WAKE_NS = 100.0;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic en_bias, en_dbl, en_pa, ready, usable;
  real pin_dbm = 0.0, fin_hz = 19.625e9;
  real pout_dbm, fout_hz, spur_f4_dbc, spur_f2_dbc, spur_3f4_dbc;
  real wake_dbm, settled_dbm, low_dbm;

  always #(CLOCK_NS / 2) clk = ~clk;

  pamquad_seq sequencer (.*);
  pamquad_model chain (.*);

  initial begin
    if (!$value$plusargs("low_dbm=%f", low_dbm)) $fatal(1, "model_tb: no +low_dbm given");
    #(CLOCK_NS * 2) rst_n = 1'b1;
    #(EDGE_NS - CLOCK_NS * 2) en = 1'b1;
    #(WAKE_NS) wake_dbm = pout_dbm;
    #(1000.0 - WAKE_NS) settled_dbm = pout_dbm;
    $display("model_wake_dbm = %.4f", wake_dbm);
    $display("model_pout_dbm = %.4f", settled_dbm);
    $display("model_spur_dbc = %.4f", max3(spur_f4_dbc, spur_f2_dbc, spur_3f4_dbc));
    fin_hz = 19.0e9;
    #(1.0) $display("model_pout_76_dbm = %.4f", pout_dbm);
    fin_hz = 20.25e9;
    #(1.0) $display("model_pout_81_dbm = %.4f", pout_dbm);
    fin_hz = 19.625e9;
    pin_dbm = low_dbm;
    #(1.0) $display("model_pout_low_dbm = %.4f", pout_dbm);
    $finish;
  end

  function automatic real max3(input real a, input real b, input real c);
    real worst;
    worst = a > b ? a : b;
    return worst > c ? worst : c;
  endfunction

endmodule
