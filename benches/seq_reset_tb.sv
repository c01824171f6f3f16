// Reset test of the sequencer with its inputs held at 0, 1 and x.

`timescale 1ns / 10ps

module seq_reset_tb;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic en_bias, en_dbl, en_pa, ready;

  integer unknown_outputs = 0;
  logic levels[3] = '{1'b0, 1'b1, 1'bx};

  always #5 if (running) clk = ~clk;

  pamquad_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .en_bias(en_bias),
      .en_dbl(en_dbl),
      .en_pa(en_pa),
      .ready(ready)
  );

  task automatic count_unknown(input string when);
    logic [3:0] outputs;
    string names[4] = '{"ready", "en_pa", "en_dbl", "en_bias"};
    outputs = {en_bias, en_dbl, en_pa, ready};
    for (int i = 0; i < 4; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs++;
        $display("UNKNOWN at %0.2f ns: %s is %b %s with en %b", $realtime, names[i], outputs[i], when, en);
      end
  endtask

  // The clock is first stopped at the same level as en, then runs for the rest of the reset.
  initial begin
    #2;
    foreach (levels[i]) begin
      running = 1'b0;
      rst_n = 1'b0;
      en = levels[i];
      clk = levels[i];
      #20 clk = 1'b0;
      running = 1'b1;
      #30;
      @(negedge clk) #2 rst_n = 1'b1;
      #1 count_unknown("after reset");
      @(posedge clk) #1 count_unknown("a clock after reset");
      #20;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
